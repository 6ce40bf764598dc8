Crossings
=========

The locked corners pair slow transistors with cold, low supply and slow passives, and fast
transistors with hot, high supply and fast passives. The specification's ranges also allow
the crossings between them, so each block's short testbench is run once more at the
corners below, outside CI, by ``make crossings``. The configuration is
``crossings/crossings.toml``. It has the same library and simulator options as
``signoff/pamtri.toml``, includes no limits file and judges no row, so every figure is
read against the specification by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA (V)
     - VDDL (V)
     - Temperature (°C)
     - Resistors and capacitors
     - Testbenches
   * - ss_cold
     - ss
     - 3.0
     - 1.08
     - 0
     - typical
     - all
   * - ff_hot_low
     - ff
     - 3.0
     - 1.08
     - 70
     - typical
     - all
   * - ss_fast_passives
     - ss
     - 3.0
     - 1.08
     - 0
     - bcs
     - all
   * - ff_slow_passives
     - ff
     - 3.6
     - 1.32
     - 70
     - wcs
     - all
   * - sf_cold
     - sf
     - 3.6
     - 1.08
     - 0
     - typical
     - level shifters
   * - fs_cold
     - fs
     - 3.0
     - 1.08
     - 0
     - typical
     - level shifters

Every figure below is from the schematic. ``make crossings`` calls ``signoff sim
crossings/crossings.toml BENCH --corner CORNER`` for each testbench and corner and keeps
each log in ``build/crossings/``. The CDM and loop tables are from its run on commit
59d5767 (2.6 minutes of wall time and 2.9 CPU-minutes), and the other tables from its
earlier run on commit 894c567, except where a table names its own run. Several blocks have
changed since those earlier runs, so their tables are not current. The run on 59d5767
covered every block: all 36 runs completed, and the figures that carry a limit were read
from its logs (up-shifter flipping at every corner with a pull-down to load ratio of 15.8
to 46.4, its hold at most 1.1 mV, VOS 0.705 to 0.862 V, each bias output within
0.001 % of 1 uA, the CDM's error within -0.43 % FS and every loop margin at least 74.3°). Every block works at every crossing, and no limit of the
specification is missed, so no block was changed for the crossings.

Bias network
------------

``bench/block_bias.spice`` feeds 1 uA into IBIAS and loads each output with the reference
diode of the block that it biases.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - BSEN, BDUAL, BCDM current (uA)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - VDS of the BSEN cascode (V)
     - 0.82
     - 1.10
     - 0.82
     - 1.70
   * - VDS of the BSEN sink (V)
     - 1.07
     - 0.94
     - 1.07
     - 0.94
   * - BSEN change from 3.0 to 3.6 V (%)
     - 0.0005
     - 0.0005
     - 0.0005
     - 0.0005

V-I converters
--------------

``bench/block_vi.spice`` holds the sensor input at 0.95 V, Vos at 0.80 V through 450 kΩ and
Vdsg at 0.3 V, loads both outputs with the diodes of the charge-discharge module and steps
SEL with ideal 50 ns edges. The current errors are taken against 150 kΩ, so they follow the
rhigh corner and cancel in the pulse width, which uses one resistor value for every current.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Isen at 0.95 V (uA)
     - 5.953
     - 6.997
     - 7.934
     - 5.599
   * - Imul on Vos (uA)
     - 5.013
     - 5.892
     - 6.681
     - 4.715
   * - Imul on Vdsg (uA)
     - 1.880
     - 2.209
     - 2.505
     - 1.771
   * - Loop error, sensor (mV)
     - -0.066
     - -0.084
     - -0.066
     - -0.081
   * - Loop error, Vos (mV)
     - -0.070
     - -0.089
     - -0.070
     - -0.085
   * - Loop error, Vdsg (mV)
     - -0.093
     - -0.117
     - -0.093
     - -0.104
   * - Loop error, sensor at 1.27 V (mV)
     - -0.061
     - -0.077
     - -0.061
     - -0.075
   * - Follower gate headroom at 1.27 V (V)
     - 0.69
     - 0.83
     - 0.67
     - 1.45
   * - Settling of Vos to 0.1 mV after SEL falls (us)
     - 3.27
     - 3.56
     - 3.52
     - 4.26
   * - Tpw cost of the Vos to Vdsg step (us)
     - 1.04
     - 1.18
     - 1.01
     - 1.23
   * - VDDA current of both converters and bias (uA)
     - 13.0
     - 13.0
     - 13.0
     - 13.0

``bench/loop.spice`` gives the phase margins of the specification's rows (at least 55°).
Each loop drives the charge-discharge module as in the readout. The figures are from
``signoff sim crossings/crossings.toml loop --corner C`` in ``make crossings`` on commit
59d5767 (schematic), with the CDM's DIS and DISB both high, so that none of its gates is
held in the DC solution.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Phase margin, sensor loop (°)
     - 92.3
     - 83.7
     - 81.3
     - 92.1
   * - Phase margin, loop on Vos (°)
     - 83.6
     - 76.8
     - 74.3
     - 83.7
   * - Phase margin, loop on Vdsg (°)
     - 91.8
     - 83.9
     - 81.7
     - 91.7
   * - Unity-gain frequency, loop on Vos (kHz)
     - 336
     - 286
     - 359
     - 267

Tail steering
-------------

``bench/block_steering.spice`` drives SEL and SELB of the multiple-input converter from a
level shifter on a stdcell driver, so both are high together at each MS2 edge as in the top
level. Vos comes from the CTAT generator at the held tap, and IMUL is loaded with D1 and its
two copies. The tail excursion is the rise of TAIL above the higher of its two settled
values. The Tpw cost is the charge that IMUL delivers after MS2 rises beyond its settled
discharge current, expressed as time at that current.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - SEL and SELB both high, MS2 rising (ns)
     - 16.6
     - 17.3
     - 16.5
     - 13.7
   * - TAIL excursion, MS2 rising (mV)
     - 0.08
     - 0.26
     - 0.10
     - 0.42
   * - TAIL excursion, MS2 falling (mV)
     - 1.1
     - 1.8
     - 4.0
     - 0.3
   * - Peak IMUL after MS2 rises (uA)
     - 12.6
     - 7.4
     - 14.1
     - 6.9
   * - IMUL settled on Vdsg (uA)
     - 1.880
     - 2.209
     - 2.505
     - 1.771
   * - IMUL settling to 0.1 mV after MS2 rises (us)
     - 4.50
     - 3.52
     - 3.21
     - 4.85
   * - IMUL settling to 0.1 mV after MS2 falls (us)
     - 3.69
     - 3.22
     - 3.82
     - 3.26
   * - Drop of VOS after MS2 rises (mV)
     - 166
     - 100
     - 166
     - 113
   * - VOS settling to 0.1 mV after MS2 falls (us)
     - 3.13
     - 3.08
     - 3.31
     - 3.07
   * - Tpw cost of the step at MS2 rising (us)
     - 1.35
     - 0.50
     - 1.29
     - 0.55

VOS drops when MS2 rises because the Vos pair's source falls as the discharge pair takes a
share of the tail, and its gate follows through the gate-source capacitance. The Vos pair
is deselected until MS2 falls, and VOS has settled again 3.3 us after that, well inside the
100 clock periods before the next charge phase.

CTAT generator
--------------

``bench/block_ctat.spice`` runs the generator on 1 uA, with a PMOS gate standing for the
input of the multiple-input converter on VOS. The figures are for the held tap (code 3). The slope
is taken from 10 to 50 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Stack current (uA)
     - 1.26
     - 1.46
     - 1.03
     - 1.57
   * - Vos at the corner temperature (V)
     - 0.933
     - 0.587
     - 0.921
     - 0.592
   * - Vos at 27 °C (V)
     - 0.862
     - 0.705
     - 0.850
     - 0.710
   * - Slope (mV/°C)
     - -2.713
     - -2.650
     - -2.736
     - -2.642
   * - Slope over level at 27 °C (‰/K)
     - -3.15
     - -3.76
     - -3.22
     - -3.72
   * - VDDA current (uA)
     - 3.00
     - 3.01
     - 3.00
     - 3.01

The level moves with process as it does at the locked corners, because the tap is chosen
once at tt and held. The slope stays within 0.06 mV/°C of the -2.7 mV/°C of the ISFET.

Level shifters
--------------

``bench/block_level.spice`` drives an up-shifter from a stdcell buffer on VDDL, loads each
output with a 5.6 um cap_cmim (about 50 fF), and feeds OUT back through the down-shifter into
a stdcell buffer. Delays are from the up-shifter's input at half of VDDL to the output at
half of its rail. The current ratio
is that of the pull-down to the cross-coupled PMOS at the moment the latch flips, which must
be at least 3.

With VDDA up first, each up-shifter holds OUT low and OUTB high until VDDL is high enough
to drive its latch.
``bench/block_hold.spice`` ramps VDDA and then VDDL as the startup bench does, with one
input asked high from the start and one low. The release is the VDDL at which the first
one's OUT passes half of VDDA. The highest OUT while held is read while VDDA is above 1 V
and VDDL below 0.6 V. The idle VDDA current is that of the hold's sense stage.

The shifter gained the hold after the run of ``make crossings`` named above, so this table
comes from ``signoff sim crossings/crossings.toml level`` and ``hold`` at each corner on
commit 9dc8a37 (schematic). Before the hold, the delays were up to 0.3 ns shorter, the
ratios up to 0.7 lower and the idle VDDA current under 0.01 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
     - sf_cold
     - fs_cold
   * - OUT rising (ns)
     - 1.09
     - 0.78
     - 1.06
     - 0.57
     - 0.96
     - 0.80
   * - OUT falling (ns)
     - 17.9
     - 18.2
     - 17.8
     - 14.4
     - 13.3
     - 16.0
   * - Up and down, rising (ns)
     - 1.17
     - 0.83
     - 1.14
     - 0.60
     - 0.98
     - 0.86
   * - Up and down, falling (ns)
     - 19.9
     - 20.1
     - 19.8
     - 15.9
     - 15.0
     - 17.9
   * - Pull-down over PMOS current
     - 19.2
     - 35.0
     - 19.2
     - 46.4
     - 15.8
     - 30.3
   * - Levels within 10 % of the rails
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Idle VDDL current (nA)
     - 0.015
     - 8.3
     - 0.015
     - 10.4
     - 0.17
     - 0.09
   * - Idle VDDA current (nA)
     - 121
     - 126
     - 121
     - 197
     - 301
     - 129
   * - VDDL at release of the hold (V)
     - 0.85
     - 0.74
     - 0.85
     - 0.81
     - 0.91
     - 0.79
   * - Highest OUT while held (mV)
     - 1.0
     - 0.02
     - 1.1
     - 1.0
     - 1.1
     - 0.8

A falling output follows the slow flip of the current-limited latch, which is why SEL and
SELB (and CHG and CHGB) are both high for 13 to 18 ns at each edge.

Charge-discharge module
-----------------------

``bench/block_cdm.spice`` feeds the module with bench currents at mid-scale (1 uA of
difference current, 2 uA of discharge current). A short frame after the precharge leaves
Cp at the comparator's trip, and the pulse of the frame that follows is read. This table
is from ``signoff sim crossings/crossings.toml cdm --corner C`` in ``make crossings`` on
commit 59d5767 (schematic, with the held offset and discharge diodes; the drawn CDM is judged
in ``signoff/cdm.toml``). The lost time is Cp's settled discharge slope extrapolated back
to MS2 rising, positive when the discharge starts too strong.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Tpw (us, 500 expected)
     - 495.69
     - 498.90
     - 495.71
     - 498.80
   * - Error (% FS)
     - -0.431
     - -0.110
     - -0.429
     - -0.120
   * - Lost time at MS2 rising (us)
     - 0.64
     - 0.61
     - 0.64
     - 0.48
   * - Cp swing (mV)
     - 250
     - 250
     - 277
     - 227
   * - Lowest ISEN (V)
     - 1.96
     - 2.12
     - 1.96
     - 2.72
   * - Lowest IMUL (V)
     - 1.88
     - 2.06
     - 1.88
     - 2.66
   * - VSG of D2 (V)
     - 0.93
     - 0.76
     - 0.93
     - 0.76
   * - VDDA current of the module less the bench currents and IBIAS, from 0.1 ms before the frame to its end (uA)
     - 4.14
     - 4.13
     - 4.16
     - 4.14
   * - QOUT after the trip (nV)
     - 0.01
     - 33
     - 0.01
     - 53
