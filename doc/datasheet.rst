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

   ISFET ──VSEN──► sensor_vi ──ISEN (sinks Vsen/R)──────────────┐
                                                                 ▼
   ICTAT, TAP[2:0] ─► ctat ──VOS──► dual_vi ──IMUL (Vos/R or ──► cdm ──► CMP
              VDSG ───────────────►   ▲       Vdsg/R)            │ Cp, mirrors,
                                      │ SEL = MS2                │ gates, comparator,
   IBIAS ─► bias ─► every block       │                          │ discharge latch
   RESET, SW, CLK ─► sequencer ─► MS1, MS2, PRE ─► level_up ─────┘
                         ▲                                        │ QOUT_HV
                         └──── QOUT ◄── level_down ◄──────────────┘
                  COUNT[8:0], VALID, OVERRANGE

The sensor converter sinks Isen = Vsen/R and the multiple-input converter sinks
Ios = Vos/R while Cp is charged, both through rhigh resistors of 150 kΩ. The two
converters are one block, whose resistors are drawn interdigitated in one array, so their
ratio holds under process spread. The
charge-discharge module (CDM) subtracts the two at full current, charges Cp (20 pF) with
(Isen - Ios)/100 for Tsw, then discharges it with Idsg/200 = Vdsg/(200 R) until its
comparator trips against VR. A latch set by MS2 and cleared by the trip gives the pulse
QOUT, so the comparator can chatter after the trip without a second pulse. Each
conversion starts where the last one tripped, so the comparator's offset, hysteresis and
delay cancel to first order.

