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
992995e (`.ci/run`), which ended with `SIGNOFF PASS` for both configurations, read from `build/signoff/*/spec/values.csv`. The charge-discharge
module (CDM, comparator included) is simulated from its drawn layout: Magic's netlist of
`layout/cdm.py` with parallel units merged into one kit device with m= and shorted dummies
dropped, every wiring capacitor kept (`make extracted`). Every other block is simulated
from its schematic, with junction areas and estimated wire loads between the blocks.
Only the model row compares the model with the transistors. Each pulse bench sets its sensor input 165 mV above the VOS
of the same run (mid-scale), so every corner runs at 165.0 mV of input.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion error at mid-scale, read at CMP and QOUT | ±2 % FS (tt), ±3 % FS | -0.292 % FS | -0.311 % FS | -0.331 % FS |
| start-up, first valid frame after each event | ±3 % FS | -0.292 % FS | -0.311 % FS | -0.331 % FS |
| INL over 30 to 300 mV, end-point line | 1 % FS | 0.028 % FS | 0.018 % FS | 0.084 % FS |
| compensated drift at pH 6.6, 10 to 50 °C | 2.5 us/°C (stretch 1.0) | 0.31 us/°C | 0.30 us/°C | 0.37 us/°C |
| Tpw shift under 100 mVpp ripple | 5 us | 1.70 us | 1.89 us | 1.55 us |
| Tpw change from 3.0 to 3.6 V, stretch | 2 us | 1.56 us | 1.51 us | 1.65 us |
| phase margin, sensor loop | 55° | 88.6° | 102.6° | 74.5° |
| phase margin, multiple-input loop on Vos | 55° | 81.2° | 94.9° | 67.5° |
| phase margin, multiple-input loop on Vdsg | 55° | 88.4° | 101.6° | 75.9° |
| input-referred offset, 3σ of 30 samples | ±15 mV | -8.43 to 6.31 mV | -9.95 to 7.69 mV | -6.85 to 4.43 mV |
| VDDA current over a frame | 100 uA | 34.4 uA | | |
| CDM alone, Tpw error against its bench currents (`cdm.toml`) | ±3 % FS | -0.287 % FS | -0.251 % FS | -0.317 % FS |
| CDM alone, QOUT_HV after the trip (`cdm.toml`, own row) | 0.3 V | 0.5 nV | 0.09 nV | 28 nV |
| model against transistors, five inputs over 30 to 300 mV | 1 % FS | 0.173 % FS | | |
| sequencer counts against the model, mismatches (Icarus) | 0 | 0 | | |
| unknown outputs after reset (Icarus) | 0 | 0 | | |
| routed sequencer, DRC and unrouted nets | 0 | 0 | | |
| routed sequencer, worst setup slack, slow and fast, 5 % derate | 0 ns | 2398.97 ns | | |
| routed sequencer, worst hold slack, slow and fast, 5 % derate | 0 ns | 0.113 ns | | |

Every row is met at every corner it names, the stretch rows included. The n-well rings
of the CTAT stack's isolated wells sit on a low-pass copy of VDDA, because on VDDA they
coupled the ripple into the stack (`doc/failures.rst`). The sequencer's logic bench runs 17 frames with
the model over the input range, overrange, and RESET in the charge and the discharge phase,
and finds every count within one of the model's Tpw / 4 us and every flag right; its reset
test finds no unknown output over 9967 clock edges (bench `sequencer`). The routed
netlist passes the same reset test with the PDK's cell models (`make gate-reset`, run in
`make check`, zero delay).
At the crossings of the ranges (slow and cold, fast and hot at 3.0 V, passives against
transistors, and sf and fs for the level shifters) every block works and meets the
specification (`make crossings`, `doc/crossings.rst`, schematic).

With the clock chain toggling at transistor level on VDDL and VSSA and VSSL joined through
0.3 Ω and 1 nH, the valid frame at tt moves by 0.003 us (547.179 against 547.176 us) against the same
frame without the chain (`make clock-noise`, run outside CI on the tree of commit 7a59036,
extracted CDM, 75 CPU-minutes). The shared ground return swings 20.5 mV peak to peak with
the chain and 3.3 mV without it.

