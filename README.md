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
that tool, ngspice 45 with d_cosim and Icarus Verilog 13 with libvvp, and the IHP SG13G2
PDK under `$PDK_ROOT`. Any other verdict, `SIGNOFF OPEN` included, leaves items open,
and `signoff/pending` lists them.

## Results

All figures are from the schematic (transistor level, with junction areas and estimated
wire loads); no block is drawn yet. The conversion row comes from
`signoff sim signoff/pamtri.toml conversion --corner CORNER` at each corner, the others
from `signoff run signoff/pamtri.toml` in a CI run on a clean clone; the benches behind
them are those of this revision.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion error at mid-scale, read at CMP and QOUT | ±2 % FS (tt), ±3 % FS | -0.21 % FS | -0.11 % FS | no figure (1) |
| start-up, first valid frame after each event | ±3 % FS | -0.21 % FS | -0.11 % FS | no figure (1) |
| INL over 30 to 300 mV, end-point line | 1 % FS | 0.041 % FS | 0.032 % FS | no figure (1) |
| compensated drift at pH 6.6, 10 to 50 °C | 2.5 us/°C (stretch 1.0) | 0.31 us/°C | 0.30 us/°C | no figure (1) |
| Tpw shift under 100 mVpp ripple | 5 us | no figure (2) | no figure (2) | no figure (2) |
| Tpw change from 3.0 to 3.6 V (stretch) | 2 us | no figure (1) | 0.96 us | no figure (1) |
| phase margin, sensor loop | 55° | 88.6° | 102.6° | 74.5° |
| phase margin, multiple-input loop on Vos | 55° | 81.2° | 94.9° | 67.5° |
| phase margin, multiple-input loop on Vdsg | 55° | 88.4° | 101.6° | 75.9° |
| input-referred offset, 3σ of 30 samples | ±15 mV | -8.95 to 8.50 mV (3) | -10.60 to 10.46 mV | -7.23 to 5.92 mV |
| VDDA current over a frame | 100 uA | 34.3 uA | | |

(1) ngspice stops with a timestep too small at an MS2 fall with VDDA at 3.6 V, so the run
gives no figure; the cause is not found yet. (2) Under the ripple, ngspice stops at an MS2
fall (tt, fast_hot) or Icarus reports a time reversal after a rejected timestep
(slow_cold). (3) At tt, sample 6 stops with a timestep too small in the short transient
that sets the discharge latch, so signoff voids that run; the figure is from the 30
printed values. These rows stand in `signoff/pending`.

The sequencer's reset test in Icarus finds no unknown output after reset and no timing
error over seven frames (bench `sequencer`). The level shifter was also run outside CI with
plain ngspice at sf, 0 °C, VDDA 3.6 V and VDDL 1.08 V (`bench/shifter_sf.spice`): at the
switching point the pull-down sinks 127 uA against 8.1 uA in the cross-coupled PMOS, a
ratio of 15.7, and both shifters flip.

The slope tap is code 3 (-2.68 mV/°C, 0.786 V at 27 °C in the ctat bench at tt), and the
reference-electrode bias is 1.2045 V (`make tap`).

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation image for ngspice from `rtl/` |
| `make conversion` | one whole-circuit conversion at tt, printing Tpw and its error |
| `make conversion-clock` | the same with the clock chain toggling at transistor level (slow) |
| `make check` | the pulse-width tool's tests, then `signoff run signoff/pamtri.toml` |
| `make tap` | chooses the slope tap and the reference-electrode bias at tt (`bench/tap.spice`) |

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
250 kHz clock. MS1 and the rising edge of MS2 follow SW without resynchronisation, so Tsw
is exact; MS2 falls 100 clocks after the second SW fall of the frame. PRE is asserted
during RESET and for 16 clocks after an overrange frame (QOUT still high when MS2
falls). The frame after PRE is uncancelled, is flagged not valid, and every bench
discards it.

## Verification

The benches in `bench/` are plain ngspice decks run by `signoff`. Every pulse bench
powers the circuit up from zero, resets it and discards the first frame. The sequencer
runs in Icarus through d_cosim, and reaches the level shifters through kit stdcell
buffers on VDDL. A second conversion bench, `conversion_clock` (`make conversion-clock`),
also toggles a stdcell clock chain on VDDL at transistor level; it takes over half an hour
a corner, so CI leaves it out, and it was not run to its end. Supplies come through
1 Ω, VDDA has 200 pF of decoupling with 0.5 Ω in series, and bench voltages come through
1 kΩ. The pulse
is read by `tools/pulse_width.tcl` from the waveform that each deck writes, inside one
MS2-high window from MS2 rising at the CDM to the first CMP fall, and at QOUT as well.
Its tests are `tests/test_pulse_width.tcl`, on the cases in `tests/cases/`.

On this machine (8 cores) a pulse bench takes about 15 s of CPU a frame at tt (startup
bench: ten frames in 152 s, run with seven other benches at once). With the clock chain
at transistor level, the three frames of `conversion_clock` had taken 35 minutes at each
corner without finishing when the run was stopped. The whole CI run on a clean clone (`make check`, before the
offset row joined the pending list) took 1019 s.

## Not done yet

These parts stand in `signoff/pending` with their reasons, and are still run and
printed where a row exists:

- the real-number model, the model row, the QOUT counter and the sequencer's bench
  against the model;
- the OpenROAD flow of the sequencer and its rows;
- the CDM layout, its extraction, and the extracted CDM in every pulse bench;
- the four planted faults, the datasheet and the pH-by-temperature grid;
- the block runs at the crossings of the specification's ranges (only the level shifter
  has been run at sf, 0 °C, VDDA 3.6 V, VDDL 1.08 V);
- a rule script of the project's own for LU.b and the wide-metal spacing. It is not
  written because the kit's DRC deck, which `signoff` runs on every drawn block, checks
  both rules; no block is drawn yet, so neither check has run.

