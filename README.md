# Pamtri

Pamtri is a pulse-width readout IP for an extended-gate pH-ISFET on a wearable
sweat-analysis chip, in IHP SG13G2. A sensor V-I converter turns the effective gate
voltage Vsen into Isen = Vsen/R. A multiple-input V-I converter turns an on-chip CTAT
voltage Vos into Ios = Vos/R while the sampling capacitor Cp is charged, and the bench
voltage Vdsg into Idsg = Vdsg/R while Cp is discharged. Cp (20 pF) is charged by
(Isen - Ios)/100 for Tsw = 0.5 ms and discharged by Idsg/200 until the comparator trips,
so the pulse is

    Tpw = 2 (Vsen - Vos) Tsw / Vdsg

as in "CMOS Readout Circuit with an On-chip Offset Voltage for Temperature Compensation
of pH-ISFET Sensor", Section 2, equation (2). Vos falls by about 2.7 mV/°C, as the
sensor's effective gate voltage does at pH 6.6, so the pulse stays put over temperature.
The analog part is sg13_hv on VDDA (3.0 to 3.6 V); the sequencer runs on VDDL
(1.08 to 1.32 V).

```
 ISFET ──VSEN──► vi_sensor ──ISEN (sinks Vsen/R)──────────────┐
                                                               ▼
 ICTAT, TAP[2:0] ─► ctat ──VOS──► vi_dual ──IMUL (Vos/R or ──► cdm ──► CMP
            VDSG ───────────────►   ▲       Vdsg/R)            │ Cp, mirrors,
                                    │ SEL = MS2                │ gates, comparator,
 IBIAS ─► bias ─► every block       │                          │ discharge latch
 RESET, SW, CLK ─► sequencer ─► MS1, MS2, PRE ─► level_up ─────┘
                       ▲                                        │ QOUT_HV
                       └──── QOUT ◄── level_down ◄──────────────┘
```

## Run it and test it

On a fresh machine with the tools below, two commands run the IP and test it:

| Command | What it does | Measured time |
|---|---|---|
| `make conversion` | builds the sequencer's co-simulation image, draws and extracts the CDM, and runs one whole-circuit conversion at tt, printing Tpw and its error | 59 s wall, 58.1 s user and 1.8 s system, on a fresh clone of commit c702ad5 |
| `make check` | the tools' tests, the routed reset test, then `signoff run` on `signoff/cdm.toml` and `signoff/pamtri.toml`; its last line is the verdict | 848 s wall, 64.3 CPU-minutes (63.1 user, 1.1 system) on 8 cores, as `.ci/run` on a clean clone of commit c702ad5 |

`.ci/run` installs what CI needs and then runs `make check`. On a 2-core machine the same
run should take about 35 minutes of wall time, an estimate from the CPU time that has not
been measured.

Only `SIGNOFF PASS` from the sign-off tool `signoff` is signed off. The project needs
that tool, ngspice 45 with d_cosim, Icarus Verilog 13 with libvvp, KLayout with its Python
module, Magic, Netgen, OpenROAD and Yosys with the stock OpenROAD flow under `$FLOW_HOME`,
and the IHP SG13G2 PDK under `$PDK_ROOT`. The model's sweeps and the datasheet's curves
also need gnuplot, which CI does not use. Any other verdict, `SIGNOFF OPEN` included,
leaves items open, and `signoff/pending` lists them.

The datasheet is `doc/datasheet.rst`: pins, operating conditions, the electrical table
with every figure's source and run, the curves, the tap table and application notes.

## Results