The slope tap is code 3 (-2.68 mV/°C, 0.786 V at 27 °C in `signoff sim signoff/pamtri.toml ctat --corner tt`, schematic), and the
reference-electrode bias at tt is 1.2045 V (`make tap`). The CTAT stack devices xs1 and
xs2 each sit in an isolated p-well (the kit's isolbox, nBuLay under an n-well ring on RING, which is VDDA through 1 MΩ and 5 pF)
with the body on the source. When the generator is drawn each well must be drawn as an
isolbox of about 50 um by 60 um, because with the bodies on VSSA the taps leave the 0.7 to
0.9 V window.

## Charge-discharge module layout

`layout/cdm.py` places the kit's PCells and draws the CDM's wiring (`make layout`,
`build/gds/pamtri_cdm.gds`); it also draws `doc/cdm_layout.png`.

![CDM layout](doc/cdm_layout.png)

| Item | Layout |
|---|---|
| charge mirror, 100:1 | 3 × 35 units in common centroid with the output unit at the centre, dummies all round, a cascode unit beside each unit |
| discharge mirror, 200:1 | 5 × 41 units in the same way |
| D1 and its two copies | one 14-finger device, A B C C B A, a dummy finger at each end |
| comparator input pair | A B B A in an n-well of its own on the tail |
| Cp | four MIM plates of 57.7 um square (a plate may not exceed 5625 um²) |
| steering gates | over the centre column of their array, so the steering nodes stay short |
| ports | all 15 labelled on Metal4 in the top cell |

In the CI run above, `signoff run signoff/cdm.toml` gave SIGNOFF PASS: the kit's KLayout
DRC deck finds no error (LU.a, LU.b and the wide-metal spacing among its rules), LVS
matches 73 devices and 15 ports, the block is 332.6 um × 306.2 um (101,848 um²), and
the planted layout fault is caught by LVS. Antenna rules are not run.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation image for ngspice from `rtl/` |
| `make layout` | draws the CDM from the kit's PCells (`build/gds/pamtri_cdm.gds`, `doc/cdm_layout.png`) |
| `make extracted` | extracts the CDM with Magic and merges its parallel units (`build/extracted/pamtri_cdm.merged.spice`) |
| `make conversion` | one whole-circuit conversion at tt, printing Tpw and its error |
| `make clock-noise` | the valid frame at tt with and without the clock chain at transistor level, and the Tpw shift (about 75 CPU-minutes) |
| `make ripple-sweep` | the ripple bench with ten rippled frames, the phase in steps of about 1 us, at every corner (about 20 minutes a corner, two at a time) |
| `make power-up` | whole-circuit power-up at every tap code at 0, 27, 40 and 70 °C at tt, with the sensor near full scale |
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
| `make datasheet-plots` | the datasheet's transistor curves from the run folders of `make check` |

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
`make ripple-sweep` steps it by about 1 us over ten rippled frames, a whole ripple period.
On the circuit of commit b022c90 (blocks as schematics, CDM extracted) the sweep gave a
largest shift of 0.177, 0.258 and 0.177 us at tt, slow_cold and fast_hot, against 0.379,
0.390 and 0.312 us from the four frames of the ripple bench (`signoff sim
signoff/pamtri.toml ripple --corner C`).

`make power-up` powers the whole circuit up from zero at every tap code at 0, 27, 40 and
70 °C at tt, with the reference electrode about 300 mV above VOS, and runs to 95 us. On
the same circuit all 32 runs completed, and from 75 to 95 us none of VOS and the two follower
sources moved by more than 0.017 to 0.041 mV, depending on the run.

Every pulse bench places analog breakpoints around the logic's events (`bench/harness.spice`):
one 2 ns before each rising clock edge, so that ngspice never rejects a step that ends on
an edge which Icarus has already taken, and one at each end of the bridge ramps that move
MS1 and MS2. The signoff options add `trtol=1`. Without the breakpoints the runs stopped
at logic edges (`doc/failures.rst`, which also lists the earlier measures that were taken
out once the breakpoints were in).

The stdcell clock chain at transistor level is left out of the benches in CI, because it
costs about 75 CPU-minutes for two frames. The benches `clock_noise` and `clock_quiet`
(`make clock-noise`) show its effect on the pulse, as given under Results.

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

Four planted faults are caught in every `signoff run`. `tests/faults/layout_d1_finger_to_isen.patch`
wires a finger pair of D1 to the ISEN copy in `layout/cdm.py`, which LVS finds.
`tests/faults/circuit_miller_side.patch` draws the Miller capacitor of the multiple-input
converter at 22 um a side instead of 44 um, which drops the phase margin on Vos below
55° at tt and fast_hot (row `pm_offset`). `tests/faults/circuit_ctat_tap_order.patch`
wires the CTAT generator's tap pins in reverse order in `spice/pamtri_top.spice`, so code 3
selects code 6 and VOS is 0.871 V against the model's 0.786 V (28.3 % FS of error in the
model row, `signoff sim` on a patched copy at tt). No other bench sees it, because every
pulse bench sets its input from the VOS of its own run. `tests/faults/logic_counter_width.patch`
declares the QOUT accumulator 8 bits wide, so counts above 255 wrap, and the logic bench
finds three mismatches.

