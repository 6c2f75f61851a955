# ---------------------------------------------------------------------------
# Makefile  qpll builds, benches and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/qpll.toml
CORNER  ?= tt
JOBS    ?= 8
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)

BENCHES := vco vco_plain div2 div16 cp skew spur ten model logic

.PHONY: all loop loop-preset-error plots settling-plot noise-plot test pytest signoff pending clean $(BENCHES)

all: loop

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

loop:
	$(call SIM,whole)
	cp build/sim/whole/spec/whole/$(CORNER)/lock_whole.png doc/plots/lock_whole_$(CORNER).png

loop-preset-error:
	$(call SIM,whole_preset_error)

# Datasheet plots, generated here and committed under doc/plots
plots: vco settling-plot noise-plot
	$(PYTHON) -m qpll.plots tuning build/sim/vco/spec/vco/$(CORNER)/run.log \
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
