# ----------------------------------------------------------------------------------------------------
# Makefile.inc  make flow: the logic through ORFS under build/flow
# ----------------------------------------------------------------------------------------------------
FLOW_WORK  := $(CURDIR)/build/flow
FLOW_CORES ?= 2
FLOW_SLACK := $(FLOW_WORK)/reports/ihp-sg13g2/strobe_ctrl/base/strobe_slack.rpt
FLOW_SOURCES := $(wildcard rtl/*.sv) flow/config.mk flow/strobe.sdc flow/slack.tcl flow/make_tracks.tcl \
                flow/fastroute.tcl

.PHONY: flow
flow: $(FLOW_SLACK)

# A fresh work folder each time, so that no stage of an older run is taken up. A second flow started
# meanwhile would empty the folder under the first, so it stops at the lock. The flow's lvs target writes
# "LVS not supported on this platform" and compares nothing; its words are kept for the bench.
$(FLOW_SLACK): $(FLOW_SOURCES)
	test -n "$${FLOW_HOME:-}" -a -f "$${FLOW_HOME:-}/Makefile" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	mkdir -p build
	exec 9> build/flow.lock
	flock -n 9 || { echo "flow: another flow runs in $(FLOW_WORK)"; exit 1; }
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	start=$$(date +%s)
	orfs=(make -C $$FLOW_HOME DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES))
	# a report left by a stage that failed must not pass for a finished flow
	"$${orfs[@]}" > $(FLOW_WORK)/flow.log 2>&1 || { rm -f $@; tail -30 $(FLOW_WORK)/flow.log; echo "flow: ORFS failed"; exit 1; }
	"$${orfs[@]}" lvs > $(FLOW_WORK)/lvs.log 2>&1 || { rm -f $@; tail -10 $(FLOW_WORK)/lvs.log; echo "flow: lvs target failed"; exit 1; }
	cp $(FLOW_WORK)/results/ihp-sg13g2/strobe_ctrl/base/6_lvs.lvsdb $(FLOW_WORK)/lvs.txt
	echo "flow wall time: $$(( $$(date +%s) - start )) s" | tee -a $(FLOW_WORK)/flow.log
	test -s $@ || { echo "flow: no slack report"; exit 1; }
