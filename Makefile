# Stimulator channel

CONFIG  ?= signoff/stimulator.toml
BENCH   ?= stim
CORNER  ?= typ
SAMPLES ?= 0

RTL    := rtl/reset_sync.sv rtl/cal_fsm.sv rtl/phase_seq.sv rtl/stim_ctrl.sv
COSIM  := build/cosim/stim_cosim.vvp
PROBES := build/stress/probes.spice
PROBED := $(patsubst benches/blocks/%.spice,build/blocks/%.probes.spice,\
	$(shell grep -l 'build/blocks/.*probes.spice' benches/blocks/*.spice))
CELLS  := $(filter-out spice/channel.spice spice/logic.spice,$(wildcard spice/*.spice))

# drawn blocks, probed in their extracted netlists as the channel simulates them
DRAWN     := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
SIMULATED := $(filter-out $(DRAWN:%=spice/%.spice),$(CELLS)) $(EXTRACTED)

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.DELETE_ON_ERROR:

.PHONY: all help pdk build layout sim block crossings logic flow test check pending plots layout-plots datasheet model-records clean

all: build

help:
	@echo "make build    the default (also make, make all): the logic compiled for the co-simulation, and the stress probes on the drawn blocks' extracted netlists"
	@echo "make pdk      check that PDK_ROOT (now $(PDK_ROOT)) holds sky130A"
	@echo "make sim      one bench at one corner through signoff sim (BENCH=$(BENCH) CORNER=$(CORNER) SAMPLES=$(SAMPLES)),"
	@echo "              BENCH=stim|stress|open_electrode|compliance|inl|cal|settling|preamp|model, CORNER=typ|slow|fast;"
	@echo "              a bench runs once for each condition its rows name (stress at fast: 13.4 V, and 13.4 V at 0 C)"
	@echo "make check    the project's tests, the layouts, then signoff run on every configuration in signoff/"
	@echo "make test     the project's tests alone"
	@echo "make layout   the drawn blocks, from layout/*.tcl to build/layout/*.gds"
	@echo "make block    one block testbench or a crossing (BENCH=NAME_tb CORNER=typ|slow|fast|fast_low_supply|fast_rc_high|slow_rc_low,"
	@echo "              FLAGS=--schematic for a testbench that probes devices inside a drawn block)"
	@echo "make crossings  each block's shortest testbench at the corner crossings, into build/crossings"
	@echo "make logic    the logic testbenches around the model in Icarus, with the reset test (seconds)"
	@echo "make flow     the logic through the OpenROAD flow on sky130hd, into build/flow (about 2 minutes)"
	@echo "make plots    the plots in doc/plots, from the stim and inl benches at typ and a compliance sweep at slow"
	@echo "make layout-plots  the pictures of the drawn blocks in doc/plots, from build/layout"
	@echo "make datasheet  the datasheet's results, area and stress tables from a sign-off run"
	@echo "              (RUN=\"CI run of commit ..., DATE\" RESULTS=build/signoff)"
	@echo "make model-records  the model's long records in doc/model_records.rst, from the model bench at typ"
	@echo "make pending  the open items"
	@echo "make clean    remove build/"
	@echo "make help     this list"

# Logic compiled for the ngspice co-simulation, and the stress probes
build: $(COSIM) $(PROBES)

$(COSIM): $(RTL) rtl/stim_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(PROBES): scripts/stress_probes.tcl spice/channel.spice spice/logic.spice $(SIMULATED)
	@mkdir -p $(dir $@)
	tclsh scripts/stress_probes.tcl -logic vlogic $@ channel xchannel spice/channel.spice spice/logic.spice $(SIMULATED)

# Extracted netlists of the drawn blocks, after signoff's LVS match
$(EXTRACTED): build/extracted/%.spice: build/layout/%.gds spice/%.spice
	signoff extract signoff/stimulator.toml $*
	@test -s $@ || { echo "extract: no $@"; exit 1; }

# The kit, which every simulation and layout needs
pdk:
	@test -d $(PDK_ROOT)/sky130A || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A: set PDK_ROOT to the folder that holds sky130A, for example export PDK_ROOT=/path/to/pdk, or give it to make as make sim PDK_ROOT=/path/to/pdk"; exit 2; }

# Stress probes of the block testbenches that include them
$(PROBED): build/blocks/%.probes.spice: benches/blocks/%.spice scripts/stress_probes.tcl $(CELLS)
	@mkdir -p $(dir $@)
	tclsh scripts/stress_probes.tcl $@ - "" $< $(CELLS)

# Drawn blocks, each written by its Magic script to build/layout/CELL.gds
layout: pdk $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl
	@mkdir -p $(dir $@)
	@echo "layout: $< to $@, log in build/layout/$*.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: no $@"; exit 1; }

# One bench at one corner, nominal matching unless SAMPLES is set
SIM_TIME_stim       := about 1.5 minutes
SIM_TIME_stress     := about 10 minutes
SIM_TIME_open_electrode  := about 5 minutes
SIM_TIME_cal        := about 2 minutes
SIM_TIME_compliance := about 1 minute
SIM_TIME_inl        := under half a minute
SIM_TIME_settling   := under half a minute
SIM_TIME_preamp     := under half a minute

sim: pdk $(COSIM) layout $(PROBES)
	@echo "sim: the $(BENCH) bench at $(CORNER) through signoff sim, $(or $(SIM_TIME_$(BENCH)),a few minutes) a run;\
	 it prints nothing until the bench ends"
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# One block testbench, or a channel bench at a crossing corner, outside CI
block: pdk $(COSIM) layout $(PROBES) $(PROBED)
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) $(FLAGS)

# Each block's shortest testbench at the corner crossings, outside CI
CROSSING_BENCHES := bias_enable_tb dac_array_inl_tb hv_cascode_n_stress_tb pmirror_compliance_tb \
	sink_mirror_trim stack_cycle_tb stack_short_close_tb ls_low_tb ls_mid_tb ls_top_tb comparator_tb
CROSSING_CORNERS := slow fast_low_supply fast_rc_high slow_rc_low
CROSSINGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSINGS)

build/crossings/%.log: $(COSIM) $(LAYOUTS) $(PROBED)
	@mkdir -p $(dir $@)
	signoff sim benches/blocks.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	    --out build/crossings/$* > $@ 2>&1 || { cat $@; exit 1; }

# The logic testbenches and the flow, outside the sign-off
logic:
	tclsh benches/logic/run_logic.tcl

flow: pdk
	tclsh flow/run_flow.tcl

# The project's own tests
test: build
	tclsh tests/run.tcl

# Everything CI runs: own tests, then every configuration whole
check: test layout
	tclsh scripts/signoff_all.tcl

# The plots in doc/plots, each labelled with the commit and day of its run
PLOT_RUN   = make plots at commit $(shell git rev-parse --short HEAD), $(shell date -u +%F)
STIM_DATA  := build/signoff/stimulator.sim.stim/spec/stim/typ/stim.dat
INL_RUN    := build/signoff/stimulator.sim.inl/spec/inl/typ
SWEEP_RUN  := build/signoff/plots.sim.compliance_sweep/spec/compliance_sweep/slow
PLOT_VIEW  := schematic with the drawn blocks extracted

plots: layout
	$(MAKE) sim BENCH=stim CORNER=typ SAMPLES=0
	$(MAKE) sim BENCH=inl CORNER=typ SAMPLES=0
	@echo "plots: compliance sweep at slow through signoff sim, about a minute"
	signoff sim benches/plots.toml compliance_sweep --corner slow --samples 0
	gnuplot -e "data='$(STIM_DATA)'; out='doc/plots/stim_typ.png'; label='stim bench, typ, $(PLOT_VIEW)'; run='$(PLOT_RUN)'" scripts/plot_stim.gp
	gnuplot -e "data='$(INL_RUN)/inl.dat'; out='doc/plots/inl_typ.png'; label='inl bench, typ, nominal matching, $(PLOT_VIEW)'; run='$(PLOT_RUN)'" scripts/plot_inl.gp
	@mkdir -p build/plots
	awk '/^half_step_pct = / {print "half", 0.125, $$3} /^trim_step[0-5]_pct = / {bit = substr($$1, 10, 1); print "t" bit, 0.25 * 2 ^ bit, $$3}' \
	    $(INL_RUN)/post.log > build/plots/trim_steps.dat
	gnuplot -e "data='build/plots/trim_steps.dat'; out='doc/plots/trim_typ.png'; label='inl bench trim steps at code 31, typ, $(PLOT_VIEW)'; run='$(PLOT_RUN)'" scripts/plot_trim.gp
	gnuplot -e "source='$(SWEEP_RUN)/source.dat'; sink='$(SWEEP_RUN)/sink.dat'; out='doc/plots/compliance_slow.png'; \
	    label='compliance sweep, slow, trim at mid-code, $(PLOT_VIEW)'; run='$(PLOT_RUN)'" scripts/plot_compliance.gp
	$(MAKE) layout-plots

layout-plots: layout
	for gds in $(LAYOUTS); do \
	    klayout -zz -r scripts/layout_png.py -rd gds=$$gds -rd png=doc/plots/$$(basename $$gds .gds)_layout.png \
	        -rd width=640 -rd height=640 || exit 1; \
	done

# The datasheet's generated tables, from the tables that signoff run leaves
RESULTS ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, for example make datasheet RUN=\"CI run of commit 998d83c, 2026-12-21\" RESULTS=build/signoff"; exit 2; }
	tclsh scripts/results_table.tcl "$(RUN)" $(RESULTS) doc/datasheet.md

# Long records of the model, on the parameters of the model bench at typ, outside CI
MODEL_PARAMETERS := build/signoff/stimulator.sim.model/spec/model/typ/model_parameters.txt
model-records: layout
	$(MAKE) sim BENCH=model CORNER=typ SAMPLES=0
	tclsh scripts/model_records.tcl $(MODEL_PARAMETERS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
