# ----------------------------------------------------------------------------
# flow.mk   tdc_control through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# Use from the project root: make -f flow/flow.mk flow

.PHONY: flow

# The run and its checks land in build/flow, and the figures are printed.
flow:
	bash flow/run_flow.sh
	python3 -m measure.flow_report build/flow/checks