Inside the CDM the multiple-input converter's current goes to an offset diode while MS2 is
low and to a discharge diode while MS2 is high, with both paths on while the shifters'
outputs overlap at each edge. Each diode holds its gate while the other is fed, and the
copy of Imul/10 into the discharge mirror holds a gate of its own, so neither mirror sees
Imul step at MS2 and the discharge starts at its settled current. The held gates are set
again in every frame. Their drift while conversions pause was not simulated, so the first
frame after a pause in the frame sequence should be discarded, as the frame after RESET
is.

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
of commit 3f1a3e2 (``.ci/run``), read from ``build/signoff/*/spec/values.csv``. Every
analog block is its extracted layout (Magic's netlists of ``layout/*.py`` with parallel
units merged, and the CTAT's isolated wells added by ``layout/extract.py``). The nets
between the blocks carry estimated wire loads. Corners are tt (27 °C, 3.3 V, VDDL 1.2 V),
slow_cold (ss, 0 °C, 3.0 V, wcs passives, VDDL 1.08 V) and fast_hot (ff, 70 °C, 3.6 V,
bcs passives, VDDL 1.32 V). Every pulse bench sets its input 165 mV above the VOS of the
same run.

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
     - -0.147 % FS
     - -0.139 % FS
     - -0.219 % FS
     - extracted
   * - first valid frame after power-up, RESET and overrange
     - ±3 % FS
     - -0.148 % FS
     - -0.139 % FS
     - -0.219 % FS
     - extracted
   * - INL over 30 to 300 mV, end-point line
     - 1 % FS
     - 0.018 % FS
     - 0.008 % FS
     - 0.055 % FS
     - extracted
   * - compensated drift at pH 6.6, 10 to 50 °C
     - 2.5 us/°C (stretch 1.0)
     - 0.313 us/°C
     - 0.299 us/°C
     - 0.368 us/°C
     - extracted
   * - Tpw shift under 100 mVpp, 100 kHz ripple on VDDA
     - 5 us
     - 0.710 us
     - 0.921 us
     - 0.432 us
     - extracted
   * - Tpw change from 3.0 to 3.6 V (stretch)
     - 2 us
     - 1.366 us
     - 1.316 us
     - 1.445 us
     - extracted
   * - phase margin, sensor loop
     - at least 55°
     - 84.87°
     - 98.50°
     - 71.65°
     - extracted
   * - phase margin, multiple-input loop on Vos
     - at least 55°
     - 76.20°
     - 87.85°
     - 65.41°
     - extracted
   * - phase margin, multiple-input loop on Vdsg
     - at least 55°
     - 83.00°
     - 95.26°
     - 71.19°
     - extracted
   * - input-referred offset, mean and 3σ of 30 samples
     - ±15 mV
     - -5.82 to 5.61 mV
     - -6.64 to 6.61 mV
     - -5.12 to 4.18 mV
     - extracted, merged
   * - VDDA current over a frame
     - 100 uA
     - 32.05 uA
     -
     -
     - extracted
   * - highest MS1, MS2 or PRE at the CDM while VDDL ramps, VDDA up first and both down together (project row ``startup_hold``)
     - 0.3 V
     - 0.056 V
     - 0.234 V
     - 0.065 V
     - extracted
   * - highest up-shifter output while VDDL is below 0.6 V, VDDA up first (project row ``shifter_hold``)
     - 0.3 V
     - 4.93 mV
     - 4.47 mV
     - 4.96 mV
     - extracted
   * - model against transistors, five inputs
     - 1 % FS
     - 0.248 % FS
     -
     -
     - model and extracted blocks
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

The offset is the spread of one fixed-seed mismatch run of 30 samples on the merged
extracted netlists: each converter's input pair halves, load mirror halves and follower
draw once a device, each of the eight resistor segments on its own, and each array of
the CDM once. The stretch row on the supply is met at every corner. The ripple row meets
the specification at every corner, but misses the 0.5 us that the repair of the CTAT
wells aimed at (Open items). The sequencer's rows are judged once (no analog corner bears
on them), and the flow times its own slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
libraries. The routed netlist also passes the reset test in Icarus with the PDK's cell
models (``make gate-reset``, zero delay), with no unknown output over 9967 clock edges.

The conversion error is -0.15 to -0.22 % FS at every corner. The CDM's held diodes keep
the discharge from starting on a mirror that is still settling, which cost 6.6 to 7.2 us
(-0.7 to -1.1 % FS) in the release before. Under mismatch the whole conversion reads a
mean of +0.01 % FS and a σ of 0.87 % FS over 16 samples at tt (Mismatch and calibration).

Each drawn block is also signed off alone in the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - CDM alone, Tpw error against its bench currents (``cdm.toml``)
     - ±3 % FS
     - -0.272 % FS
     - -0.259 % FS
     - -0.203 % FS
     - extracted
   * - CDM alone under mismatch, mean and 3σ of 30 samples
     - ±3 % FS
     - -2.41 to +1.76 % FS
     -
     -
     - extracted, merged
   * - CDM alone, time the discharge runs early while it settles after MS2 rises (project row ``cdm_settling``)
     - ±2 us
     - -0.20 us
     - -0.06 us
     - -0.49 us
     - extracted
   * - CDM alone, QOUT_HV after the trip (project row ``single_pulse``)
     - 0.3 V
     - 0.47 nV
     - 0.054 nV
     - 28 nV
     - extracted
   * - converters alone, phase margin of the sensor loop (``converters.toml``)
     - at least 55°
     - 84.87°
     - 98.50°
     - 71.65°
     - extracted
   * - converters alone, phase margin on Vos
     - at least 55°
     - 75.63°
     - 86.93°
     - 65.11°
     - extracted
   * - converters alone, phase margin on Vdsg
     - at least 55°
     - 83.00°
     - 95.26°
     - 71.19°
     - extracted
   * - CTAT alone, Vos at the held tap and 27 °C (``ctat.toml``)
     - 0.7 to 0.9 V
     - 0.7857 V
     -
     -
     - extracted
   * - bias block alone, largest copy error of IBIAS, outputs at their loads' voltage (``bias.toml``)
     - 3 %
     - 0.0002 %
     - 0.0004 %
     - 0.0008 %
     - extracted
   * - up-shifter alone, slower of rise and fall into 50 fF (``level_up.toml``)
     - 40 ns
     - 20.18 ns
     - 23.96 ns
     - 18.74 ns
     - extracted
   * - down-shifter alone, slower of rise and fall into a sg13g2_buf_1 (``level_down.toml``)
     - 20 ns
     - 1.06 ns
     - 2.03 ns
     - 0.72 ns
     - extracted

The CDM is DRC clean, matches LVS with 91 devices and 15 ports, and takes 607.8 um × 339.5 um
(206,320 um²). The converters are DRC clean, match LVS with 46 devices and 15 ports,
and take 284.8 um × 124.9 um (35,575 um²). Their loops run with the CTAT and the bias
block as schematics in ``converters.toml`` and with them extracted in the readout, hence
the small difference on Vos. The CTAT generator is DRC clean and takes 229.7 um × 89.3 um
(20,509 um²). Its LVS is open, because the sign-off tool cannot run the kit's deck on a
schematic that holds an isolbox, and its simulated netlist is the project's own
extraction with an isolbox on each drawn well, which the tool's pex check matches to the
schematic (Open items). The bias block (127.4 um × 24.1 um), the up-shifter (76.8 um ×
39.8 um) and the down-shifter (20.8 um × 19.2 um) are DRC clean and match LVS with 8, 18
and 4 devices. The up-shifter falls in 18.7 to 24.0 ns extracted, against 14.3 to 17.8 ns
on the schematic, because its drawn nodes carry more capacitance. A merged array draws
its mismatch once, with the kit's threshold and mobility spread scaled by 1/sqrt(m W L)
but its 3 nm width and length spread unscaled, so the two mismatch figures read somewhat
pessimistic.

The model's parameters come from block runs inside the model bench at tt, in the same CI
run (every block extracted): R of 150.019 kΩ (sensor), 150.023 kΩ (Vos) and 150.083 kΩ
(Vdsg), converter offsets under 0.2 mV, a copy ratio of 1.00052, charge and discharge
ratios of 100.126 and 199.455, a settling of -0.45 us, Cp of 20.22 pF, no leakage
that the free run resolves, a trip point 1.93 mV below VR with 3.86 mV of hysteresis
and 2.60 us of delay, and Vos of 0.78571 V at 27 °C with -2.664 mV/°C. The model
reads about 1.7 us shorter than the transistors at every input and 2.5 us at 30 mV
(model row), and that difference is not traced.

Views of each block
===================

Each analog block has a schematic, a layout and an extracted netlist, which every bench
simulates. The model takes its parameters from block runs of the extracted blocks. CI is
the CI run of commit 3f1a3e2.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Block
     - Schematic
     - Layout
     - Extracted
     - Model
   * - converters
     - phase margins 88.85°, 80.67° and 88.65° at tt (``signoff sim signoff/pamtri.toml
       loop --corner tt --schematic``, commit 5b5b48c)
     - 284.8 um × 124.9 um, DRC clean, LVS 46 devices and 15 ports (CI)
     - phase margins 84.87°, 76.20° and 83.00° at tt (CI)
     - R of 150.019, 150.023 and 150.083 kΩ, offsets under 0.2 mV (model bench, CI)
   * - CTAT generator
     - Vos 0.78571 V, -2.680 mV/°C at tap 3 (``signoff sim signoff/pamtri.toml ctat
       --corner tt --schematic``, commit 5b5b48c)
     - 229.7 um × 89.3 um, DRC clean, LVS open (Open items) (CI)
     - two isolboxes with their rings on STACK and MID2, Vos 0.7857 V at tap 3 (CI)
     - Vos of 0.78571 V at 27 °C and -2.664 mV/°C (model bench, CI)
   * - CDM
     - the schematic of the comparator included; Tpw error -0.024 % FS and lost time
       +0.68 us at tt on its bench currents (``signoff sim signoff/cdm.toml cdm --corner tt
       --schematic``, commit c19a1bc)
     - 607.8 um × 339.5 um, DRC clean, LVS 91 devices and 15 ports (CI)
     - Tpw error -0.272 % FS and lost time -0.20 us at tt on its bench currents (CI)
     - copy 1.00052, ratios 100.126 and 199.455, Cp 20.22 pF,
       settling -0.45 us (model bench, CI)
   * - bias
     - hold of each output at its load's voltage in the bias bench
     - 127.4 um × 24.1 um, DRC clean, LVS 8 devices and 6 ports (CI)
     - copy error 0.0002 % at tt (CI)
     - not modelled
   * - up-shifter
     - rises in 0.71 ns and falls in 15.2 ns at tt (bench ``level``, commit 9d4c197)
     - 76.8 um × 39.8 um, DRC clean, LVS 18 devices and 7 ports (CI)
     - slower delay 20.18 ns at tt (CI)
     - not modelled
   * - down-shifter
     - its hv input inverter and lv output inverter on VDDL
     - 20.8 um × 19.2 um, DRC clean, LVS 4 devices and 4 ports (CI)
     - slower delay 1.06 ns at tt (CI)
     - not modelled
   * - sequencer
     - RTL, logic bench and reset test in CI
     - routed by the OpenROAD flow, 143.9 um square (CI)
     - routed netlist in the reset test (CI)
     - the RTL in Icarus

Curves
======

The first two curves are the transistor runs of the linearity and drift benches at the
three corners in the CI run of commit 3f1a3e2 (every analog block extracted), drawn
by ``tools/datasheet_plots.tcl`` from its run folders (``make datasheet-plots``). The
others come from the model with the parameters of the model bench at tt, run on commit
221de2e (``make grid``, ``make linearity-full`` and ``make temperature-curve``, run in one
make call with ``make model-mismatch``), whose data are in ``doc/grid.csv``,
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
   8.96 us/°C.

.. figure:: grid.png

   Tpw on the model over pH 4 to 9 and 0 to 70 °C, with the ISFET model's own drift and
   the tap and reference-electrode bias held. Every point gives a pulse inside the
   1.4 ms window, from 70 us (pH 9, 70 °C) to 1087 us (pH 4, 70 °C). Only the rows near
   pH 6.6 are flat, because the pH sensitivity of 2.303 (kT/q) α grows with temperature.

.. figure:: linearity_full.png

   Tpw and end-point INL on the model from 30 to 300 mV in 1 mV steps at 27 °C. The
   model's INL, 0.002 % FS, is well below the transistor INL above, which is the figure
   for the design.

.. figure:: cdm_layout.png

   Layout of the charge-discharge module (``make layout``), drawn from the PDK's PCells.

.. figure:: converters_layout.png

   Layout of the two V-I converters (``make layout``): the pairs and load mirrors of the
   sensor converter (top left) and of the multiple-input converter (bottom left), the
   interdigitated resistor array, and the two Miller capacitors over their nulling
   resistors (right).

.. figure:: ctat_layout.png

   Layout of the CTAT generator (``make layout``): xs2 and xs1 in their isolated wells and
   xs0 in the substrate (top), the tap string (top right), and the bias mirror, select
   inverters and tap selection tree (bottom).

.. figure:: bias_layout.png

   Layout of the bias block (``make layout``): the cascodes over the sinks, the reference
   between the two converters' sinks, dummies at the ends.

.. figure:: level_up_layout.png

   Layout of the up-shifter (``make layout``): the VDDL sense load (top), the
   cross-coupled loads side by side with the output, hold and sense stages, and the
   pull-downs below.

.. figure:: level_down_layout.png

   Layout of the down-shifter (``make layout``).

.. figure:: sequencer_layout.png

   The sequencer after the stock OpenROAD flow (``make sequencer-layout``).

Slope tap
=========

The tap is set by TAP2 to TAP0 and held. Code 3 is chosen at tt (``make tap``), and the
reference-electrode bias of the benches (1.2045 V) puts pH 6.6 at mid-scale with it. The
figures are from ``signoff sim signoff/ctat.toml ctat --corner tt,slow_cold,fast_hot`` on
commit 5b5b48c (extracted generator).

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

The slope of every code over 10 to 50 °C at the three corners, from the same run, is:

.. list-table::
   :header-rows: 1

   * - Code
     - tt (mV/°C)
     - slow_cold (mV/°C)
     - fast_hot (mV/°C)
   * - 0
     - -2.388
     - -2.405
     - -2.369
   * - 1
     - -2.485
     - -2.503
     - -2.466
   * - 2
     - -2.583
     - -2.601
     - -2.563
   * - 3
     - -2.680
     - -2.699
     - -2.659
   * - 4
     - -2.778
     - -2.797
     - -2.756
   * - 5
     - -2.875
     - -2.895
     - -2.853
   * - 6
     - -2.973
     - -2.993
     - -2.950
   * - 7
     - -3.070
     - -3.091
     - -3.047

Every code scales level and slope together, by 3.41 ‰/K of the level. With code 3 held,
VOS in the conversion bench of the CI run is 0.786 V at tt, 0.939 V at slow_cold (0 °C)
and 0.578 V at fast_hot (70 °C). A shift of Vos moves Tpw by 3.33 us a millivolt and is
not cancelled by the frame.

Noise
=====

The noise of the pulse is an estimate from ngspice ``.noise`` at the DC point of each
phase, because ngspice has no periodic noise analysis and its devices are silent in
transient. The charge-phase noise is averaged over Tsw (0.5 ms, a sinc² window with its
first null at 2 kHz), the discharge-phase noise over Tpw at mid-scale (0.55 ms), and noise
below 1 Hz is left to drift. The comparator's rms input noise over its first stage's band
is divided by the discharge slope and counted twice in power, because each frame starts
where the last one tripped. That also counts its slow noise twice, so the comparator term
errs high. The Vos loop's figure holds the CTAT's own noise on VOS. The figures come from
``signoff sim signoff/pamtri.toml noise --corner tt,slow_cold,fast_hot`` on commit 221de2e,
with every analog block extracted, and the pH values from 2.303 (kT/q) α with α = 0.9 at
27 °C, 178.7 us a pH unit.

.. list-table::
   :header-rows: 1

   * - Part, us rms
     - tt
     - slow_cold
     - fast_hot
   * - sensor loop
     - 0.028
     - 0.028
     - 0.029
   * - Vos loop with the CTAT
     - 0.040
     - 0.040
     - 0.042
   * - charge mirrors of the CDM
     - 0.073
     - 0.087
     - 0.057
   * - Vdsg loop
     - 0.015
     - 0.014
     - 0.016
   * - discharge mirrors of the CDM
     - 0.083
     - 0.092
     - 0.083
   * - comparator
     - 0.266
     - 0.359
     - 0.183
   * - total
     - 0.293
     - 0.384
     - 0.216
   * - total as pH
     - 0.0016
     - 0.0021
     - 0.0012

The input-referred densities at tt are 122 nV/√Hz at 1 kHz and 1.02 uV/√Hz at 10 Hz for
the sensor loop, 183 nV/√Hz and 1.42 uV/√Hz for the Vos loop, 117 nV/√Hz and
0.99 uV/√Hz for the Vdsg loop, and 202 nV/√Hz and 2.40 uV/√Hz for the comparator. The
kit's rhigh resistors give 27 % of the sensor loop's noise power near 1 kHz. The count's
4 us step is far coarser than any of these.

Mismatch and calibration
========================

The conversion's gain is set by ratios of resistors and mirrors, and its offset by the
converters' offsets, so under mismatch every die has its own offset and gain. The row
``cdm_conversion_mismatch`` holds the CDM alone to ±3 % FS as mean and 3σ of 30
samples at mid-scale (figures under Electrical characteristics). The whole chain is too
long to sample in CI, so ``make model-mismatch`` draws the model's converter offsets and
resistors, the copy of Imul, the two mirror ratios, the comparator's trip point and Vos at
the held tap 1000 times (seed 1), each with the sigma of 30 mismatch samples of the model
bench's block runs at tt, and converts sensor voltages 30, 165 and 300 mV above the
nominal Vos with every draw, so that a drawn Vos moves the input as on a die. The block
runs and the draws were made on commit 221de2e (model with the settling term, parameters
from the merged extracted converters, CTAT and CDM, whose merged arrays draw once and
whose resistor segments draw one by one), and the result is ``doc/mismatch_model.csv``.
The sigmas drawn are 0.22 % for the copy of Imul, 0.27 % for the charge ratio, 0.85 % for
the discharge ratio, 0.13 % for each converter's resistor, 0.65 to 0.73 mV for each
converter's offset, 1.9 mV for the trip point and 2.1 mV for Vos. The same samples give
the slope of Vos a σ of 6.3 uV/°C, which the draws leave out because they run at 27 °C;
by 3.33 us a millivolt it is 0.021 us/°C of drift.

.. list-table::
   :header-rows: 1

   * - Conversion error (model, 1000 draws)
     - Nominal
     - Mean
     - σ
     - Mean - 3σ
     - Mean + 3σ
   * - 30 mV
     - -0.13 % FS
     - -0.15 % FS
     - 1.08 % FS
     - -3.40 % FS
     - 3.09 % FS
   * - 165 mV
     - -0.31 % FS
     - -0.35 % FS
     - 1.22 % FS
     - -4.01 % FS
     - 3.32 % FS
   * - 300 mV
     - -0.50 % FS
     - -0.54 % FS
     - 1.47 % FS
     - -4.97 % FS
     - 3.88 % FS
   * - gain error
     - -0.41 %
     - -0.43 %
     - 0.95 %
     - -3.28 %
     - 2.41 %

The model's nominal lies 0.24, 0.16 and 0.19 % FS below the transistors at 30, 165 and
300 mV (model bench at tt, same commit), so the spread is centred on the transistors by
moving each mean up by that much. A normal distribution with those means and the σ above
puts about 0.6 % of dice outside ±3 % FS at 30 mV, 1.5 % at 165 mV and 4.8 % at 300 mV
(1.8 % and 5.6 % about the model's own nominal). Uncalibrated, the readout therefore
misses ±3 % FS over the whole range on a few percent of dice. The error grows with the
input because the ratios and resistors set the gain, while the offsets alone, Vos the
largest of them (2.1 mV, 0.69 % FS), set the error at 30 mV.

The whole conversion on transistors was also run under mismatch, 16 fixed-seed samples at
tt on the merged extracted netlists (``make conversion-mismatch``, commit 221de2e,
``doc/conversion_mismatch.txt``, 30 CPU-minutes). Its errors range from -1.81 to
+1.14 % FS with a mean of +0.01 % FS and a σ of 0.87 % FS, so mean and 3σ reach -2.60 and
+2.61 % FS. Each of those runs sets its sensor input 165 mV above its own VOS, which takes
out the spread of Vos. Without Vos the model's draws give about 1.0 % FS of σ at
165 mV, which 16 samples do not tell apart from 0.87.

The pH scale must be calibrated in the system at two buffer solutions, which removes the
offset, the gain error and the tolerance of ICTAT at the calibration temperature. With the
two ends of the range as the calibration points, the model leaves 0.001 % FS at mid-scale,
so after calibration the transistor INL (under Electrical characteristics) and the drift
over temperature are what remain. The kit's mismatch models hold no gradients, so the
common-centroid arrays (``layout/cdm.py``, ``layout/converters.py``) are not credited in
any figure here.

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
(``signoff sim signoff/pamtri.toml bias_sources --corner C`` on commit 5b5b48c, extracted
converters, CTAT and CDM).

.. list-table::
   :header-rows: 1

   * - Tpw change for 1 % more
     - tt
     - slow_cold
     - fast_hot
   * - ICTAT
     - -2.95 us
     - -2.59 us
     - -3.46 us
   * - IBIAS
     - 0.028 us
     - 0.046 us
     - 0.019 us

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
     - ±10 % (0.46 us)
   * - change under 100 mVpp on VDDA
     - at most 0.15 % (0.5 us), an output resistance of at least 70 MΩ
     - at most 10 % (0.46 us)
   * - temperature coefficient
     - at most 720 ppm/K (0.25 us/°C)
     - at most 1 %/K (0.046 us/°C)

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

VDDA and VDDL can come up in either order, with RESET asserted from power-up and held
until both supplies and the bench voltages are stable. PRE then keeps Cp at VR, and the
first frame after RESET is flagged not valid.

With VDDA up before VDDL, each up-shifter holds CHG, DIS and PRE_HV low until VDDL reaches
0.74 to 0.91 V (``bench/block_hold.spice`` at the locked and crossing corners, schematic),
and follows the sequencer above that level. The hold fails when the two supplies ramp up
together: its VDDL sense compares VDDL with a fraction of VDDA, so its trip is lower while
VDDA is still low, and each up-shifter releases at a lower VDDL and can pass the
sequencer's outputs to CHG, DIS and PRE_HV before they are defined.

The slope tap is chosen once at the typical corner and held. Rail-to-rail gates see up to
3.6 V against the PDK's 3.3 V rating of hv devices, and their lengths are at least 0.6 um
(NMOS) and 0.5 um (PMOS).

Open items
==========

- The nets between the blocks carry estimated wire loads, and antenna rules are not run.
  The readout's top level is not drawn, and ``pamtri_top`` keeps VSSA and VSSL apart
  although the substrate joins them on the die.
- The CTAT generator's LVS is open, because the sign-off tool refuses a schematic that
  holds an isolbox before it runs the kit's deck, and the kit's deck, run by hand, leaves
  each isolbox ring an unnamed net. The tool's pex check matches the project's own
  extraction, with an isolbox on each drawn well, to the schematic in its place, and the
  project's extraction states the rings' nets (STACK and MID2), which a test checks.
- The model holds its converter offsets, ratios and leakage at their values at the bench
  temperature, and varies only Vos with temperature. Curves over temperature from the
  model therefore leave out the drift of the ratios and of the leakage on Cp. The model
  row reads 0.248 % FS against an aim of 0.2 % FS.
- The ripple under 100 mVpp on VDDA meets the specification's 5 us, but it misses the
  0.5 us that the repair of the CTAT wells aimed at: 0.710, 0.921 and 0.433 us at tt,
  slow_cold and fast_hot in the CI run (four phases), and 0.620, 0.713 and 0.439 us over
  ten phases in ``make ripple-sweep`` (``doc/ripple_sweep.txt``, commit 9997db2). The held
  diodes of the CDM added 0.03 to 0.32 us of it, and the rest has not been traced.
- The startup_hold row reads 0.234 V at slow_cold against 0.3 V, because the drawn
  up-shifters release PRE_HV more slowly as VDDA passes 1 V.
- The drift of the CDM's held gates while conversions pause was not simulated.
