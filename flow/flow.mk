# Logic through OpenROAD-flow-scripts, read by the flow bench

FLOW_REPORT := build/flow/reports/sky130hd/dwa/base/6_power_typical.rpt
FLOW_SOURCES := flow/run.sh flow/config.mk flow/dwa.sdc flow/clock.tcl flow/corners.tcl flow/power.tcl

# The flow prints thousands of lines, so they go to a log that is shown in part on a failure.
$(FLOW_REPORT): $(RTL) $(FLOW_SOURCES)
	@mkdir -p build/flow
	bash flow/run.sh > build/flow/flow.log 2>&1 || { tail -n 30 build/flow/flow.log >&2; exit 1; }

flow: $(FLOW_REPORT)

.PHONY: flow
