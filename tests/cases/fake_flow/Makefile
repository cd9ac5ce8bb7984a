# Stand-in for the OpenROAD flow in the runner's tests

CASES := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BASE  := sky130hd/stim_ctrl/base

# Write the reports of a routed run, or stop as a failed one
finish:
	@test "$(FAKE_FLOW)" != stopped || { echo "[ERROR DRT-0001] stand-in failure"; exit 1; }
	mkdir -p $(WORK_HOME)/logs/$(BASE) $(WORK_HOME)/reports/$(BASE)
	cp $(CASES)/flow_route_left.log $(WORK_HOME)/logs/$(BASE)/5_2_route.log
	test "$(FAKE_FLOW)" = no_report || cp $(CASES)/flow_route_left.rpt $(WORK_HOME)/reports/$(BASE)/5_route_drc.rpt

print-%:
	@echo "$*: slow fast"

# Print the timing lines of a case
run:
	@cat $(CASES)/$(if $(filter garbled,$(FAKE_FLOW)),flow_timing_garbled.txt,flow_timing_swapped.txt)