The whole CI run on a clean clone of commit 992995e on 8 cores took 872 s of wall time and
64 minutes of CPU time (63.4 minutes user, 0.8 minutes system, measured with the shell's
`time` around `bash .ci/run`; `.ci/run` prints both). The model sweeps, on one core, ran
on the machine at the same time. The CI run of commit 8b7bec7, which changes only the
reset testbench's layout and the deck-include reader of two tools, gave the same
`values.csv` and both verdicts `SIGNOFF PASS`, in 920 s of wall time and 72 minutes of CPU
time (71.1 minutes user, 0.9 minutes system), with nothing else running. The CI run of
commit 67b2e8f, which moves the end-point INL and the drift slope into one place in
`tools/pulse_width.tcl`, again gave the same `values.csv` and `SIGNOFF PASS` twice, in 992 s
of wall time and 75 minutes of CPU time (73.5 minutes user, 1.0 minute system). The model bench took 2.2 CPU-minutes at tt, the flow
bench about 1.4, the routed reset test about 1.2 and the three faults of `pamtri.toml`
119 s, measured in single runs with `signoff sim` and `make` and in the CI log. In the CI run of commit 7a59036 (same circuits, benches
and GDS, 804 s and 62.8 CPU-minutes), by the times of its run folders, the ripple bench
took about 24 minutes, drift 11, startup 10, linearity 8, supply_dc 4, conversion 3.3,
offset (90 samples) 3 and supply 0.8. In that run the conversion bench (power-up and three
frames) took 199 s for its three corners, about 20 s a frame on the extracted CDM. On a 2-core machine the same run should take about
40 minutes of wall time, an estimate from the CPU time that has not been measured.

The model's sweeps are run outside CI: `make grid linearity-full temperature-curve` took
5.6 minutes of wall time on the tree of commit 992995e, the model bench at tt included.
Their results and plots are committed as generated files in `doc/`.

## Not done yet

These items stand in `signoff/pending` with their reasons:

- the MS2 glitch at the CDM while VDDL ramps at power-up, which RESET covers but which is
  not designed out;
- the project's own script measuring LU.b and the wide-metal spacing, for the reason below.

The layout of the blocks other than the CDM is not drawn, the wire loads between the
blocks are estimates, and antenna rules are not run. The model holds its offsets, ratios
and leakage at the bench temperature and varies only Vos with temperature. The kit's DRC
deck, which signoff runs on the CDM, checks LU.b and the wide-metal spacing rules, so the
project has no rule script of its own for them, because that would be a check that
sign-off makes.
