=======================
Pamtri pH-ISFET readout
=======================

Pamtri converts the effective gate voltage of an extended-gate pH-ISFET into a pulse
width, and counts the pulse in 4 us steps. It is an analog macro in IHP SG13G2 with
sg13_hv devices on a 3.0 to 3.6 V supply and a sequencer of sg13g2_stdcell cells on a
1.08 to 1.32 V supply. An on-chip offset voltage Vos with a CTAT slope is subtracted from
the sensor voltage Vsen, so the sensor's drift of -2.7 mV/°C at pH 6.6 is cancelled in
the pulse. The transfer function is

.. math::

   T_{pw} = \frac{2 (V_{sen} - V_{os}) T_{sw}}{V_{dsg}}

with Tsw = 0.5 ms, the high phase of SW, and Vdsg = 0.3 V, as in "CMOS Readout Circuit
with an On-chip Offset Voltage for Temperature Compensation of pH-ISFET Sensor",
Section 2, equation (2). Vsen - Vos from 30 to 300 mV gives 0.1 to 1.0 ms, and one
conversion takes a frame of two SW periods (2 ms).

Block diagram
=============

::

   ISFET ──VSEN──► vi_sensor ──ISEN (sinks Vsen/R)──────────────┐
                                                                 ▼
   ICTAT, TAP[2:0] ─► ctat ──VOS──► vi_dual ──IMUL (Vos/R or ──► cdm ──► CMP
              VDSG ───────────────►   ▲       Vdsg/R)            │ Cp, mirrors,
                                      │ SEL = MS2                │ gates, comparator,
   IBIAS ─► bias ─► every block       │                          │ discharge latch
   RESET, SW, CLK ─► sequencer ─► MS1, MS2, PRE ─► level_up ─────┘
                         ▲                                        │ QOUT_HV
                         └──── QOUT ◄── level_down ◄──────────────┘
                  COUNT[8:0], VALID, OVERRANGE

The sensor converter sinks Isen = Vsen/R and the multiple-input converter sinks
Ios = Vos/R while Cp is charged, both through rhigh resistors of 150 kΩ. The
charge-discharge module (CDM) subtracts the two at full current, charges Cp (20 pF) with
(Isen - Ios)/100 for Tsw, then discharges it with Idsg/200 = Vdsg/(200 R) until its
comparator trips against VR. A latch set by MS2 and cleared by the trip gives the pulse
QOUT, so the comparator can chatter after the trip without a second pulse. Each
conversion starts where the last one tripped, so the comparator's offset, hysteresis and
delay cancel to first order.

Frame timing
============

.. list-table::
   :header-rows: 1

   * - Time in the frame (ms)
     - MS1
     - MS2
     - Operation
   * - 0 to 0.5 (SW high)
     - 1
     - 0
     - Cp charged by (Isen - Ios)/100
   * - 0.5 to the trip
     - 0
     - 1
     - Cp discharged by Idsg/200, QOUT high
   * - trip to 1.9
     - 0
     - 1
     - discharge latched off, Cp held at the trip point
   * - 1.9 to 2.0
     - 0
     - 0
     - the multiple-input loop and VOS settle on Vos

MS1 and the rising edge of MS2 follow SW without resynchronisation, so the clock does not
quantise Tsw. MS2 falls 100 clocks after the second SW fall. An input above about
420 mV leaves QOUT high when MS2 falls. That frame is flagged as overrange, and PRE
precharges Cp to VR for 16 clocks. The frame after RESET or PRE is not cancelled and is
flagged not valid. An input below Vos gives no pulse and a count of zero.

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - VDDA, VSSA
     - 3.0 to 3.6 V
     - analog supply
   * - VDDL, VSSL
     - 1.08 to 1.32 V
     - logic supply, with its own ground pin
   * - VSEN
     - Vos + 30 to 300 mV
     - extended gate of the sensor
   * - VDSG
     - 0.3 V
     - discharge reference
   * - VR
     - 1.0 V, at most VDDA + 0.3 V
     - comparator reference, precharge and dump level
   * - IBIAS, ICTAT
     - 1 uA into the pin
     - bias currents
   * - TAP0 to TAP2
     - VDDA CMOS, static
     - slope tap
   * - CLK
     - VDDL CMOS, 250 kHz
     - sequencer clock
   * - SW
     - VDDL CMOS, 1 kHz, 50 %
     - charge time reference
   * - RESET
     - VDDL CMOS
     - asynchronous reset, active high
   * - COUNT[8:0], VALID, OVERRANGE
     - VDDL CMOS
     - result of the last frame
   * - QOUT
     - VDDL CMOS
     - pulse, high from MS2 rising to the trip
   * - VOS, CMP
     - analog, VDDA CMOS
     - observation

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - °C
   * - Vsen - Vos
     - 30
     -
     - 300
     - mV
   * - VDSG
     -
     - 0.3
     -
     - V
   * - VR
     -
     - 1.0
     - VDDA + 0.3
     - V
   * - IBIAS, ICTAT
     -
     - 1
     -
     - uA
   * - SW high time (Tsw)
     -
     - 0.5
     -
     - ms
   * - CLK
     -
     - 250
     -
     - kHz