Every figure of the table is from `signoff run` in the CI run of a clean clone of commit
c702ad5 (`.ci/run`), which ended with `SIGNOFF PASS` for both configurations, read from
`build/signoff/*/spec/values.csv`. The circuits, benches and layout of this revision are
those of c702ad5. The commits after it change the README and `doc/`, and move the
ngspice session code shared by `tools/temperature_runs.tcl` and `tools/power_up_runs.tcl`
into `tools/ngspice_session.tcl` and the model's parameter reader into
`tools/model_compare.tcl`; after that move, the drift bench at tt and `make power-up` gave
the same figures to the last printed digit. The
charge-discharge module (CDM, comparator included) is simulated from its drawn layout:
Magic's netlist of `layout/cdm.py` with parallel units merged into one kit device with m=
and shorted dummies dropped, every wiring capacitor kept (`make extracted`). Every other
block is simulated from its schematic, with junction areas and estimated wire loads
between the blocks. Only the model row compares the model with the transistors. Each
pulse bench sets its sensor input 165 mV above the VOS of the same run (mid-scale), so
every corner runs at 165.0 mV of input.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| conversion error at mid-scale, read at CMP and QOUT | ±2 % FS (tt), ±3 % FS | -0.900 % FS | -1.119 % FS | -0.687 % FS | extracted CDM |
| start-up, first valid frame after each event | ±3 % FS | -0.901 % FS | -1.119 % FS | -0.687 % FS | extracted CDM |
| INL over 30 to 300 mV, end-point line | 1 % FS | 0.016 % FS | 0.012 % FS | 0.054 % FS | extracted CDM |
| compensated drift at pH 6.6, 10 to 50 °C | 2.5 us/°C (stretch 1.0) | 0.285 us/°C | 0.332 us/°C | 0.340 us/°C | extracted CDM |
| Tpw shift under 100 mVpp ripple | 5 us | 0.507 us | 0.576 us | 0.400 us | extracted CDM |
| Tpw change from 3.0 to 3.6 V, stretch | 2 us | 1.423 us | 1.387 us | 1.521 us | extracted CDM |
| phase margin, sensor loop | 55° | 88.65° | 103.01° | 74.80° | schematic |
| phase margin, multiple-input loop on Vos | 55° | 80.83° | 93.07° | 69.52° | schematic |
| phase margin, multiple-input loop on Vdsg | 55° | 88.44° | 101.56° | 75.87° | schematic |
| input-referred offset, mean and 3σ of 30 samples | ±15 mV | -7.46 to 5.79 mV | -8.70 to 6.94 mV | -6.14 to 4.11 mV | schematic converters, merged extracted CDM |
| VDDA current over a frame | 100 uA | 32.18 uA | | | extracted CDM |
| MS1, MS2 and PRE at the CDM while VDDL ramps (own row `startup_hold`) | 0.3 V | 0.052 V | 0.038 V | 0.072 V | extracted CDM |
| up-shifter outputs while VDDL is absent (own row `shifter_hold`) | 0.3 V | 0.99 mV | 1.04 mV | 1.05 mV | schematic |
| CDM alone, Tpw error against its bench currents (`cdm.toml`) | ±3 % FS | -0.916 % FS | -0.867 % FS | -0.981 % FS | extracted CDM |
| CDM alone under mismatch, mean and 3σ of 30 samples (`cdm.toml`) | ±3 % FS | -2.44 to +0.85 % FS | | | extracted CDM, merged |
| CDM alone, QOUT_HV after the trip (`cdm.toml`, own row) | 0.3 V | 0.51 nV | 0.09 nV | 28 nV | extracted CDM |
| model against transistors, five inputs over 30 to 300 mV | 1 % FS | 0.585 % FS | | | model and extracted CDM |
| sequencer counts against the model, mismatches (Icarus) | 0 | 0 | | | RTL |
| unknown outputs after reset (Icarus) | 0 | 0 | | | RTL |
| routed sequencer, DRC and unrouted nets | 0 | 0 | | | OpenROAD flow |
| routed sequencer, worst setup slack, slow and fast, 5 % derate | 0 ns | 2399 ns | | | OpenROAD flow |
| routed sequencer, worst hold slack, slow and fast, 5 % derate | 0 ns | 0.113 ns | | | OpenROAD flow |

Every row is met at every corner it names, the stretch rows included. The mismatch row of
the CDM runs its 30 samples on the merged extracted netlist, about 6 s each: 28 s of wall
time on 8 cores in CI and about 3 CPU-minutes (186 s summed over the samples' run
files). A merged array draws its mismatch once (the kit scales the threshold and
mobility spread by 1/sqrt(m W L) but not its 3 nm width and length spread), so the row
reads somewhat pessimistic. The conversion error is about -0.9 % FS, against -0.3 % FS
with the first release's CDM, because the long-channel mirrors that hold the ratios under
mismatch settle more slowly when MS2 rises; the model leaves that settling out, and reads
0.50 to 0.58 % FS long against the transistors (model row).

Each n-well ring of the CTAT stack's isolated wells sits on the drain of its own stack
device, where the supply ripple does not reach: on VDDA the rings coupled the ripple into
the stack, and on a low-pass copy of VDDA part of it still came through
(`doc/failures.rst`). The ring-to-well junctions stay reverse-biased by at least 0.32 V
and the lower well 0.32 V above the substrate at every corner (ctat bench). The ripple
row meets the specification's 5 us at every corner, but at tt (0.507 us) and slow_cold
(0.576 us) it misses the 0.5 us aim of the repair (under Not done yet).

