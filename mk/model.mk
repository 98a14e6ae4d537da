# Icarus benches of trim_ctrl, the self-checking bench around the pair's model and the reset test

LOGIC_BENCH_BUILD := build/logic_bench

.PHONY: logic-bench reset-test

logic-bench:
	sh benches/logic/run.sh $(LOGIC_BENCH_BUILD) bench

reset-test:
	sh benches/logic/run.sh $(LOGIC_BENCH_BUILD) reset
