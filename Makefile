# ---------------------------------------------------------------------------
# Makefile  qpll builds, benches and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/qpll.toml
CORNER  ?= tt
JOBS    ?= 8
PYTHON  ?= python3
KLAYOUT  = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)

BENCHES := vco vco_plain vco_bias div2 div16 cp skew skew_null iq spur ten model model_linear logic logic_trim

.PHONY: all flow layout layout-plot iq-logic iq-duty-case quad crossings loop loop-preset-error loop-compare vco-table tuning-case plots settling-plot noise-plot test pytest signoff pending clean $(BENCHES)

all: loop

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

loop: layout
	$(call SIM,whole)
	cp build/sim/whole/spec/whole/$(CORNER)/lock_whole.png doc/plots/lock_whole_$(CORNER).png

loop-preset-error: layout
	$(call SIM,whole_preset_error)

# The model, as the loop bench at this corner fitted it, against the whole
# loop from the same start (run make loop and make settling-plot first)
loop-compare:
	$(PYTHON) -m qpll.whole_compare build/sim/whole/spec/whole/$(CORNER) \
	  build/sim/loop/spec/loop/$(CORNER) build/sim/whole_compare/$(CORNER)

# The skew trim at the logic's own 62.5 MHz timing, and the duty case of
# review finding R7, both at tt
iq-logic: layout
	signoff sim $(CONFIG) iq_logic --corner tt --samples 0 --out build/sim/iq_logic

iq-duty-case: layout
	signoff sim $(CONFIG) iq_duty_case --corner tt --samples 0 --out build/sim/iq_duty_case

# The drawn block's own bench, on its extracted netlist
quad: layout
	signoff sim signoff/qpll_quad.toml quad --corner $(CORNER) --out build/sim/quad

# The div2 bench at the crossings of the specification's ranges, outside CI:
# slow process at -40 C and fast process at 125 C, both at 1.14 V
crossings: layout
	signoff sim $(CONFIG) div2 --corner slow --at temp=-40 --out build/sim/crossings/slow_cold
	signoff sim $(CONFIG) div2 --corner fast --at vdd=1.14 --at temp=125 --out build/sim/crossings/fast_hot

# The full tuning table of the oscillator, whose log gives the logic's cases
vco-table:
	$(call SIM,vco_table)
	$(MAKE) tuning-case RUN=build/sim/vco_table

# The logic bench's tuning table at CORNER, written from a vco_table run's log
RUN    ?= build/sim/vco_table
COMMIT ?= $(shell git rev-parse --short HEAD)
tuning-case:
	{ echo "* Tuning of every band and fine code of qpll_vco at the $(CORNER) corner, written by"; \
	  echo "* make tuning-case from the log of the vco_table bench run"; \
	  echo "* \`signoff sim signoff/qpll.toml vco_table --corner $(CORNER)\` of commit $(COMMIT) on"; \
	  echo "* the schematic with the extracted quadrature block as the tank's load (run folder"; \
	  echo "* $(RUN)/spec/vco_table/$(CORNER)). low is the frequency at vctrl = 0.35 V and high"; \
	  echo "* at 0.85 V, in Hz."; \
	  grep '^tuning band' $(RUN)/spec/vco_table/$(CORNER)/run.log; } > tests/cases/vco_tuning_$(CORNER).log
	test "$$(grep -c '^tuning band' tests/cases/vco_tuning_$(CORNER).log)" -eq 128

# Datasheet plots, generated here and committed under doc/plots
plots: vco-table settling-plot noise-plot
	$(PYTHON) -m qpll.plots tuning build/sim/vco_table/spec/vco_table/$(CORNER)/run.log \
	  doc/plots/vco_tuning_$(CORNER).png

settling-plot: layout
	$(call SIM,loop)
	cp build/sim/loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_settling_$(CORNER).png

noise-plot: layout
	$(call SIM,model)
	cp build/sim/model/spec/model/$(CORNER)/phase_noise.png doc/plots/phase_noise_$(CORNER).png

# ---------------------------------------------------------------------------
# Drawn quadrature block
# ---------------------------------------------------------------------------
# Magic writes every finger as a transistor of its own, which makes the block
# simulate five times slower and changes its mismatch draws. The netlist that
# the benches use has the fingers gathered back into the schematic's devices.
QUAD_SCHEMATIC := spice/qpll_quad.sp spice/qpll_div2.sp spice/qpll_cml.sp spice/qpll_obuf.sp

# The layout plot imports the klayout module, which the default python3 may lack
PYTHON_EXE     := $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)

layout:
	$(KLAYOUT) -r layout/qpll_quad.py
	signoff extract signoff/qpll_quad.toml qpll_quad -D quad_netlist= --out build/logs/extract
	$(PYTHON) -m qpll.merge_fingers build/extracted/qpll_quad.spice build/layout/qpll_quad.spice \
	  $(QUAD_SCHEMATIC)

layout-plot: layout
	$(PYTHON_EXE) layout/qpll_quad.py --plot

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

# The logic through the stock OpenROAD flow, once by hand
flow:
	$(PYTHON) -m qpll.flow_bench --out build/flow

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------

$(BENCHES): layout
	$(call SIM,$@)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed after.
signoff: layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  cat build/logs/$${entry#*:}.log; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

include model/Makefile.inc