The sequencer's logic bench runs 17 frames with the model over the input range,
overrange, and RESET in the charge and the discharge phase, and finds every count within
one of the model's Tpw / 4 us and every flag right; its reset test finds no unknown output
over 9967 clock edges (bench `sequencer`). The routed netlist passes the same reset test
with the PDK's cell models (`make gate-reset`, run in `make check`, zero delay). At the
crossings of the ranges (slow and cold, fast and hot at 3.0 V, passives against
transistors, and sf and fs for the level shifters) every block works and meets the
specification (`make crossings`, `doc/crossings.rst`, schematic).

With the clock chain toggling at transistor level on VDDL and VSSA and VSSL joined through
0.3 Ω and 1 nH, the valid frame at tt moves by -0.002 us (541.087 against 541.089 us)
against the same frame without the chain (`make clock-noise`, run outside CI on the
circuits of commit c702ad5, schematic blocks and the extracted CDM; 79 minutes of wall
time and 77.4 CPU-minutes). The shared ground return swings 21.3 mV peak to peak with the
chain and 3.6 mV without it.

The slope tap is code 3 (-2.68 mV/°C, 0.786 V at 27 °C in `signoff sim
signoff/pamtri.toml ctat --corner tt`, schematic), and the reference-electrode bias at tt
is 1.2045 V (`make tap`). The CTAT stack devices xs1 and xs2 each sit in an isolated
p-well (the kit's isolbox, nBuLay under an n-well ring on the device's drain) with the
body on the source. When the generator is drawn each well must be drawn as an isolbox
of about 50 um by 60 um, because with the bodies on VSSA the taps leave the 0.7 to 0.9 V window.

## Charge-discharge module layout

`layout/cdm.py` places the kit's PCells and draws the CDM's wiring (`make layout`,
`build/gds/pamtri_cdm.gds`); it also draws `doc/cdm_layout.png`.

![CDM layout](doc/cdm_layout.png)

| Item | Layout |
|---|---|
| charge mirror, 100:1 | units of 1.5 um / 90 um in 3 columns of 35 in common centroid, the output unit at the centre, dummies all round, a cascode beside each unit, and four rows of well ties across the array |
| Imul diode and the copy into ISEN | two rows of 12 fingers of 8.5 um / 28 um; the drain columns of the first row are IMUL ISEN IMUL ISEN IMUL and the second row is its complement, with a dummy finger at each end of each row |
| copy of Imul/10 into the discharge mirror | one finger of the same size beside the second row |
| discharge mirror, 20:1 | one column of 10 + 1 + 10 units of 1 um / 100 um, the output unit at the centre, a cascode beside each unit and a dummy at each end |
| comparator input pair | A B B A in an n-well of its own on the tail |
| Cp | four MIM plates of 57.7 um square (a plate may not exceed 5625 um²) |
| steering gates | over the centre column of their array, so the steering nodes stay short |
| ports | all 15 labelled on Metal4 in the top cell |

