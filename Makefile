SIGNOFF ?= signoff
CONFIG  := signoff/pamtri.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma   := ,
space   := $(subst ,, )
COSIM   := build/cosim/pamtri_sequencer.vvp
RTL     := rtl/pamtri_sequencer.sv
WRAPPER := bench/logic/pamtri_sequencer_cosim.sv

.PHONY: all conversion clock-noise check test tap crossings clean

all: $(COSIM)

$(COSIM): $(RTL) $(WRAPPER)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(WRAPPER)

conversion: all extracted
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# Tpw of the first valid frame with the stdcell clock chain toggling on VDDL, against the
# same frame without it; both join VSSA and VSSL at the package
CLOCK_RUNS := build/signoff/pamtri.sim.clock_quiet/spec/clock_quiet/tt build/signoff/pamtri.sim.clock_noise/spec/clock_noise/tt

clock-noise: all extracted
	$(SIGNOFF) sim $(CONFIG) clock_quiet --corner tt
	$(SIGNOFF) sim $(CONFIG) clock_noise --corner tt
	tclsh tools/tpw_shift.tcl $(addsuffix /post.log,$(CLOCK_RUNS))

test:
	tclsh tests/test_pulse_width.tcl
	tclsh tests/test_tpw_shift.tcl
	tclsh tests/test_flow_figures.tcl
	tclsh tests/test_model_tools.tcl
	tclsh tests/test_datasheet_plots.tcl

# ten rippled frames with the phase in steps of about 1 us at each corner, outside CI; each
# run is about 25 ms of simulated time, two run at a time
SWEEP_CORNERS := tt slow_cold fast_hot
SWEEP_RUNS    := build/signoff/ripple_sweep/spec/ripple_sweep

.PHONY: ripple-sweep power-up
ripple-sweep: all extracted
	$(SIGNOFF) sim $(CONFIG) ripple_sweep --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) -j 2 --out build/signoff/ripple_sweep
	for corner in $(SWEEP_CORNERS); do \
	  echo "$$corner:"; grep -E '^(shift_us|rippled_frames|tpw_frame[0-9]+_us) = ' $(SWEEP_RUNS)/$$corner/post.log || exit 1; \
	done

# whole-circuit power-up at every tap code at 0, 27, 40 and 70 C with the sensor near full
# scale; a run that stops or does not settle is listed and fails the target
power-up: all extracted
	status=0; $(SIGNOFF) sim $(CONFIG) power_up --corner tt --out build/signoff/power_up || status=1; \
	cat build/signoff/power_up/spec/power_up/tt/power_up.txt || status=1; \
	grep -q 'failed\|not settled' build/signoff/power_up/spec/power_up/tt/power_up.txt && status=1; \
	exit $$status

# every configuration in signoff/, each to its verdict, before the status is given
check: all test extracted gate-reset
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# slope tap chosen once at the typical corner, then held by every bench
tap: all extracted
	$(SIGNOFF) sim $(CONFIG) ctat --corner tt
	tclsh tools/choose_tap.tcl build/signoff/pamtri.sim.ctat/spec/ctat/tt/run.log > bench/tap.spice.new
	mv bench/tap.spice.new bench/tap.spice
	cat bench/tap.spice

# the drawn charge-discharge module, from the kit's PCells
PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/pamtri_cdm.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/cdm.py
	$(PYTHON_EXE) layout/cdm.py

# Magic's netlist of the CDM with its parallel units and dummies merged, which every
# pulse bench of signoff/pamtri.toml and of signoff/cdm.toml simulates. The extraction
# empties merged, because the configuration refuses an extracted netlist that is not there yet.
EXTRACTED := build/extracted/pamtri_cdm.merged.spice

.PHONY: extracted
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) spice/pamtri_cdm.spice spice/pamtri_comparator.spice layout/merge.py
	$(SIGNOFF) extract -D merged= signoff/cdm.toml pamtri_cdm
	$(PYTHON_EXE) layout/merge.py build/extracted/pamtri_cdm.spice $@

