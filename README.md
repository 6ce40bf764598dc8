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
wire loads); no block is drawn yet, and no figure comes from the model. Each figure is from
`signoff run` on `signoff/pamtri.toml` in the CI run of a clean clone of commit 785052f
(`.ci/run`), read from `build/signoff/pamtri/spec/values.csv`.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion error at mid-scale, read at CMP and QOUT (1) | ±2 % FS (tt), ±3 % FS | -0.215 % FS | -0.112 % FS | -0.439 % FS |
| start-up, first valid frame after each event (1) | ±3 % FS | -0.215 % FS | -0.113 % FS | -0.439 % FS |
| INL over 30 to 300 mV, end-point line | 1 % FS | 0.041 % FS | 0.032 % FS | 0.099 % FS |
| compensated drift at pH 6.6, 10 to 50 °C | 2.5 us/°C (stretch 1.0) | 0.31 us/°C | 0.30 us/°C | 0.37 us/°C |
| Tpw shift under 100 mVpp ripple (1) | 5 us | 0.053 us | 0.095 us | 0.084 us |
| Tpw change from 3.0 to 3.6 V, stretch (1) | 2 us | 1.54 us | 0.97 us | 2.26 us (missed) |
| phase margin, sensor loop | 55° | 88.6° | 102.6° | 74.5° |
| phase margin, multiple-input loop on Vos | 55° | 81.2° | 94.9° | 67.5° |
| phase margin, multiple-input loop on Vdsg | 55° | 88.4° | 101.6° | 75.9° |
| input-referred offset, 3σ of 30 samples (2) | ±15 mV | -8.95 to 8.50 mV | -10.60 to 10.46 mV | -7.23 to 5.92 mV |
| VDDA current over a frame | 100 uA | 34.3 uA | | |

(1) The reference-electrode bias is the one chosen at tt in every corner, so these benches
run at about 84 mV of input at slow_cold and 255 mV at fast_hot rather than at mid-scale.
(2) The offset bench builds VSEN from an ideal copy of VOS. Both stand in `signoff/pending`,
as does the missed stretch row, which gates nothing.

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
250 kHz clock. MS1 and the rising edge of MS2 follow SW without resynchronisation, so the
clock does not quantise Tsw. The charge gates still open and close on the level
shifters' edges, a few tens of nanoseconds after SW. MS2 falls 100 clocks after the
second SW fall of the frame. PRE is asserted
during RESET and for 16 clocks after an overrange frame (QOUT still high when MS2
falls). The frame after PRE is uncancelled, is flagged not valid, and every bench
discards it.

## Verification

The benches in `bench/` are plain ngspice decks run by `signoff`. Every pulse bench
powers the circuit up from zero, resets it and discards the first frame. The sequencer
runs in Icarus through d_cosim, and reaches the level shifters through kit stdcell
buffers on VDDL. A second conversion bench, `conversion_clock` (`make conversion-clock`),
also toggles a stdcell clock chain on VDDL at transistor level. Its three frames had taken
35 minutes at each corner without finishing when the run was stopped, so CI leaves it out. Supplies come through
1 Ω, VDDA has 200 pF of decoupling with 0.5 Ω in series, and bench voltages come through
1 kΩ. The pulse
is read by `tools/pulse_width.tcl` from the waveform that each deck writes, inside one
MS2-high window from MS2 rising at the CDM to the first CMP fall, and at QOUT as well.
Its tests are `tests/test_pulse_width.tcl`, on the cases in `tests/cases/`.

Every pulse bench places analog breakpoints around the logic's events (`bench/harness.spice`):
one 2 ns before each clock edge, so that ngspice never rejects a step that ends on an
edge which Icarus has already taken, and one at each end of the bridge ramps that move MS1
and MS2. The signoff options add `trtol=1`. Without the breakpoints the runs stopped at
logic edges (`doc/failures.rst`). In `signoff sim signoff/pamtri.toml conversion --corner tt`
(schematic) the three frames take 54 s on one core with the breakpoints and 41 s without,
and the error is -0.21466 % FS with them and -0.21464 % FS without.

The whole CI run on a clean clone of commit 785052f on 8 cores took 1303 s of wall time
and 91 minutes of CPU time (90.5 minutes user, 0.8 minutes system, measured with
the shell's `time` around `bash .ci/run`; `.ci/run` prints both). In an earlier CI run of
commit 86036bd, whose circuits and benches are the same, by the times of the run folders,
the ripple bench took about 48 of those minutes (twelve frames at each corner, ten of them
rippled), drift 11, startup 10, linearity 8, offset 4.5, supply_dc 4 and conversion 3.
On a 2-core machine the same run should take about 46 minutes of wall time, an estimate from
the CPU time that has not been measured.

## Not done yet

These parts stand in `signoff/pending` with their reasons, and are still run and
printed where a row exists:

- the real-number model, the model row, the QOUT counter and the sequencer's bench
  against the model;
- the OpenROAD flow of the sequencer and its rows;
- the CDM layout, its extraction, the extracted CDM in every pulse bench, and the CDM's
  own configuration `signoff/cdm.toml`, whose row has no bench yet;
- repairs of the first transistor cut: make-before-break steering of the multiple-input
  converter's tail, mid-scale inputs from each corner's own Vos, the CTAT stack's
  isolated p-wells in the schematic, the offset bench's transient that feeds no figure,
  the MS2 glitch while VDDL ramps, and a bench that shows the logic's switching stays
  out of the pulse;
- the four planted faults, the datasheet and the pH-by-temperature grid;
- the block runs at the crossings of the specification's ranges (only the level shifter
  has been run at sf, 0 °C, VDDA 3.6 V, VDDL 1.08 V);
- a rule script of the project's own for LU.b and the wide-metal spacing. It is not
  written because the kit's DRC deck, which `signoff` runs on every drawn block, checks
  both rules; no block is drawn yet, so neither check has run.

