# ----------------------------------------------------------------------------
# flow.mk  SAR logic through the OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: flow

# Prints setup_slack_ns, hold_slack_ns, violations and area_um2, and stops
# with no figure if a step of the flow fails or a report cannot be read.
flow:
	python3 tools/flow.py
