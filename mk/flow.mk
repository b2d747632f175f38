# ==============================================================================
# flow.mk   Sequencer through the stock OpenROAD flow, outside signoff
# ==============================================================================

FLOW_WORK := build/flow

.PHONY: flow

# Every run starts afresh, because the flow's make does not track its config.
flow:
	rm -rf $(FLOW_WORK)
	SIGNOFF_DIR=$(FLOW_WORK) tclsh scripts/flow.tcl