# each block's short testbench at the crossings of the ranges, outside CI; figures in doc/crossings.rst
CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := bias vi steering loop ctat level hold cdm
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(addsuffix :$(corner),$(CROSSING_BENCHES))) \
                    level:sf_cold level:fs_cold hold:sf_cold hold:fs_cold
crossings: all
	mkdir -p build/crossings
	status=0; \
	for run in $(CROSSING_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner || status=1; \
	  cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log build/crossings/$$bench.$$corner.log || status=1; \
	done; \
	exit $$status

# the sequencer through the stock OpenROAD flow, and the reset testbench on its routed netlist
# with the kit's cell models (zero delay; Icarus ignores their specify blocks and says so in
# build/gate/iverilog.log)
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/pamtri_sequencer/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
CELL_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RESET_TB     := bench/logic/pamtri_sequencer_reset_tb.sv

.PHONY: flow gate-reset sequencer-layout

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(RTL) $(wildcard flow/*.tcl flow/*.mk flow/*.sdc) tools/flow_figures.tcl
	tclsh flow/run.tcl $(FLOW_WORK) || { rm -f $@; exit 1; }

gate-reset: $(FLOW_NETLIST) $(RESET_TB)
	mkdir -p build/gate
	iverilog -g2012 -o build/gate/pamtri_sequencer_reset.vvp $(FLOW_NETLIST) $(CELL_MODELS)/sg13g2_stdcell.v \
	  $(CELL_MODELS)/sg13g2_udp.v $(RESET_TB) 2> build/gate/iverilog.log || { cat build/gate/iverilog.log; exit 1; }
	vvp -n build/gate/pamtri_sequencer_reset.vvp > build/gate/reset.log; status=$$?; cat build/gate/reset.log; exit $$status
	grep -qx 'unknown_outputs = 0' build/gate/reset.log

sequencer-layout: doc/sequencer_layout.png

doc/sequencer_layout.png: $(FLOW_NETLIST) flow/layout_png.py
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_RESULTS)/6_final.gds $@

# the model with the parameters of the model bench at tt, swept in Icarus
MODEL_RUN := build/signoff/pamtri.sim.model/spec/model/tt

.PHONY: model-parameters grid linearity-full temperature-curve model-mismatch
model-parameters: all extracted
	$(SIGNOFF) sim $(CONFIG) model --corner tt

grid: model-parameters
	tclsh tools/model_grid.tcl grid $(MODEL_RUN) doc/grid.csv doc/grid.png

linearity-full: model-parameters
	tclsh tools/model_grid.tcl linearity $(MODEL_RUN) doc/linearity_full.csv doc/linearity_full.png

temperature-curve: model-parameters
	tclsh tools/model_grid.tcl temperature $(MODEL_RUN) doc/temperature_curve.csv doc/temperature_curve.png

# the model's offsets, resistors and ratios drawn 1000 times (seed 1) from the spread of 30
# mismatch samples of its block runs at tt, converting 30, 165 and 300 mV each time
MISMATCH_JOBS ?= 3
model-mismatch: model-parameters
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt --samples 30 -j $(MISMATCH_JOBS)
	tclsh tools/model_mismatch.tcl -j $(MISMATCH_JOBS) $(MODEL_RUN) build/signoff/pamtri.sim.model_blocks/spec/model_blocks \
	  doc/mismatch_model.csv 1000 1

# the datasheet's transistor-level curves from the run folders of the last `make check`
DATASHEET_PLOTS := tpw_error.png tpw_temperature_transistors.png

.PHONY: datasheet-plots
datasheet-plots:
	tclsh tools/datasheet_plots.tcl build/signoff/pamtri/spec build/plots
	cp $(addprefix build/plots/,$(DATASHEET_PLOTS)) doc/

clean:
	rm -rf build
