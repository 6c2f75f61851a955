# ---------------------------------------------------------------------------
# Makefile  qpll builds, benches and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/qpll.toml
CORNER  ?= tt
JOBS    ?= 8
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)

BENCHES := vco vco_plain div2 div16 cp skew spur ten model logic

.PHONY: all loop loop-preset-error loop-compare vco-table plots settling-plot noise-plot test pytest signoff pending clean $(BENCHES)

all: loop

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

loop:
	$(call SIM,whole)
	cp build/sim/whole/spec/whole/$(CORNER)/lock_whole.png doc/plots/lock_whole_$(CORNER).png

loop-preset-error:
	$(call SIM,whole_preset_error)

# The model, as the loop bench at this corner fitted it, against the whole
# loop from the same start (run make loop and make settling-plot first)
loop-compare:
	$(PYTHON) -m qpll.whole_compare build/sim/whole/spec/whole/$(CORNER) \
	  build/sim/loop/spec/loop/$(CORNER) build/sim/whole_compare/$(CORNER)

# The full tuning table of the oscillator, whose log gives the logic's cases
vco-table:
	$(call SIM,vco_table)

# Datasheet plots, generated here and committed under doc/plots
plots: vco-table settling-plot noise-plot
	$(PYTHON) -m qpll.plots tuning build/sim/vco_table/spec/vco_table/$(CORNER)/run.log \
	  doc/plots/vco_tuning_$(CORNER).png

settling-plot:
	$(call SIM,loop)
	cp build/sim/loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_settling_$(CORNER).png

noise-plot:
	$(call SIM,model)
	cp build/sim/model/spec/model/$(CORNER)/phase_noise.png doc/plots/phase_noise_$(CORNER).png

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------

$(BENCHES):
	$(call SIM,$@)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

include model/Makefile.inc
