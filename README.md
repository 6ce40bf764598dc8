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
 ISFET ──VSEN──► sensor_vi ──ISEN (sinks Vsen/R)──────────────┐
                                                               ▼
 ICTAT, TAP[2:0] ─► ctat ──VOS──► dual_vi ──IMUL (Vos/R or ──► cdm ──► CMP
            VDSG ───────────────►   ▲       Vdsg/R)            │ Cp, mirrors,
                                    │ SEL = MS2                │ gates, comparator,
 IBIAS ─► bias ─► every block       │                          │ discharge latch
 RESET, SW, CLK ─► sequencer ─► MS1, MS2, PRE ─► level_up ─────┘
                       ▲                                        │ QOUT_HV
                       └──── QOUT ◄── level_down ◄──────────────┘
```

The sensor converter (sensor_vi) and the multiple-input converter (dual_vi) are one
block, `pamtri_converters`, because their resistors are drawn interdigitated in one array.
In the CDM the multiple-input converter's current goes to an offset diode while MS2 is
low and to a discharge diode while it is high. Each diode holds its gate while the other
is fed, so neither mirror steps when Imul changes from Vos/R to Vdsg/R at MS2, and the
discharge does not lose time while long-channel mirrors settle.

## Run it and test it

On a fresh machine with the tools below, two commands run the IP and test it:

| Command | What it does | Measured time |
|---|---|---|
| `make conversion` | builds the sequencer's co-simulation image, draws and extracts the six analog leaves, and runs one whole-circuit conversion at tt, printing Tpw and its error | 123 s wall, 122.6 s user and 4.0 s system, on a fresh clone of commit 3f1a3e2, alone on the machine |
| `make check` | the tools' tests, the routed reset test, then `signoff run` on every configuration in `signoff/` (`bias`, `cdm`, `converters`, `ctat`, `level_down`, `level_up`, `pamtri`); the last line of each run is its verdict | 1371 s wall, 104.7 CPU-minutes (103.6 user, 1.1 system) on 8 cores, as `.ci/run` on a clean clone of commit 3f1a3e2; 1560 s and 118.9 CPU-minutes, then 1619 s and 123.0 CPU-minutes, in two later runs of the same circuits (commits 64cb3a4 and 627fb30) |

`.ci/run` installs what CI needs and then runs `make check`. On a 2-core machine the same
run should take about 55 to 70 minutes of wall time, an estimate from the CPU time that has
not been measured.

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
3f1a3e2 (`.ci/run`), read from `build/signoff/*/spec/values.csv`. It ended with
`SIGNOFF PASS` for `pamtri`, `cdm`, `converters`, `bias`, `level_up` and `level_down`, and
with `SIGNOFF OPEN` for `ctat`, whose LVS is pending for a fault of the sign-off tool (Not
done yet). All six analog leaves (the CDM with its comparator, the two V-I converters, the
CTAT generator, the bias block and both level shifters) are simulated from their drawn
layouts in every bench: each is Magic's netlist of its layout with parallel units merged
into one kit device with m=, shorted dummies and resistor bodies dropped, and every other
wiring capacitor kept (`make extracted`). The nets between the blocks carry estimated wire
loads (`spice/pamtri_top.spice`), because no top-level layout is drawn. signoff marks a row
"schematic" whenever a deck also holds kit cells with no layout (the sequencer's stdcell
drivers); the analog leaves in those decks are the extracted ones. Only the model row
compares the model with the transistors. Each pulse bench sets its sensor input 165 mV
above the VOS of the same run (mid-scale), so every corner runs at 165.0 mV of input.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| conversion error at mid-scale, read at CMP and QOUT | ±2 % FS (tt), ±3 % FS | -0.147 % FS | -0.139 % FS | -0.219 % FS | extracted |
| start-up, first valid frame after each event | ±3 % FS | -0.148 % FS | -0.139 % FS | -0.219 % FS | extracted |
| INL over 30 to 300 mV, end-point line | 1 % FS | 0.018 % FS | 0.008 % FS | 0.055 % FS | extracted |
| compensated drift at pH 6.6, 10 to 50 °C | 2.5 us/°C (stretch 1.0) | 0.313 us/°C | 0.299 us/°C | 0.368 us/°C | extracted |
| Tpw shift under 100 mVpp ripple | 5 us | 0.710 us | 0.921 us | 0.432 us | extracted |
| Tpw change from 3.0 to 3.6 V, stretch | 2 us | 1.366 us | 1.316 us | 1.445 us | extracted |
| phase margin, sensor loop | 55° | 84.87° | 98.50° | 71.65° | extracted |
| phase margin, multiple-input loop on Vos | 55° | 76.20° | 87.85° | 65.41° | extracted |
| phase margin, multiple-input loop on Vdsg | 55° | 83.00° | 95.26° | 71.19° | extracted |
| input-referred offset, mean and 3σ of 30 samples | ±15 mV | -5.82 to 5.61 mV | -6.64 to 6.61 mV | -5.12 to 4.18 mV | extracted, merged |
| VDDA current over a frame | 100 uA | 32.05 uA | | | extracted |
| MS1, MS2 and PRE at the CDM while VDDL ramps, VDDA up first and both down together (own row `startup_hold`) | 0.3 V | 0.056 V | 0.234 V | 0.065 V | extracted |
| up-shifter outputs while VDDL is absent, VDDA up first (own row `shifter_hold`) | 0.3 V | 4.93 mV | 4.47 mV | 4.96 mV | extracted |
| model against transistors, five inputs over 30 to 300 mV | 1 % FS | 0.248 % FS | | | model and extracted blocks |
| sequencer counts against the model, mismatches (Icarus) | 0 | 0 | | | RTL |
| unknown outputs after reset (Icarus) | 0 | 0 | | | RTL |
| routed sequencer, DRC and unrouted nets | 0 | 0 | | | OpenROAD flow |
| routed sequencer, worst setup slack, slow and fast, 5 % derate | 0 ns | 2399 ns | | | OpenROAD flow |
| routed sequencer, worst hold slack, slow and fast, 5 % derate | 0 ns | 0.113 ns | | | OpenROAD flow |
| CDM alone, Tpw error against its bench currents (`cdm.toml`) | ±3 % FS | -0.272 % FS | -0.259 % FS | -0.203 % FS | extracted |
| CDM alone under mismatch, mean and 3σ of 30 samples (`cdm.toml`) | ±3 % FS | -2.41 to +1.76 % FS | | | extracted, merged |
| CDM alone, time lost while the discharge settles (`cdm.toml`, own row `cdm_settling`) | ±2 us | -0.20 us | -0.06 us | -0.49 us | extracted |
| CDM alone, QOUT_HV after the trip (`cdm.toml`, own row) | 0.3 V | 0.47 nV | 0.054 nV | 28 nV | extracted |
| converters alone, phase margin of the sensor loop (`converters.toml`) | 55° | 84.87° | 98.50° | 71.65° | extracted |
| converters alone, phase margin on Vos (`converters.toml`) | 55° | 75.63° | 86.93° | 65.11° | extracted |
| converters alone, phase margin on Vdsg (`converters.toml`) | 55° | 83.00° | 95.26° | 71.19° | extracted |
| CTAT alone, Vos at the held tap, 27 °C (`ctat.toml`) | 0.7 to 0.9 V | 0.7857 V | | | extracted |
| bias block alone, largest copy error of IBIAS (`bias.toml`) | 3 % | 0.0002 % | 0.0004 % | 0.0008 % | extracted |
| up-shifter alone, slower delay into 50 fF (`level_up.toml`) | 40 ns | 20.18 ns | 23.96 ns | 18.74 ns | extracted |
| down-shifter alone, slower delay into a stdcell input (`level_down.toml`) | 20 ns | 1.06 ns | 2.03 ns | 0.72 ns | extracted |

Every row is met at every corner it names, the stretch rows included. The converters'
rows in `converters.toml` run their loops with the CTAT and the bias block as schematics,
and those of `pamtri.toml` with the extracted CTAT and bias block, so the margin on Vos
differs by up to 0.9°. Both mismatch rows run 30 fixed-seed samples on merged extracted
netlists. A merged array draws its mismatch once (the kit scales the threshold and
mobility spread by 1/sqrt(m W L) but not its 3 nm width and length spread), so both read
somewhat pessimistic. In the offset row each converter's input pair, load mirror and
follower draw once a device, and each of the eight resistor segments draws on its own;
the CDM's arrays draw once each. The fixed seeds fall on other devices in another netlist,
so runs on different netlists are different samples. The bias block's row holds each
output at a copy of its load without mismatch, so it shows the cascoded sinks' systematic
error only; 30 mismatch samples of the same bench gave 0.34 to 1.83 % (`signoff sim
signoff/bias.toml bias --corner tt --samples 30`, commit 7b0e94a).

The conversion error is now -0.15 to -0.22 % FS at every corner, against -0.69 to
-1.12 % FS in the release before, whose discharge lost 6.6 to 7.2 us while its
long-channel mirrors settled after MS2 rose. The CDM's held diodes (described at the top
of this file) leave -0.06 to -0.49 us of settling. The model, which now carries that term,
differs from the transistors by 0.248 % FS at worst (model row), against 0.589 % FS
before. The aim for the model row was 0.2 % FS. The model is about 1.7 us shorter than the
transistors at every input and 2.5 us shorter at 30 mV, and that difference is not traced. The whole conversion
under mismatch, 16 fixed-seed samples at tt (`make conversion-mismatch`, commit 9997db2,
`doc/conversion_mismatch.txt`), reads -1.81 to +1.14 % FS, mean +0.01 and σ 0.87 % FS,
so mean and 3σ stay within ±2.61 % FS, against -3.6 % FS before.

Each n-well ring of the CTAT stack's isolated wells sits on the drain of its own stack
device, where the supply ripple does not reach (`doc/failures.rst`). On the extracted
generator the ring-to-well junctions stay reverse-biased by at least 0.32 V and the lower
well 0.32 V above the substrate at every corner (`signoff sim signoff/ctat.toml ctat
--corner tt,slow_cold,fast_hot` on commit 5b5b48c). The ripple row meets the
specification's 5 us at every corner. With the held diodes it grew from 0.519, 0.606 and
0.405 us to the figures above, further from the 0.5 us aim of the CTAT wells' repair
(under Not done yet). A held gate follows VDDA through its capacitance only in part, so
the copy that it holds moves with the ripple while its diode is not fed.

The startup_hold row at slow_cold is 0.234 V, against 0.038 V with the schematic
shifters. PRE_HV reaches 0.42 V as VDDA passes 0.9 V, before the window of the row opens
at 1 V, and has fallen to 1 mV by 9.5 us: the drawn shifters' nodes carry more capacitance
than the schematic estimated, and the weak sense stage takes longer to pull X low.

The sequencer's logic bench runs 17 frames with the model over the input range,
overrange, and RESET in the charge and the discharge phase, and finds every count within
one of the model's Tpw / 4 us and every flag right; its reset test finds no unknown output
over 9967 clock edges (bench `sequencer`). The routed netlist passes the same reset test
with the PDK's cell models (`make gate-reset`, run in `make check`, zero delay). At the
crossings of the ranges (slow and cold, fast and hot at 3.0 V, passives against
transistors, and sf and fs for the level shifters) every block works and meets the
specification (`make crossings` on commit 59d5767, `doc/crossings.rst`, schematic).

With the clock chain toggling at transistor level on VDDL and VSSA and VSSL joined through
0.3 Ω and 1 nH, the valid frame at tt moves by -0.001 us (548.656 against 548.657 us)
against the same frame without the chain (`make clock-noise`, run outside CI on commit
9997db2 with every analog leaf extracted; 114 minutes of wall time and 110.7 CPU-minutes
with other runs on the machine). The shared ground return swings 20.4 mV peak to peak with
the chain and 2.4 mV without it.

The noise of the pulse, an estimate from `.noise` because ngspice has no periodic noise
analysis, is 0.29, 0.38 and 0.22 us rms at tt, slow_cold and fast_hot, 0.0016, 0.0021 and
0.0012 pH, most of it the comparator's (bench `noise`, datasheet section Noise).

The slope tap is code 3 (-2.68 mV/°C, 0.786 V at 27 °C on the extracted generator), and
the reference-electrode bias at tt is 1.2045 V (`make tap`). The CTAT stack devices xs1
and xs2 each sit in an isolated p-well (the kit's isolbox, nBuLay under an n-well ring on
the device's drain) with the body on the source, drawn 56.5 um by 49 um each.

## Views of each block

Each analog block has a schematic in `spice/`, and the drawn ones a layout script in
`layout/` and an extracted netlist in `build/extracted/` (`make layout extracted`). The
model (`model/pamtri_model.sv`) takes its parameters from block runs of the extracted
blocks at tt. Figures name their run: CI is the CI run of commit 3f1a3e2.

| Block | Schematic | Layout | Extracted | Model |
|---|---|---|---|---|
| converters | `spice/pamtri_converters.spice`; phase margins 88.85°, 80.67° and 88.65° at tt (`signoff sim signoff/pamtri.toml loop --corner tt --schematic`, commit 5b5b48c) | `layout/converters.py`, 284.8 um × 124.9 um (35,575 um²), DRC clean, LVS 46 devices and 15 ports (CI) | phase margins 84.87°, 76.20° and 83.00° at tt (CI) | R of 150.019, 150.023 and 150.083 kΩ, offsets under 0.2 mV (model bench, CI) |
| CTAT generator | `spice/pamtri_ctat.spice`; Vos 0.78571 V, -2.680 mV/°C at tap 3 (`signoff sim signoff/pamtri.toml ctat --corner tt --schematic`, commit 5b5b48c) | `layout/ctat.py`, 229.7 um × 89.3 um (20,509 um²), DRC clean, LVS pending (tool fault) (CI) | two isolboxes with their rings on STACK and MID2; Vos 0.7857 V at tap 3 (CI) | Vos of 0.78571 V at 27 °C, -2.664 mV/°C (model bench, CI) |
| CDM | `spice/pamtri_cdm.spice` and `spice/pamtri_comparator.spice`; Tpw error -0.024 % FS and lost time +0.68 us at tt on its bench currents (`signoff sim signoff/cdm.toml cdm --corner tt --schematic`, commit c19a1bc) | `layout/cdm.py`, 607.8 um × 339.5 um (206,320 um²), DRC clean, LVS 91 devices and 15 ports (CI) | Tpw error -0.272 % FS and lost time -0.20 us at tt on its bench currents (CI) | copy 1.00052, ratios 100.126 and 199.455, Cp 20.22 pF, settling -0.45 us (model bench, CI) |
| bias | `spice/pamtri_bias.spice` | `layout/bias.py`, 127.4 um × 24.1 um (3,071 um²), DRC clean, LVS 8 devices and 6 ports (CI) | copy error 0.0002 % at tt (CI) | not modelled |
| up-shifter | `spice/pamtri_level_up.spice`; rises in 0.71 ns and falls in 15.2 ns at tt (bench `level`, commit 9d4c197) | `layout/level_up.py`, 76.8 um × 39.8 um (3,061 um²), DRC clean, LVS 18 devices and 7 ports (CI) | slower delay 20.18 ns at tt (CI) | not modelled |
| down-shifter | `spice/pamtri_level_down.spice` | `layout/level_down.py`, 20.8 um × 19.2 um (400 um²), DRC clean, LVS 4 devices and 4 ports (CI) | slower delay 1.06 ns at tt (CI) | not modelled |
| sequencer | `rtl/pamtri_sequencer.sv` | routed by the OpenROAD flow, 143.9 um × 143.9 um (CI) | routed netlist in the reset test (CI) | the RTL itself in Icarus |

## Layout

Each drawn block has its own KLayout script on the kit's PCells, with the drawing helpers
in `layout/drawing.py`. `make layout` writes `build/gds/pamtri_BLOCK.gds` and the picture
`doc/BLOCK_layout.png` of each. The figures below are from the CI run of commit 3f1a3e2.
Antenna rules are not run.

### Charge-discharge module

![CDM layout](doc/cdm_layout.png)

| Item | Layout |
|---|---|
| charge mirror, 100:1 | units of 1.5 um / 90 um in 3 columns of 35 in common centroid, the output unit at the centre, dummies all round, a cascode beside each unit, and four rows of well ties across the array |
| offset diode and the copy into ISEN | two rows of 12 fingers of 8.5 um / 28 um; the drain columns of the first row are offsetdrain ISEN offsetdrain ISEN offsetdrain and the second row is its complement, with a dummy finger at each end of each row |
| discharge diode and its copy of Imul/10 into the discharge mirror | three rows of 4.25 um / 28 um fingers, 8, 4 and 8 fingers of the diode, with the copy's two fingers at the centre of the middle row and a dummy finger at each end of each row |
| IMUL steering and hold switches, hold logic | in the comparator and logic rows; the copy's own hold switch at the end of the middle row of the discharge diode, with the copy's gate track above a VDDA track, away from the diode's swinging drain |
| discharge mirror, 20:1 | one column of 10 + 1 + 10 units of 1 um / 100 um, the output unit at the centre, a cascode beside each unit and a dummy at each end |
| comparator input pair | A B B A in an n-well of its own on the tail |
| Cp | four MIM plates of 57.7 um square (a plate may not exceed 5625 um²) |
| steering gates | over the centre column of their array, so the steering nodes stay short |
| ports | all 15 labelled on Metal4 in the top cell |

In the CI run, `signoff run signoff/cdm.toml` gave SIGNOFF PASS: the kit's KLayout
DRC deck finds no error (LU.a, LU.b and the wide-metal spacing among its rules), LVS
matches 91 devices and 15 ports, the block is 607.8 um × 339.5 um (206,320 um², against
177,025 um² before the held diodes), and the planted layout fault is caught by LVS.
Antenna rules are not run.

The DC bench `ratio` gives the sigma of each ratio on the drawn block as its part of the
Tpw error at mid-scale. Run as `signoff sim signoff/cdm.toml ratio --corner tt --samples
30` on commit 3f1a3e2 with the bench's discharge read at VR (extracted, merged; 11 s of
wall time), it gave 0.218 % FS for the copy into ISEN, 0.194 % FS for the charge mirror,
0.117 % FS for the copy of Imul/10, 0.423 % FS for the discharge mirror, and 0.508 % FS
together, against 0.551 % FS before the held diodes. The `cdm` bench also prints the
lowest ISEN voltage and the charge units' source-gate voltage of every run, which show the
mirrors' headroom.

### V-I converters

![Converters layout](doc/converters_layout.png)

| Item | Layout |
|---|---|
| resistor strings | the four 3.5 um / 94.2 um segments of each string interdigitated in one array as S M M S S M M S, with a dummy segment at each end and a ring of substrate ties round the array |
| input pairs | each of the three pairs (sensor, offset, discharge) as A B B A, two 8 um / 10 um fingers a side, with a dummy at each end |
| load mirrors | two 2 um / 40 um units a side, A B over B A, with a row of dummies above and below |
| Miller capacitors | each 44 um square MIM over its 1 um / 70 um nulling resistor, at the height of its own converter |
| bias mirrors, steering gates, second stages, followers | rows above and below each pair |
| ports | all 15 labelled on Metal4, with SEN_GATE and MUL_TAIL |

`signoff run signoff/converters.toml` gave SIGNOFF PASS: no DRC error, LVS matches 46
devices and 15 ports, the block is 284.8 um × 124.9 um (35,575 um²), and the planted
fault, a sensor segment wired into the multiple-input string, is caught by LVS. The
extracted cell carries 1047 fF of wiring once the resistor bodies are dropped (Magic finds
1442 fF with them). The first-stage and gate nets carry 65 to 90 fF, against the 10 fF that
the schematic estimated, and each loop's phase margin is 3.3 to 6.5° lower than on the
schematic at the three corners (`signoff sim signoff/converters.toml loop` with and
without `--schematic`, commit 5b5b48c).

### Bias block

![Bias layout](doc/bias_layout.png)

| Item | Layout |
|---|---|
| sinks, 2 um / 16 um | one row of dummy, BCDM, BSEN, reference, BDUAL, dummy, so that the converters' sinks sit either side of the reference |
| cascodes, 2 um / 8 um | one row above, each centred over its sink, with dummies at the ends |
| ties | a substrate tie strip along each row |
| ports | all 6 labelled on Metal4 |

### Level shifters

![Up-shifter layout](doc/level_up_layout.png)

![Down-shifter layout](doc/level_down_layout.png)

| Item | Layout |
|---|---|
| up-shifter's cross-coupled loads, 0.5 um / 10 um | side by side, the second mirrored so that the ends on XB meet in the middle; X and XB rise straight down where their tracks overlap, and each complement track lies below every true net, because a net and its complement swing apart |
| up-shifter's pull-downs, VDDL sense, hold and buffers | rows below the loads; the lv input inverter in wells of its own clear of the thick oxide |
| ties | the up-shifter's substrate ties on VSSA, the down-shifter's on VSSL, its only ground |
| ports | all labelled on Metal4 |

The up-shifter's lv input NMOS has its body on VSSA in the schematic, because without an
isolated well its body is the substrate, which the readout ties to VSSA.

### CTAT generator

![CTAT layout](doc/ctat_layout.png)

| Item | Layout |
|---|---|
| stack | xs2 and xs1 of 30 fingers of 50 um / 1 um, each in the kit's isolbox (56.5 um × 49 um), with a p+ body tie on its source and the ring's contacts on its drain; xs0 of the same size in the substrate |
| tap string | rhigh bars of 0.5 um width and at most 48 um length, the long resistors split into bars shortened by their extra contact heads, with a dummy bar at each end |
| bias mirror, select inverters, tap selection tree | one p row and one n row beside the string |
| ports | all 7 labelled on Metal4, with STACK, T0 to T7 (Metal4) and MID2, MID1 (Metal3) |

`signoff run signoff/ctat.toml` gave SIGNOFF OPEN. There is no DRC error, the block is
229.7 um × 89.3 um (20,509 um²), and Vos at the held tap is 0.7857 V at tt and 27 °C. LVS
is pending. The sign-off tool sends a schematic with an isolbox to the kit's KLayout LVS
deck and refuses it before extracting ("xiso2 uses isolbox, which is neither a defined
subcircuit nor a device of the kit"), and the kit's deck, run by hand outside CI, leaves
each isolbox ring an unnamed net. Magic has no isolbox, so the netlist that is simulated
is the project's own (`layout/extract.py`): Magic's devices and wiring of the flattened
layout, with an isolbox on each drawn well on the nets that Magic finds at its p-well and
its ring. The tool's pex check matches that netlist to the schematic and finds 1441 fF of
wiring in it. Every tap's Vos and slope on the extraction are within 0.02 mV and
0.0003 mV/°C of the schematic's at tt.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation image for ngspice from `rtl/` |
| `make layout` | draws the six analog leaves (CDM, converters, CTAT generator, bias block, up-shifter, down-shifter) from the kit's PCells (`build/gds/pamtri_*.gds`, `doc/*_layout.png`) |
| `make extracted` | extracts the drawn blocks with Magic, adds the CTAT's isolboxes (`layout/extract.py`) and merges parallel units (`build/extracted/pamtri_*.merged.spice`) |
| `make conversion` | one whole-circuit conversion at tt, printing Tpw and its error |
| `make clock-noise` | the valid frame at tt with and without the clock chain at transistor level, and the Tpw shift (about 83 CPU-minutes) |
| `make ripple-sweep` | the ripple bench with ten rippled frames, the phase in steps of about 1 us, at every corner, two at a time (`doc/ripple_sweep.txt`) |
| `make power-up` | whole-circuit power-up at every tap code at 0, 27, 40 and 70 °C at tt, with the sensor near full scale (`doc/power_up.txt`) |
| `make crossings` | each block's short testbench at the crossings of the ranges (`doc/crossings.rst`) |
| `make check` | the tools' tests and the routed reset test, then `signoff run` on every configuration in `signoff/` |
| `make tap` | chooses the slope tap and the reference-electrode bias at tt (`bench/tap.spice`) |
| `make flow` | the sequencer through the stock OpenROAD flow (`flow/run.tcl`) into `build/flow` |
| `make gate-reset` | the reset test on the routed netlist with the PDK's cell models |
| `make sequencer-layout` | draws `doc/sequencer_layout.png` from the routed GDS |
| `make model-parameters` | the model bench at tt, whose run folder holds the fitted parameters |
| `make grid` | the model over pH 4 to 9 and 0 to 70 °C (`doc/grid.csv`, `doc/grid.png`) |
| `make linearity-full` | the model from 30 to 300 mV in 1 mV steps (`doc/linearity_full.*`) |
| `make temperature-curve` | the model at pH 6.6 from 0 to 70 °C with the tap held and with VOS held (`doc/temperature_curve.*`) |
| `make conversion-mismatch` | the whole conversion at tt under 16 fixed-seed mismatch samples on the merged netlists (`doc/conversion_mismatch.txt`, about 30 CPU-minutes) |
| `make model-mismatch` | the model's offsets, resistors, ratios and Vos drawn 1000 times (seed 1) from the spread of 30 block-run samples at tt, converting 30, 165 and 300 mV with each draw (`doc/mismatch_model.csv`) |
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
and writes `doc/ripple_sweep.txt`. On commit 9997db2 (every analog block extracted) the
sweep gave a largest shift of 0.620, 0.713 and 0.439 us at tt, slow_cold and fast_hot
(58.5 minutes of wall time and 89.0 CPU-minutes, two corners at a time, beside other
runs), against 0.710, 0.921 and 0.433 us from the four frames of the ripple bench in CI. The sweep's
1 us steps do not land on every phase of the ripple bench, and the largest shift moves
sharply with the phase (with the rings on a low-pass copy of VDDA the bench found 0.959 us at slow_cold
where the sweep found 0.605 us), so neither figure bounds the other.

`make power-up` powers the whole circuit up from zero at every tap code at 0, 27, 40 and
70 °C at tt, with the reference electrode about 300 mV above VOS, and runs to 95 us, one
ngspice run after another. On commit 9997db2 (every analog block extracted, the CDM with
its held diodes) all 32 runs completed, and from 75 to 95 us none of VOS and the two
follower sources moved by 0.0005 mV or more (the table, `doc/power_up.txt`, prints
0.000 mV for every run); the run took 10.7 minutes of wall time and 10.5 CPU-minutes
beside other runs. The same sweep had also completed on
the schematic converters and CTAT (commit c702ad5) and with the rings on the low-pass
copy of VDDA (commit 7ca56e7), with 0.017 to 0.041 mV of movement there. The stopped power-up of the release review (tap code 0, 40 °C) was not
reproduced on any ring tie (`doc/failures.rst`).

Every pulse bench places analog breakpoints around the logic's events (`bench/harness.spice`):
one 2 ns before each rising clock edge, so that ngspice never rejects a step that ends on
an edge which Icarus has already taken, and one at each end of the bridge ramps that move
MS1 and MS2. RESET is asserted with a 10 ns edge at 9 us, between two clock edges, with
VDDL at 40 % of its level (`bench/sources.spice`). The signoff options add `trtol=1`. Without the breakpoints the runs stopped
at logic edges (`doc/failures.rst`, which also lists the earlier measures that were taken
out once the breakpoints were in).

The stdcell clock chain at transistor level is left out of the benches in CI, because it
costs about 83 CPU-minutes for two frames. The benches `clock_noise` and `clock_quiet`
(`make clock-noise`) show its effect on the pulse, as given under Results.

The loop bench runs each converter's loop at its corner's own VOS from the CTAT
generator, the sensor loop 30 and 300 mV above it and the multiple-input loop on the
lowest and highest taps, and the phase-margin rows take the smallest margin of these.
Each follower drives the CDM itself, with the CDM's DIS and DISB both high, as in the
overlap of the shifters' edges, so that both of its IMUL diodes conduct and no gate is
held in the DC solution, which it could not settle at slow_cold. At tt the margins agree
with the held state to 0.015°. The loop is broken at the follower's source into the
feedback gate, closed at DC through 1 kH and driven through 1 uF.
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

Seven planted faults are caught in every `signoff run`, four in `pamtri.toml` and one each
in `cdm.toml`, `converters.toml` and `level_up.toml`.
`tests/faults/layout_d1_finger_to_isen.patch` wires a finger pair of the offset diode to
the ISEN copy in `layout/cdm.py`, which LVS finds.
`tests/faults/layout_sensor_segment_to_dual.patch` joins a segment of the sensor string in
`layout/converters.py` to the multiple-input string, which LVS finds as a fifth resistor
on the wrong net. `tests/faults/layout_level_up_pair_gate.patch` ties the gate of one
load of the up-shifter's cross-coupled pair to its own drain, which LVS finds.
`tests/faults/circuit_miller_side.patch` draws the Miller capacitor of the multiple-input
converter at 22 um a side instead of 44 um, in the schematic and the layout together, and
the fault's build draws and extracts the layout again. The phase margin on Vos of the
extracted converters then drops below 55° at fast_hot (row `pm_offset`).
`tests/faults/circuit_ctat_tap_order.patch` wires the CTAT generator's tap pins in reverse
order in `spice/pamtri_top.spice`, so code 3 selects code 6 and VOS is about 0.871 V
against the model's 0.786 V, about 28 % FS of error in the model row by the datasheet's
tap table. No other bench sees it, because every pulse bench sets its input from the VOS of
its own run. `tests/faults/logic_counter_width.patch` declares the QOUT accumulator 8 bits
wide, so counts above 255 wrap, and the logic bench finds three mismatches.
`tests/faults/circuit_shifter_hold.patch` puts the up-shifter's hold NMOS on XB instead of
X, in the schematic and the layout together, and its build draws and extracts the layout
again. Both shifters of the hold bench then drive OUT to about VDDA while VDDL is absent
(3.0 to 3.6 V at the three corners), and row `shifter_hold` fails.

The CI run of a clean clone of commit 3f1a3e2 on 8 cores, with `../shared` copied beside
it and nothing else running, took 1371 s of wall time and 104.7 minutes of CPU time
(103.6 minutes user, 1.1 minutes system), as `.ci/run` prints them and as `/usr/bin/time`
around `bash .ci/run` measured them (1373 s). The rows of `pamtri.toml` took 1024 s of its
wall time, most of it the three ripple runs (10 to 13 minutes each), and its four faults
192 s. The six drawn blocks' configurations took about two minutes together. A second CI
run on commit 64cb3a4, whose circuits and benches in CI are those of 3f1a3e2, also alone
on the machine, ended with the same verdicts in 1560 s of wall time and 118.9 CPU-minutes
(117.5 user, 1.4 system); its rows took 1145 s and its faults 235 s. The same work thus
took 14 % more CPU time from one run to the next, for a cause that was not traced, and
the second run is over the 110 CPU-minutes that a CI run is meant to stay under. A third
run on commit 627fb30 (layout scripts refactored with every GDS unchanged, comments) took
1619 s and 123.0 CPU-minutes (121.5 user, 1.4 system), with the same verdicts. A
first CI run on commit 27dee12 failed: the loop bench found no operating point at
slow_cold, and the shifter fault ran on a schematic that no longer matched its drawn
layout (`doc/failures.rst`). On a 2-core machine the run should take about 55 to 70
minutes of wall time, an estimate from the CPU time that has not been measured.

A CI run of a clean clone of commit 11e0803, whose circuits and benches in CI are those of
627fb30 (it changes documents and one comment of the up-shifter's schematic, which no
pulse bench reads because each simulates the extracted shifter), ran on a slower 8-core
machine alone and failed: the ripple runs at tt and slow_cold passed the sign-off tool's
30-minute time-out, and every other row, fault and configuration gave the verdicts above.
It took 3443 s of wall time and 288.0 CPU-minutes (285.4 user, 2.6 system). On the same
machine, idle, `signoff sim signoff/pamtri.toml ripple --corner tt` alone took 23.5
minutes and gave 0.710 us, as in the CI runs above. A second CI run there, on a clean
clone of commit ff6713c (which adds only the paragraph above to 11e0803), passed with the
same verdicts: every ripple run finished inside the time-out (0.710, 0.921 and 0.432 us),
in 3007 s of wall time and 230.1 CPU-minutes (228.0 user, 2.1 system). Both runs on that
machine are over the 30 minutes and 110 CPU-minutes that a CI run is meant to stay under.
On a 2-core machine of that speed the whole run would take about 115 to 144 minutes of
wall time (CPU time over two cores, an estimate), at or over the 120 minutes that CI has.

The project's CI run of commit c164a3a failed on the fault `circuit_shifter_hold`, whose
build stopped in `layout/level_up.py`: two faults draw the layout at the same time, and the
kit's PCell library loads through fixed file names in the temporary folder
(`doc/failures.rst`). Commit 7384395 gives each layout script a temporary folder of its
own, with every GDS unchanged, and sets the ripple bench's time-out to 60 minutes. A CI
run of a clean clone of 7384395 on the slower machine, alone there, passed with the
verdicts above (ripple 0.432 to 0.921 us, pulse benches on the extracted leaves; the
ripple runs took 22.5, 25.3 and 28.4 minutes at fast_hot, tt and slow_cold) in 3122 s of
wall time and 255.3 CPU-minutes (253.0 user, 2.3 system; `/usr/bin/time` gave 3127 s);
the rows of `pamtri.toml` took 2405 s and its four faults 385 s. A CI run of a clean
clone of d66c8f3 (the same folder made as a `TemporaryDirectory`, every GDS unchanged)
passed with the same verdicts and ripple figures in 3197 s of wall time and 247.6
CPU-minutes (245.3 user, 2.3 system); its ripple run at slow_cold took 32.3 minutes, over
the 30 minutes that the bench had before 7384395. Both runs are over the 30 minutes and
110 CPU-minutes that a CI run is meant to stay under.

The model's sweeps are run outside CI: `make model-mismatch grid linearity-full
temperature-curve`, in one make call on commit 9997db2, took 18.8 minutes of wall time and
41.6 CPU-minutes at three jobs, the model bench at tt included, with other long runs on the
machine. `make power-up` on the same commit completed all 32 runs, each settled (10.7
minutes of wall time beside the other runs), and `make ripple-sweep` took 58.5 minutes of
wall time and 89.0 CPU-minutes. Their results and plots (`doc/grid.*`,
`doc/linearity_full.*`, `doc/temperature_curve.*`, `doc/mismatch_model.csv`,
`doc/conversion_mismatch.txt`), `doc/power_up.txt` and `doc/ripple_sweep.txt` are
committed as generated files in `doc/`, each naming its generator.

## Not done yet

These items stand in `signoff/pending` with their reasons:

- the project's own script measuring LU.b and the wide-metal spacing, for the reason below;
- the CTAT generator's LVS (`ctat:lvs:pamtri_ctat`), which the sign-off tool cannot run on
  a schematic that holds an isolbox. In its place the tool's pex check matches the
  project's own extraction, with an isolbox on each drawn well, to the schematic, and
  `layout/extract.py` states the nets of each well's ring (STACK and MID2), which
  `tests/test_extract.py` checks against the schematic;
- the substrate that joins VSSA and VSSL: `pamtri_top` keeps them as separate nets, while
  the analog blocks and the up-shifters tie the substrate to VSSA and the down-shifter and
  the sequencer's cells to VSSL. Each drawn leaf is signed off alone with one ground, so
  no check meets this before the macro is drawn.

The ripple under 100 mVpp on VDDA meets the specification's 5 us at every corner, but it
misses the 0.5 us aim that the repair of the CTAT wells set itself: 0.710, 0.921 and
0.433 us at tt, slow_cold and fast_hot in the CI run (four rippled frames), and 0.620,
0.713 and 0.439 us in `make ripple-sweep` (ten frames, commit 9997db2). Before the held
diodes the same figures were 0.519, 0.606 and 0.405 us and 0.500, 0.477 and 0.316 us. The
part that the wells leave has not been traced, and the part that the held gates add has
not been reduced.

The model row misses its aim of 0.2 % FS (0.248 % FS, limit 1 % FS), and the model holds
its offsets, ratios and leakage at the bench temperature and varies only Vos with
temperature. The wire loads between the blocks are estimates, and antenna rules are not
run. The kit's DRC deck, which signoff runs on every drawn block, checks LU.b and the
wide-metal spacing rules, so the project has no rule script of its own for them, because
that would be a check that sign-off makes. Of the crossings in `doc/crossings.rst`, only
the CDM and loop tables come from a run on the present circuits (schematic).