Electrical characteristics
==========================

Every transistor figure below comes from ``signoff run`` in the CI run of a clean clone
of commit 992995e (``.ci/run``), read from ``build/signoff/*/spec/values.csv``. In the
whole-circuit benches the charge-discharge module is its extracted layout (Magic's netlist
of ``layout/cdm.py`` with parallel units merged) and every other block is its schematic
with estimated wire loads. Corners are tt (27 °C, 3.3 V, VDDL 1.2 V), slow_cold (ss,
0 °C, 3.0 V, wcs passives, VDDL 1.08 V) and fast_hot (ff, 70 °C, 3.6 V, bcs passives,
VDDL 1.32 V). Every pulse bench sets its input 165 mV above the VOS of the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - conversion error at mid-scale, CMP and QOUT
     - ±2 % FS at tt, ±3 % FS
     - -0.292 % FS
     - -0.311 % FS
     - -0.331 % FS
     - extracted CDM
   * - first valid frame after power-up, RESET and overrange
     - ±3 % FS
     - -0.292 % FS
     - -0.311 % FS
     - -0.331 % FS
     - extracted CDM
   * - INL over 30 to 300 mV, end-point line
     - 1 % FS
     - 0.028 % FS
     - 0.018 % FS
     - 0.084 % FS
     - extracted CDM
   * - compensated drift at pH 6.6, 10 to 50 °C
     - 2.5 us/°C (stretch 1.0)
     - 0.31 us/°C
     - 0.30 us/°C
     - 0.37 us/°C
     - extracted CDM
   * - Tpw shift under 100 mVpp, 100 kHz ripple on VDDA
     - 5 us
     - 1.70 us
     - 1.89 us
     - 1.55 us
     - extracted CDM
   * - Tpw change from 3.0 to 3.6 V (stretch)
     - 2 us
     - 1.56 us
     - 1.51 us
     - 1.65 us
     - extracted CDM
   * - phase margin, sensor loop
     - at least 55°
     - 88.6°
     - 102.6°
     - 74.5°
     - schematic
   * - phase margin, multiple-input loop on Vos
     - at least 55°
     - 81.2°
     - 94.9°
     - 67.5°
     - schematic
   * - phase margin, multiple-input loop on Vdsg
     - at least 55°
     - 88.4°
     - 101.6°
     - 75.9°
     - schematic
   * - input-referred offset, 3σ of 30 samples
     - ±15 mV
     - -8.43 to 6.31 mV
     - -9.95 to 7.69 mV
     - -6.85 to 4.43 mV
     - schematic
   * - VDDA current over a frame
     - 100 uA
     - 34.4 uA
     -
     -
     - extracted CDM
   * - model against transistors, five inputs
     - 1 % FS
     - 0.173 % FS
     -
     -
     - model and extracted CDM
   * - sequencer counts against the model
     - 0 mismatches
     - 0 over 17 frames
     -
     -
     - RTL in Icarus
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - routed sequencer, DRC and unrouted nets
     - 0
     - 0
     -
     -
     - OpenROAD flow
   * - routed sequencer, setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 2398.97 ns
     -
     -
     - OpenROAD flow
   * - routed sequencer, hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.113 ns
     -
     -
     - OpenROAD flow

The offset is the spread of one fixed-seed mismatch run of 30 samples. The stretch row
on the supply is met at every corner. The
sequencer's rows are judged once (no analog corner bears on them), and the flow times
its own slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) libraries. The routed netlist
also passes the reset test in Icarus with the PDK's cell models (``make gate-reset``, zero
delay), with no unknown output over 9967 clock edges.

The charge-discharge module alone (``signoff run signoff/cdm.toml``) is DRC clean, matches
LVS with 73 devices and 15 ports, takes 332.6 um × 306.2 um (101,848 um²), and converts
its bench currents with -0.287, -0.251 and -0.317 % FS of error at tt, slow_cold and
fast_hot.

The model's parameters come from block runs inside the model bench at tt, in the same CI
run (schematic blocks and the extracted CDM): R of
150.03 kΩ (sensor), 150.02 kΩ (Vos) and 150.07 kΩ (Vdsg), converter offsets under 0.1 mV,
a copy ratio of 1.0003, charge and discharge ratios of 100.21 and 199.25, Cp of
20.16 pF, a trip point 1.95 mV below VR with 3.90 mV of hysteresis and 2.98 us of delay,
and Vos of 0.7857 V at 27 °C with -2.664 mV/°C. The model is short by 1.2 to 1.7 us at
every input, which is about the cost of the step from Vos to Vdsg at MS2 rising that
the model leaves out.

Curves
======

The first two curves are transistor runs of the CI run above (``make datasheet-plots``).
The others come from the model with the parameters of the model bench at tt, run on the
tree of commit 992995e (``make grid``, ``make linearity-full``, ``make temperature-curve``),
whose data are in ``doc/grid.csv``,
``doc/linearity_full.csv`` and ``doc/temperature_curve.csv``.

.. figure:: tpw_error.png

   Pulse error against the ideal 2 (Vsen - Vos) Tsw / Vdsg over the input range, at every
   corner (linearity bench, transistors). The end-point INL is the departure from the
   line through the two ends.

.. figure:: tpw_temperature_transistors.png

   Tpw at pH 6.6 from 10 to 50 °C with the tap and the reference-electrode bias held at
   their 27 °C values (drift bench, transistors).

.. figure:: temperature_curve.png

   Tpw at pH 6.6 from 0 to 70 °C on the model, with the tap held (compensated) and with
   VOS held at its 27 °C value. The slopes over 10 to 50 °C are 0.38 us/°C and
   8.95 us/°C.

.. figure:: grid.png

   Tpw on the model over pH 4 to 9 and 0 to 70 °C, with the ISFET model's own drift and
   the tap and reference-electrode bias held. Every point gives a pulse inside the
   1.4 ms window, from 70 us (pH 9, 70 °C) to 1086 us (pH 4, 70 °C). Only the rows near
   pH 6.6 are flat, because the pH sensitivity of 2.303 (kT/q) α grows with temperature.

.. figure:: linearity_full.png

   Tpw and end-point INL on the model from 30 to 300 mV in 1 mV steps at 27 °C. The INL
   of 0.001 % FS is the model's 10 ns integration step, so the transistor INL above is
   the figure for the design.

.. figure:: cdm_layout.png

   Layout of the charge-discharge module (``make layout``), drawn from the PDK's PCells.

.. figure:: sequencer_layout.png

   The sequencer after the stock OpenROAD flow (``make sequencer-layout``).

Slope tap
=========

The tap is set by TAP2 to TAP0 and held. Code 3 is chosen at tt (``make tap``), and the
reference-electrode bias of the benches (1.2045 V) puts pH 6.6 at mid-scale with it. The
figures are from ``signoff sim signoff/pamtri.toml ctat --corner tt`` on commit
992995e (schematic).

.. list-table::
   :header-rows: 1

   * - Code
     - Vos at 10 °C (V)
     - Vos at 27 °C (V)
     - Vos at 50 °C (V)
     - Slope (mV/°C)
   * - 0
     - 0.7397
     - 0.7000
     - 0.6441
     - -2.39
   * - 1
     - 0.7698
     - 0.7286
     - 0.6704
     - -2.49
   * - 2
     - 0.8000
     - 0.7571
     - 0.6967
     - -2.58
   * - 3
     - 0.8302
     - 0.7857
     - 0.7230
     - -2.68
   * - 4
     - 0.8604
     - 0.8143
     - 0.7493
     - -2.78
   * - 5
     - 0.8906
     - 0.8428
     - 0.7756
     - -2.88
   * - 6
     - 0.9208
     - 0.8714
     - 0.8019
     - -2.97
   * - 7
     - 0.9509
     - 0.9000
     - 0.8281
     - -3.07

Every code scales level and slope together, by 3.41 ‰/K of the level. With code 3 held,
VOS in the conversion bench of the CI run is 0.786 V at tt, 0.939 V at slow_cold (0 °C)
and 0.578 V at fast_hot (70 °C). A shift of Vos moves Tpw by 3.33 us a millivolt and is
not cancelled by the frame. The IP has no offset trim, so the pH scale must be
calibrated once in the system, at one buffer solution.

Sequencer and count
===================

The sequencer (``rtl/pamtri_sequencer.sv``, sg13g2_stdcell on VDDL) makes MS1, MS2 and
PRE from SW and RESET, and counts cycles of the 250 kHz clock while the synchronised QOUT
is high inside the frame's MS2 window. Full scale (1 ms) is 250 counts, and an overrange
frame reads about 350 (the 1.4 ms window). The count is loaded with the frame flags on the
clock edge that ends the hold, so all three change together once a frame and hold until
the next frame ends. Both QOUT edges pass the same two-stage synchroniser, so the count is
Tpw / 4 us within one count. RESET is asserted asynchronously and released through a
two-stage synchroniser, and PRE stays high until the release.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 250 kHz clock
   * - reset
     - in
     - 1
     - asynchronous reset, active high
   * - sw
     - in
     - 1
     - 1 kHz phase reference
   * - qout
     - in
     - 1
     - pulse from the readout
   * - ms1, ms2, pre
     - out
     - 1 each
     - phase controls to the readout
   * - frame_valid
     - out
     - 1
     - low on overrange frames and on the first frame after RESET or PRE
   * - overrange
     - out
     - 1
     - QOUT still high when the hold ended
   * - count
     - out
     - 9
     - QOUT high time in 4 us counts, saturating at 511

An overrange count includes the samples still in the synchroniser when the hold ends,
because an overrange QOUT stays high until MS2 falls. A pulse that ends within the last
8 us of the window can read up to two counts high, and that frame is flagged as overrange
as well.

In the flow bench of the CI run the sequencer synthesised to 244 cells with 46
flip-flops, and the routed block holds 4413 um² of cells at 38 % utilization in a die
143.9 um square (``flow/run.tcl``, the stock OpenROAD flow with the slow and fast
libraries and a 5 % derate).

Bias sources
============

IBIAS and ICTAT are 1 uA currents into the pins, from the system's reference. ICTAT sets
the current of the CTAT string, so it moves VOS and the pulse directly. IBIAS sets the
bias of the converters, the CDM's cascodes and the comparator, whose errors cancel in the
frame. The bench ``bias_sources`` steps each current by 1 % in the gap before a frame
and reads the change of that frame's Tpw at mid-scale against the frame before
(``signoff sim signoff/pamtri.toml bias_sources --corner C`` on commit 98e5487, schematic
blocks and the extracted CDM).

.. list-table::
   :header-rows: 1

   * - Tpw change for 1 % more
     - tt
     - slow_cold
     - fast_hot
   * - ICTAT
     - -2.93 us
     - -2.57 us
     - -3.44 us
   * - IBIAS
     - 0.006 us
     - 0.015 us
     - -0.002 us

The bias sources must meet the following. Each limit of ICTAT is a tenth of the row that
it feeds, scaled from the worst corner above. IBIAS moves the pulse so little that its
limits are set by the blocks' bias range instead, and their effect on Tpw is the 1 % step
scaled linearly, which has not been run at 10 %.

.. list-table::
   :header-rows: 1

   * - Property
     - ICTAT
     - IBIAS
   * - accuracy, uncalibrated
     - ±1.4 % (0.5 % FS)
     - ±10 % (0.15 us)
   * - change under 100 mVpp on VDDA
     - at most 0.15 % (0.5 us), an output resistance of at least 70 MΩ
     - at most 10 % (0.15 us)
   * - temperature coefficient
     - at most 720 ppm/K (0.25 us/°C)
     - at most 1 %/K (0.015 us/°C)

An error of ICTAT that is constant over temperature is an offset and a gain change of the
pH scale, which the two-point calibration below removes. Its temperature coefficient and
its supply rejection are not calibrated out. The benches of the readout drive both pins
from ideal current sources on VDDA.

Application notes
=================

VOS is the unbuffered tap of a resistor string of up to 0.45 MΩ. It is brought out for
observation only and must not be loaded, because a 10 MΩ probe moves Tpw by tens of
microseconds.

VR must not exceed VDDA + 0.3 V, also during power-up, because the precharge and dump
gates would then forward-bias. Bring VR up with VDDA or after it.

VDDA and VDDL can come up in either order. RESET must be held until both supplies and the
bench voltages are stable. Each up-shifter holds CHG, DIS and PRE_HV low until VDDL
reaches 0.74 to 0.91 V (``bench/block_hold.spice`` at the locked and crossing corners,
schematic), and follows the sequencer above that level, so RESET must be asserted before
VDDL reaches 0.74 V. PRE then keeps Cp at VR, and the first frame after RESET is flagged
not valid.

The slope tap is chosen once at the typical corner and held. Rail-to-rail gates see up to
3.6 V against the PDK's 3.3 V rating of hv devices, and their lengths are at least 0.6 um
(NMOS) and 0.5 um (PMOS).

Open items
==========

- Only the charge-discharge module is drawn. The other blocks are simulated from their
  schematics with estimated wire loads, and antenna rules are not run.
- The model holds its converter offsets, ratios and leakage at their values at the bench
  temperature, and varies only Vos with temperature. Curves over temperature from the
  model therefore leave out the drift of the ratios and of the leakage on Cp.
- The noise of the clocked circuit is not given, because ngspice has no periodic noise
  analysis and its devices are silent in transient.
