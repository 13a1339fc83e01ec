# ORFS RUN OF THE SHIFT REGISTER
FLOW_OUT ?= build/flow

.PHONY: flow
flow:
	flow/run.sh $(FLOW_OUT)
