# ---------------------------------------------------------------------------
# Makefile.inc  behavioural loop models and their run
# ---------------------------------------------------------------------------

MODEL_OSDI := build/model/qpll_osc.osdi build/model/qpll_pfd.osdi

.PHONY: model-osdi model-loop

model-osdi: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# The deck exits non-zero on a failed run or measure, and the log keeps the
# rest of what ngspice printed.
model-loop: $(MODEL_OSDI)
	ngspice -b model/loop_beh.sp > build/model/loop_beh.log 2>&1; \
	status=$$?; grep -E '^[a-z0-9_]+ = ' build/model/loop_beh.log; exit $$status

# Logic bench around the behavioural loop, two cases at a time
.PHONY: logic-bench

logic-bench:
	python3 -m qpll.logic_bench --out build/logic/bench