In the CI run above, `signoff run signoff/cdm.toml` gave SIGNOFF PASS: the kit's KLayout
DRC deck finds no error (LU.a, LU.b and the wide-metal spacing among its rules), LVS
matches 73 devices and 15 ports, the block is 600.9 um × 294.6 um (177,025 um², against
101,848 um² for the first release's mirrors), and the planted layout fault is caught by
LVS. Antenna rules are not run.

The DC bench `ratio` gives the sigma of each ratio on the drawn block as its part of the
Tpw error at mid-scale. Run as `signoff sim signoff/cdm.toml ratio --corner tt --samples
30` on the circuits of commit 7ca56e7, whose CDM is that of this revision (extracted,
merged; 25 s of wall time), it
gave 0.200 % FS for the copy into ISEN, 0.261 % FS for the
charge mirror, 0.120 % FS for the copy of Imul/10, 0.365 % FS for the discharge mirror,
and 0.551 % FS together. The `cdm` bench also prints the lowest ISEN voltage and the charge units'
source-gate voltage of every run, which show the mirrors' headroom.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation image for ngspice from `rtl/` |
| `make layout` | draws the CDM from the kit's PCells (`build/gds/pamtri_cdm.gds`, `doc/cdm_layout.png`) |
| `make extracted` | extracts the CDM with Magic and merges its parallel units (`build/extracted/pamtri_cdm.merged.spice`) |
| `make conversion` | one whole-circuit conversion at tt, printing Tpw and its error |
| `make clock-noise` | the valid frame at tt with and without the clock chain at transistor level, and the Tpw shift (about 77 CPU-minutes) |
| `make ripple-sweep` | the ripple bench with ten rippled frames, the phase in steps of about 1 us, at every corner, two at a time (`doc/ripple_sweep.txt`) |
| `make power-up` | whole-circuit power-up at every tap code at 0, 27, 40 and 70 °C at tt, with the sensor near full scale (`doc/power_up.txt`) |
| `make crossings` | each block's short testbench at the crossings of the ranges (`doc/crossings.rst`) |
| `make check` | the tools' tests and the routed reset test, then `signoff run` on `signoff/cdm.toml` and `signoff/pamtri.toml` |
| `make tap` | chooses the slope tap and the reference-electrode bias at tt (`bench/tap.spice`) |
| `make flow` | the sequencer through the stock OpenROAD flow (`flow/run.tcl`) into `build/flow` |
| `make gate-reset` | the reset test on the routed netlist with the PDK's cell models |
| `make sequencer-layout` | draws `doc/sequencer_layout.png` from the routed GDS |
| `make model-parameters` | the model bench at tt, whose run folder holds the fitted parameters |
| `make grid` | the model over pH 4 to 9 and 0 to 70 °C (`doc/grid.csv`, `doc/grid.png`) |
| `make linearity-full` | the model from 30 to 300 mV in 1 mV steps (`doc/linearity_full.*`) |
| `make temperature-curve` | the model at pH 6.6 from 0 to 70 °C with the tap held and with VOS held (`doc/temperature_curve.*`) |
| `make model-mismatch` | the model's offsets, resistors and ratios drawn 1000 times (seed 1) from the spread of 30 block-run samples at tt, converting 30, 165 and 300 mV with each draw (`doc/mismatch_model.csv`) |
| `make datasheet-plots` | the datasheet's transistor curves from the run folders of `make check` (`tools/datasheet_plots.tcl SPEC_FOLDER OUTPUT_FOLDER` reads any folder that holds the linearity and drift runs) |

CI runs `.ci/run`, which installs what it needs, prints `signoff/pending` and runs
`make check`; its last line is the sign-off verdict.

## Ports

| Port | Level | Function |
|---|---|---|
| VDDA, VSSA | 3.0 to 3.6 V | analog supply |
| VDDL, VSSL | 1.08 to 1.32 V | logic supply with its own ground pin |
| VSEN | Vos + 30 to 300 mV | extended gate of the sensor |
| VDSG | 0.3 V | discharge reference |
| VR | 1.0 V, at most VDDA + 0.3 V | comparator reference, precharge and dump level |
| IBIAS, ICTAT | 1 uA into the pin | bias currents |
| TAP0 to TAP2 | VDDA CMOS, static | slope tap, chosen once at tt |
| MS1, MS2, PRE | VDDL CMOS | phase controls from the sequencer |
| QOUT | VDDL CMOS | pulse, high from MS2 rising to the trip |
| VOS, CMP | analog, VDDA CMOS | observation |

VOS is the unbuffered tap of a resistor string (up to 0.45 MΩ) and must not be loaded:
a 10 MΩ probe moves Tpw by tens of microseconds. VR must not exceed VDDA + 0.3 V,
including during power-up, because the precharge and dump gates would then forward-bias.
Gates that swing rail to rail see up to 3.6 V against the PDK's 3.3 V rating of hv
devices, and have L of at least 0.6 um (NMOS) and 0.5 um (PMOS).

The sequencer (`rtl/pamtri_sequencer.sv`) makes MS1 and MS2 from SW and RESET with the
250 kHz clock, and counts QOUT in 4 us steps into a 9-bit count with valid and overrange
flags (`doc/datasheet.rst`). RESET is asserted asynchronously and released through a
two-stage synchroniser. MS1 and the rising edge of MS2 follow SW without resynchronisation, so the
clock does not quantise Tsw. The charge gates still open and close on the level
shifters' edges, a few tens of nanoseconds after SW. MS2 falls 100 clocks after the
second SW fall of the frame. PRE is asserted
during RESET and for 16 clocks after an overrange frame (QOUT still high when MS2
falls). The frame after PRE is uncancelled, is flagged not valid, and every bench
discards it.

## Verification

The benches in `bench/` are plain ngspice decks run by `signoff`. Every pulse bench
powers the circuit up from zero, resets it and discards the first frame. At 60 us it
stops, sets the reference-electrode bias so that VSEN is 165 mV above the VOS of the same
run, and resumes; the drift bench holds the bias found at 27 °C over every temperature,
and the linearity and offset benches drive VSEN from a plain source through 1 kΩ. The
sequencer runs in Icarus through d_cosim, and reaches the level shifters through kit
stdcell buffers on VDDL. Supplies come through 1 Ω with 10 pF of pad capacitance, and bench
voltages through 1 kΩ. The pulse is read by `tools/pulse_width.tcl` from the waveform that
each deck writes, inside one MS2-high window from MS2 rising at the CDM to the first CMP
fall, and at QOUT as well. Its tests are `tests/test_pulse_width.tcl` and
`tests/test_tpw_shift.tcl`, on the cases in `tests/cases/`. The ripple bench steps the
ripple phase by a quarter period from frame to frame over four rippled frames.
`make ripple-sweep` steps it by about 1 us over ten rippled frames, a whole ripple period,
and writes `doc/ripple_sweep.txt`. On the circuits of commit c702ad5 (blocks as
schematics, CDM extracted) the sweep gave a largest shift of 0.463, 0.449 and 0.295 us at
tt, slow_cold and fast_hot (31 minutes of wall time and 48 CPU-minutes, two corners at a
time), against 0.507, 0.576 and 0.400 us from the four frames of the ripple bench in CI. The sweep's
1 us steps do not land on every phase of the ripple bench, and the largest shift moves
sharply with the phase (with the rings on a low-pass copy of VDDA the bench found 0.959 us at slow_cold
where the sweep found 0.605 us), so neither figure bounds the other.

`make power-up` powers the whole circuit up from zero at every tap code at 0, 27, 40 and
70 °C at tt, with the reference electrode about 300 mV above VOS, and runs to 95 us, one
ngspice run after another. On the circuits of commit c702ad5 (schematic blocks, extracted
CDM) all 32 runs completed, and from 75 to 95 us none of VOS and the two follower sources
moved by 0.0005 mV or more (the table, `doc/power_up.txt`, prints 0.000 mV for every run);
the run took 3.2 minutes of wall time and 3.1 CPU-minutes. With the rings on the low-pass
copy of VDDA (commit 7ca56e7) the same sweep also completed, with 0.017 to 0.041 mV of
movement. The stopped power-up of the release review (tap code 0, 40 °C) was not
reproduced on any ring tie (`doc/failures.rst`).

Every pulse bench places analog breakpoints around the logic's events (`bench/harness.spice`):
one 2 ns before each rising clock edge, so that ngspice never rejects a step that ends on
an edge which Icarus has already taken, and one at each end of the bridge ramps that move
MS1 and MS2. The signoff options add `trtol=1`. Without the breakpoints the runs stopped
at logic edges (`doc/failures.rst`, which also lists the earlier measures that were taken
out once the breakpoints were in).

The stdcell clock chain at transistor level is left out of the benches in CI, because it
costs about 77 CPU-minutes for two frames. The benches `clock_noise` and `clock_quiet`
(`make clock-noise`) show its effect on the pulse, as given under Results.

The loop bench runs each converter's loop at its corner's own VOS from the CTAT
generator, the sensor loop 30 and 300 mV above it and the multiple-input loop on the
lowest and highest taps, and the phase-margin rows take the smallest margin of these.
The bench `bias_sources` steps IBIAS and ICTAT by 1 % each in the gap before a frame and
reads the change of that frame's Tpw; the datasheet derives from it the accuracy, supply
rejection and temperature coefficient that the two currents must have (section Bias
sources).

The model (`model/pamtri_model.sv`) integrates the charge and discharge currents on Cp
with a 10 ns step. The model bench (`tools/model_bench.tcl`) runs the converters, the CTAT
generator and the CDM as blocks at its corner, fits the model's parameters into its run
folder, and then converts five inputs from 30 to 300 mV both with the whole circuit and
with the model in Icarus, which is driven by the sensor voltage that the circuit had.
Its fitting and comparison have their tests in `tests/test_model_tools.tcl`. The
sequencer's logic bench (`bench/logic/pamtri_sequencer_tb.sv`) runs the RTL around the
model with its default parameters. `flow/run.tcl` runs the stock OpenROAD flow with the
slow and fast libraries of the PDK and a 5 % derate, and times the routed block one corner
at a time (`tools/flow_figures.tcl`, tested by `tests/test_flow_figures.tcl`).

Five planted faults are caught in every `signoff run`, four in `pamtri.toml` and one in
`cdm.toml`. `tests/faults/layout_d1_finger_to_isen.patch` wires a finger pair of D1 to the
ISEN copy in `layout/cdm.py`, which LVS finds. `tests/faults/circuit_miller_side.patch`
draws the Miller capacitor of the multiple-input converter at 22 um a side instead of
44 um, which drops the phase margin on Vos below 55° (row `pm_offset`).
`tests/faults/circuit_ctat_tap_order.patch` wires the CTAT generator's tap pins in reverse
order in `spice/pamtri_top.spice`, so code 3 selects code 6 and VOS is about 0.871 V
against the model's 0.786 V, about 28 % FS of error in the model row by the datasheet's
tap table. No other bench sees it, because every pulse bench sets its input from the VOS of
its own run. `tests/faults/logic_counter_width.patch` declares the QOUT accumulator 8 bits
wide, so counts above 255 wrap, and the logic bench finds three mismatches.
`tests/faults/circuit_shifter_hold.patch` takes the VDDL sense stage and the hold devices
out of the up-shifter, which then drives its output to VDDA while VDDL is absent, and row
`shifter_hold` fails.

The CI run of a clean clone of commit c702ad5 on 8 cores took 848 s of wall time and
64.3 minutes of CPU time (63.1 minutes user, 1.1 minutes system, measured with the
shell's `time` around `bash .ci/run`; `.ci/run` prints both). One `make clock-noise` run
(one ngspice process) ran on the machine at the same time. The rows of `pamtri.toml`
took 638 s of its wall time and the four faults 121 s. The CI run of commit 7ca56e7,
with the rings on a low-pass copy of VDDA and nothing else running, took 963 s and
77.1 CPU-minutes. On a 2-core machine the run should take about 35 minutes of wall
time, an estimate from the CPU time that has not been measured.

The model's sweeps are run outside CI: `make grid linearity-full temperature-curve` took
4.5 minutes of wall time on the circuits of commit c702ad5, the model bench at tt
included. `make model-mismatch` took 13.4 minutes of wall time and 28.6 CPU-minutes at
three jobs on the tree of commit 9e25dff, whose circuits are those of c702ad5 but for the
ring tie of the CTAT's wells (on VDDA there), which carries no DC current but junction
leakage. Their results and plots
(`doc/grid.*`, `doc/linearity_full.*`, `doc/temperature_curve.*`,
`doc/mismatch_model.csv`), `doc/power_up.txt` and `doc/ripple_sweep.txt` are committed
as generated files in `doc/`, each naming its generator.

## Not done yet

These items stand in `signoff/pending` with their reasons:

- the project's own script measuring LU.b and the wide-metal spacing, for the reason below;
- the two V-I converters and the CTAT generator, which are not drawn yet, so
  `signoff/converters.limits.toml` and `signoff/ctat.limits.toml` have no configuration of
  their own.

The ripple under 100 mVpp on VDDA meets the specification's 5 us at every corner, but
it misses the 0.5 us aim that the repair of the CTAT wells set itself: 0.507, 0.576 and
0.400 us at tt, slow_cold and fast_hot in the CI run (four rippled frames), and 0.463, 0.449 and 0.295 us at tt, slow_cold and
fast_hot in `make ripple-sweep`. Three ties of the wells' rings are recorded in
`doc/failures.rst`; with the rings on an ideal clean source the bench gives the same
frames as on the drains (0.574 against 0.576 us at slow_cold), so what remains comes from
outside the wells. Its path has not been traced.

The layout of the blocks other than the CDM is not drawn, the wire loads between the
blocks are estimates, and antenna rules are not run. The model holds its offsets, ratios
and leakage at the bench temperature and varies only Vos with temperature, and it leaves
out the settling of the discharge mirror when MS2 rises (0.585 % FS in the model row,
against the row's 1 % FS). The kit's DRC deck, which signoff runs on the CDM, checks LU.b
and the wide-metal spacing rules, so the project has no rule script of its own for them,
because that would be a check that sign-off makes. `bench/block_chain.spice`, which no
configuration runs, still assumes a 1:1 copy of Imul into the discharge mirror.
