.PHONY: flow
# the logic through the stock OpenROAD flow; results in build/flow
flow:
	flow/run.sh
