# Trim controller through the stock ORFS flow, outputs in build/flow

FLOW_WORK ?= build/flow

.PHONY: flow
flow:
	sh flow/run.sh $(FLOW_WORK)
