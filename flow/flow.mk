# =============================================================================
# flow.mk   sequencer through the kit's OpenROAD flow
# =============================================================================

FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ridspa_selftest/base

.PHONY: flow

# Every run starts from an empty work folder, so its figures are this RTL's.
# The flow's own output goes to flow.log, which is shown when a step fails.
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	    route > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	for corner in slow fast; do \
	    FLOW_CORNER=$$corner FLOW_HOME=$(FLOW_HOME) FLOW_RESULTS=$(FLOW_RESULTS) \
	    FLOW_SDC=$(CURDIR)/flow/ridspa_selftest.sdc \
	    openroad -no_init -no_splash -threads 1 -exit flow/slack.tcl \
	        > $(FLOW_WORK)/slack_$$corner.log 2>&1 || { tail -n 40 $(FLOW_WORK)/slack_$$corner.log; exit 1; }; \
	done
