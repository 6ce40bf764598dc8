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
of commit c702ad5 (``.ci/run``, ``SIGNOFF PASS`` for both configurations), read from
``build/signoff/*/spec/values.csv``; the circuits, benches and layout of this revision
are those of c702ad5. In the whole-circuit benches the charge-discharge module is its
extracted layout (Magic's netlist of ``layout/cdm.py`` with parallel units merged) and
every other block is its schematic with estimated wire loads. Corners are tt (27 °C,
3.3 V, VDDL 1.2 V), slow_cold (ss, 0 °C, 3.0 V, wcs passives, VDDL 1.08 V) and fast_hot
(ff, 70 °C, 3.6 V, bcs passives, VDDL 1.32 V). Every pulse bench sets its input 165 mV
above the VOS of the same run.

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
     - -0.900 % FS
     - -1.119 % FS
     - -0.687 % FS
     - extracted CDM
   * - first valid frame after power-up, RESET and overrange
     - ±3 % FS
     - -0.901 % FS
     - -1.119 % FS
     - -0.687 % FS
     - extracted CDM
   * - INL over 30 to 300 mV, end-point line
     - 1 % FS
     - 0.016 % FS
     - 0.012 % FS
     - 0.054 % FS
     - extracted CDM
   * - compensated drift at pH 6.6, 10 to 50 °C
     - 2.5 us/°C (stretch 1.0)
     - 0.285 us/°C
     - 0.332 us/°C
     - 0.340 us/°C
     - extracted CDM
   * - Tpw shift under 100 mVpp, 100 kHz ripple on VDDA
     - 5 us
     - 0.507 us
     - 0.576 us
     - 0.400 us
     - extracted CDM
   * - Tpw change from 3.0 to 3.6 V (stretch)
     - 2 us
     - 1.423 us
     - 1.387 us
     - 1.521 us
     - extracted CDM
   * - phase margin, sensor loop
     - at least 55°
     - 88.65°
     - 103.01°
     - 74.80°
     - schematic
   * - phase margin, multiple-input loop on Vos
     - at least 55°
     - 80.83°
     - 93.07°
     - 69.52°
     - schematic
   * - phase margin, multiple-input loop on Vdsg
     - at least 55°
     - 88.44°
     - 101.56°
     - 75.87°
     - schematic
   * - input-referred offset, mean and 3σ of 30 samples
     - ±15 mV
     - -7.46 to 5.79 mV
     - -8.70 to 6.94 mV
     - -6.14 to 4.11 mV
     - extracted CDM
   * - VDDA current over a frame
     - 100 uA
     - 32.18 uA
     -
     -
     - extracted CDM
   * - highest MS1, MS2 or PRE at the CDM while VDDL ramps (project row ``startup_hold``)
     - 0.3 V
     - 0.052 V
     - 0.038 V
     - 0.072 V
     - extracted CDM
   * - highest up-shifter output while VDDL is below 0.6 V (project row ``shifter_hold``)
     - 0.3 V
     - 0.99 mV
     - 1.04 mV
     - 1.05 mV
     - schematic
   * - model against transistors, five inputs
     - 1 % FS
     - 0.585 % FS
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
     - 2399 ns
     -
     -
     - OpenROAD flow
   * - routed sequencer, hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.113 ns
     -
     -
     - OpenROAD flow

The offset is the spread of one fixed-seed mismatch run of 30 samples: each sample draws
the converters' input pairs, loads and resistors device by device from their schematics,
and the CDM from its merged extracted netlist, where each merged array draws once. The stretch row on the supply is met at every corner. The ripple row
meets the specification at every corner, but at tt and slow_cold it misses the 0.5 us that
the repair of the CTAT wells aimed at (Open items). The sequencer's rows are judged once (no
analog corner bears on them), and the flow times its own slow (1.08 V, 125 °C) and fast
(1.32 V, -40 °C) libraries. The routed netlist also passes the reset test in Icarus with
the PDK's cell models (``make gate-reset``, zero delay), with no unknown output over 9967
clock edges.

The conversion error is about -0.9 % FS at tt, against -0.3 % FS with the first
release's CDM: the long-channel mirrors that hold the ratios under mismatch (Mismatch and
calibration) settle more slowly when MS2 rises and Imul steps from Ios to Idsg.

The charge-discharge module alone (``signoff run signoff/cdm.toml``, same CI run) is DRC
clean, matches LVS with 73 devices and 15 ports, takes 600.9 um × 294.6 um
(177,025 um²), and converts its bench currents with -0.916, -0.867 and -0.981 % FS of
error at tt, slow_cold and fast_hot. Under mismatch (30 fixed-seed samples at tt on the
merged extracted netlist, row ``cdm_conversion_mismatch``) its error lies from -2.44 to
+0.85 % FS as mean and 3σ, inside ±3 % FS. A merged array draws its mismatch once, with
the kit's threshold and mobility spread scaled by 1/sqrt(m W L) but its 3 nm width and
length spread unscaled, so that figure reads somewhat pessimistic. QOUT_HV stays at
0.51 nV, 0.09 nV and 28 nV after the trip at tt, slow_cold and fast_hot (row
``single_pulse``).

The model's parameters come from block runs inside the model bench at tt, in the same CI
run (schematic blocks and the extracted CDM): R of 150.025 kΩ (sensor), 150.020 kΩ (Vos)
and 150.071 kΩ (Vdsg), converter offsets under 0.1 mV, a copy ratio of 1.00044, charge
and discharge ratios of 100.126 and 199.459, Cp of 20.23 pF, a leakage of -0.58 pA, a
trip point 1.98 mV below VR with 3.96 mV of hysteresis and 3.45 us of delay, and Vos of
0.78572 V at 27 °C with -2.664 mV/°C. The model reads 0.50 to 0.58 % FS (5 to 5.8 us)
longer than the transistors at every input, which is about the settling of the discharge
mirror at MS2 rising that the model leaves out.

Curves
======

The first two curves are transistor runs (schematic blocks, extracted CDM) of
``signoff sim signoff/pamtri.toml linearity`` and ``drift`` at the three corners on the
circuits of commit c702ad5, drawn by ``tools/datasheet_plots.tcl``; their rows read the
same INL and drift as the CI run above. The others come from the model with the
parameters of the model bench at tt, run on commit c702ad5 (``make grid``, ``make
linearity-full``, ``make temperature-curve``, 4.5 minutes of wall time together), whose data are in ``doc/grid.csv``, ``doc/linearity_full.csv`` and
``doc/temperature_curve.csv``.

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
   8.97 us/°C.

.. figure:: grid.png

   Tpw on the model over pH 4 to 9 and 0 to 70 °C, with the ISFET model's own drift and
   the tap and reference-electrode bias held. Every point gives a pulse inside the
   1.4 ms window, from 70 us (pH 9, 70 °C) to 1087 us (pH 4, 70 °C). Only the rows near
   pH 6.6 are flat, because the pH sensitivity of 2.303 (kT/q) α grows with temperature.

.. figure:: linearity_full.png

   Tpw and end-point INL on the model from 30 to 300 mV in 1 mV steps at 27 °C. The
   model's INL, 0.004 % FS, is well below the transistor INL above, which is the figure
   for the design.

.. figure:: cdm_layout.png

   Layout of the charge-discharge module (``make layout``), drawn from the PDK's PCells.

.. figure:: sequencer_layout.png

   The sequencer after the stock OpenROAD flow (``make sequencer-layout``).

Slope tap
=========

The tap is set by TAP2 to TAP0 and held. Code 3 is chosen at tt (``make tap``), and the
reference-electrode bias of the benches (1.2045 V) puts pH 6.6 at mid-scale with it. The
figures are from ``signoff sim signoff/pamtri.toml ctat --corner tt`` on the circuits of
commit c702ad5 (schematic).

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
not cancelled by the frame.

Mismatch and calibration
========================

The conversion's gain is set by ratios of resistors and mirrors, and its offset by the
converters' offsets, so under mismatch every die has its own offset and gain. The row
``cdm_conversion_mismatch`` holds the CDM alone to ±3 % FS as mean and 3σ of 30
samples at mid-scale (figures under Electrical characteristics). The whole chain is too
long to sample in CI, so ``make model-mismatch`` draws the model's converter offsets and
resistors, the copy of Imul, the two mirror ratios and the comparator's trip point 1000
times (seed 1), each with the sigma of 30 mismatch samples of the model bench's block
runs at tt, and converts 30, 165 and 300 mV with every draw. The run was made on the tree
of commit 9e25dff (model, with parameters from the converters' and the CTAT generator's
schematics, device by device, and the merged extracted CDM, whose arrays draw once) and
its result is ``doc/mismatch_model.csv``. The sigmas drawn are 0.22 % for the copy
of Imul, 0.42 % for the charge ratio, 0.78 % for the discharge ratio, 0.15 to 0.16 %
for each converter's resistor, 0.5 to 0.8 mV for each converter's offset and 2.0 mV for
the trip point.

.. list-table::
   :header-rows: 1

   * - Conversion error (model, 1000 draws)
     - Nominal
     - Mean
     - σ
     - Mean - 3σ
     - Mean + 3σ
   * - 30 mV
     - -0.14 % FS
     - -0.13 % FS
     - 0.91 % FS
     - -2.87 % FS
     - 2.61 % FS
   * - 165 mV
     - -0.32 % FS
     - -0.29 % FS
     - 1.10 % FS
     - -3.58 % FS
     - 3.00 % FS
   * - 300 mV
     - -0.50 % FS
     - -0.46 % FS
     - 1.39 % FS
     - -4.64 % FS
     - 3.72 % FS
   * - gain error
     - -0.39 %
     - -0.37 %
     - 0.96 %
     - -3.25 %
     - 2.51 %

Uncalibrated, the readout therefore misses ±3 % FS at mid-scale and above. A normal
distribution with the mean and σ above puts about 0.8 % of dice outside ±3 % FS at
165 mV and about 4 % at 300 mV. The error grows with the input because the ratios and resistors set the gain,
while the offsets alone set the error at 30 mV. The pH scale must be calibrated in the
system at two buffer solutions, which removes the offset, the gain error and the
tolerance of ICTAT at the calibration temperature. With the two ends of the range as the
calibration points, the model leaves 0.004 % FS at mid-scale, so after calibration the
transistor INL (under Electrical characteristics) and the drift over temperature are what
remain. The model leaves out the slow settling of the discharge mirror at MS2 rising, so
its nominal error at mid-scale (-0.32 % FS) is smaller than that of the transistors in
the conversion bench, and the spread above is taken about the model's nominal.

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
(``signoff sim signoff/pamtri.toml bias_sources --corner C`` on the circuits of commit
c702ad5, schematic blocks and the extracted CDM).

.. list-table::
   :header-rows: 1

   * - Tpw change for 1 % more
     - tt
     - slow_cold
     - fast_hot
   * - ICTAT
     - -2.94 us
     - -2.59 us
     - -3.46 us
   * - IBIAS
     - 0.027 us
     - 0.044 us
     - 0.015 us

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
     - ±10 % (0.44 us)
   * - change under 100 mVpp on VDDA
     - at most 0.15 % (0.5 us), an output resistance of at least 70 MΩ
     - at most 10 % (0.44 us)
   * - temperature coefficient
     - at most 720 ppm/K (0.25 us/°C)
     - at most 1 %/K (0.044 us/°C)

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
- The ripple under 100 mVpp on VDDA meets the specification's 5 us, but it misses the
  0.5 us that the repair of the CTAT wells aimed at: 0.507 and 0.576 us at tt and
  slow_cold in the CI run (four phases), and 0.463, 0.449 and 0.295 us at tt, slow_cold
  and fast_hot over ten phases in ``make ripple-sweep`` (``doc/ripple_sweep.txt``, circuits
  of commit c702ad5). With the wells' rings on an ideal clean source the frames are the
  same, so the remainder comes from outside the wells; its path has not been traced.
- The model leaves out the settling of the discharge mirror when MS2 rises, and reads
  0.585 % FS long in the model row (limit 1 % FS).
