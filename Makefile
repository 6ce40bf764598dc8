SIGNOFF ?= signoff
CONFIG  := signoff/pamtri.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/pamtri_sequencer.vvp
RTL     := rtl/pamtri_sequencer.sv
WRAPPER := bench/logic/pamtri_sequencer_cosim.sv

.PHONY: all conversion clock-noise check test tap clean

all: $(COSIM)

$(COSIM): $(RTL) $(WRAPPER)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(WRAPPER)

conversion: all
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# Tpw of the first valid frame with the stdcell clock chain toggling on VDDL, against the
# same frame without it; both join VSSA and VSSL at the package
CLOCK_RUNS := build/signoff/pamtri.sim.clock_quiet/spec/clock_quiet/tt build/signoff/pamtri.sim.clock_noise/spec/clock_noise/tt

clock-noise: all
	$(SIGNOFF) sim $(CONFIG) clock_quiet --corner tt
	$(SIGNOFF) sim $(CONFIG) clock_noise --corner tt
	tclsh tools/tpw_shift.tcl $(addsuffix /post.log,$(CLOCK_RUNS))

test:
	tclsh tests/test_pulse_width.tcl
	tclsh tests/test_tpw_shift.tcl

# every configuration in signoff/, each to its verdict, before the status is given
check: all test
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# slope tap chosen once at the typical corner, then held by every bench
tap: all
	$(SIGNOFF) sim $(CONFIG) ctat --corner tt
	tclsh tools/choose_tap.tcl build/signoff/pamtri.sim.ctat/spec/ctat/tt/run.log > bench/tap.spice.new
	mv bench/tap.spice.new bench/tap.spice
	cat bench/tap.spice

clean:
	rm -rf build
