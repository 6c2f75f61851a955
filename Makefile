# ---------------------------------------------------------------------------
# Makefile  qpll builds, benches and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/qpll.toml
CORNER  ?= tt
JOBS    ?= 8
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)

BENCHES := vco vco_plain div2 div16 cp skew ten

.PHONY: all loop plots test pytest signoff pending clean $(BENCHES)

all: loop

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

loop:
	$(call SIM,loop)
	cp build/sim/loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

# Datasheet plots, generated here and committed under doc/plots
plots: vco
	$(PYTHON) -m qpll.plots tuning build/sim/vco/spec/vco/$(CORNER)/run.log \
	  doc/plots/vco_tuning_$(CORNER).png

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
