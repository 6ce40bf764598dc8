Design review
=============

The plan was read against the specification by reviewers who had only those two
documents. Each finding below was worked as a concrete case, the plan was changed,
and the table names the test or run that covers the case now. Figures in the failing
case column are those of the design review of the plan unless the
row names a run of this project. Runs are on the schematic unless a row says otherwise;
rows that name the CI run of the README simulate the extracted CDM, and no figure here
comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Level shifters stick at sf or ss, 0 °C, VDDL 1.08 V, VDDA 3.6 V, where the
       pull-down has only 0.23 to 0.28 V of overdrive against the cross-coupled PMOS.
     - serious
     - Cross-coupled PMOS of L = 10 um act as the current limit, hv pull-downs of
       4 um / 0.45 um. The pull-down sinks 15.7 times the PMOS current at the crossing.
     - The level bench at sf and fs, 0 °C, in ``make crossings`` (ratio 15.6 at sf, 3.6 V /
       1.08 V, ``doc/crossings.rst``), and every slow_cold row in CI.
   * - 2
     - QOUT came out inverted through a single hv inverter, so the sequencer saw an
       overrange after every frame.
     - serious
     - Non-inverting down-shifter (hv inverter on VDDL, then a VDDL inverter).
     - The conversion rows read the pulse at QOUT as well as at CMP and take the worse.
   * - 3
     - The frame after PRE starts at VR instead of the last trip point and is long by
       about 9 us, which tilts the end-point line by 0.8 % FS.
     - serious
     - The sequencer flags the frame after PRE not valid, and every bench discards it.
     - Every pulse bench through the valid flag; the startup bench prints the
       uncancelled frame beside the first valid one.
   * - 4
     - Ripple asynchronous to the frame doubles the trip error (2δ/slope), and a bench
       with a single rippled frame cannot see it.
     - serious
     - Budget of 2δ with δ at most 0.35 mV. The ripple bench moves the ripple phase from
       frame to frame (see case 19).
     - Row ``ripple`` at every corner.
   * - 5
     - CI time was undercounted about threefold with matched units as separate instances.
     - serious
     - Ratio arrays are one kit device with m= on each side; the clock is a digital source.
     - The measured time of one frame and of the whole CI run, in the README.
   * - 6
     - An overrange frame has no CMP fall of its own and was paired with the next frame's.
     - minor
     - Edges are paired inside one MS2-high window only; a window without a trip is
       reported as overrange.
     - Test ``overrange_*`` of ``tests/test_pulse_width.tcl``; the startup bench's
       overrange frame.
   * - 7
     - A second pulse after the trip while Cp sits within a millivolt of the threshold.
     - minor
     - Discharge latch in the CDM, armed while MS2 is low and cleared by the first CMP fall.
     - Row ``single_pulse`` of ``signoff/cdm.toml``: QOUT_HV stays low from 20 us after
       the trip to the end of the frame, at every corner on the extracted CDM.
   * - 8
     - DC benches read the discharge current through the comparator, whose input sits
       inside the hysteresis at VR.
     - minor
     - The offset bench holds Cp 0.3 V above VR with the latch set.
     - Row ``offset``.
   * - 9
     - Start-up did not start from zero; VR at 1.0 V with VDDA at 0 forward-biases the
       p+ of the PRE and dump gates.
     - minor
     - Every bench source ramps with the supplies, in both orders; the datasheet states
       VR at most VDDA + 0.3 V.
     - Row ``startup``.
   * - 10
     - Vos and VSEN leave their nominal windows at the corners (Vos 0.94 V at slow_cold,
       0.58 V at fast_hot with tap 3 held, in ``signoff sim signoff/pamtri.toml ctat`` at
       each corner, schematic; the review estimated 0.64 V at fast_hot).
     - minor
     - The loop and linearity benches take the measured Vos of each corner; the loop
       bench spans VIN 0.64 to 1.27 V.
     - Rows ``pm_*`` and ``inl``.
   * - 11
     - The VOS pin is high impedance; a 10 MΩ probe moves Tpw by 55 to 120 us.
     - minor
     - Stated in the README: VOS must not be loaded.
     - None needed.
   * - 12
     - hv gates at 3.6 V exceed the kit's 3.3 V VGS rating.
     - minor
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every rail-to-rail gate.
     - Device comments in ``spice/``.
   * - 13
     - The Imul copy leaves saturation at fast_hot with 30 mV input, where D2 carries
       about 3 nA a unit.
     - minor
     - D2 units of 0.5 um / 30 um keep VSG above 0.6 V.
     - Row ``inl`` at fast_hot, whose end-point line starts at 30 mV: 0.084 % FS in the CI
       run of the README (extracted CDM).
   * - 14
     - Phase margin read optimistic when the loop is broken at the OTA output.
     - minor
     - The loop is broken at the follower source into the OTA's feedback gate.
     - Rows ``pm_sensor``, ``pm_offset``, ``pm_discharge``.
   * - 15
     - The offset budget was taken at the typical Vos; at 0.94 V the 3σ reached 14.8 mV.
     - minor
     - R of 1319 um² in each converter, the Imul copy at 300 um² a device.
     - Row ``offset`` (30 samples at each corner).
   * - 16
     - Tap steps did not fit 0.7 to 0.9 V because a tap scales level and slope together.
     - minor
     - Eight equal taps over 0.7 to 0.9 V and a stack ratio of 3.41 ‰/K at tt
       (``signoff sim signoff/pamtri.toml ctat --corner tt``, schematic).
     - ``bench/block_ctat.spice`` (``make tap``).
   * - 17
     - The supply budget counted Imul twice.
     - minor
     - Budget corrected to 50 uA.
     - Row ``supply_current``.
   * - 18
     - The extracted CDM is never put back into the pulse benches, so a coupling from
       VDDA into Cp in the layout would pass the schematic rows.
     - serious
     - Every pulse bench simulates Magic's netlist of the drawn CDM with parallel units
       merged into one kit device with m= and shorted dummies dropped (``make extracted``,
       ``layout/merge.py``); every wiring capacitor is kept.
     - Every pulse row in CI, on the extracted CDM; the CI time in the README.
   * - 19
     - A ripple phase step of half a period repeats only two phases and can miss the
       worst one (an edge 5.5 us before the trip ends the pulse 5.5 us early at slow_cold).
     - serious
     - The ripple period is (2 ms - 2.5 us)/200, so the phase moves by a quarter period
       from frame to frame, and four rippled frames put the trip on both levels of the
       square and within a quarter period after each of its edges. Ten frames at 1 us
       steps gave at most 0.095 us (CI run of 785052f); they cost 48 CPU-minutes a run.
     - Row ``ripple`` at every corner (four rippled frames after a clean one).
   * - 20
     - Whole-circuit transients stop with a timestep too small at logic edges: every
       pulse bench at fast_hot at an MS2 fall, the ripple bench at every corner, and
       Icarus reports a time reversal after a step that ngspice rejected behind a clock
       edge.
     - serious
     - Analog breakpoints at both ends of every bridge ramp that can move MS1 or MS2, a
       breakpoint 2 ns before each clock edge, and ``trtol=1`` in the sign-off options.
       The tt conversion gives -0.21466 % FS with them and -0.21464 % FS without
       (``signoff sim signoff/pamtri.toml conversion --corner tt``, schematic).
     - Every transistor row has a figure at every corner in the CI run of the README, with
       no time reversal printed. The measures taken before the cause was known were each
       removed once in the fast_hot conversion; those not needed are gone
       (``doc/failures.rst``).
   * - 21
     - A waveform file was committed at the top of the tree.
     - minor
     - Removed; waveform files are ignored by git.
     - None needed.
   * - 22
     - DIS and DISB are both high for 13 to 17 ns at each MS2 edge, so both tail switches
       of the multiple-input converter were off and TAIL rose from 1.77 V to 3.51 V at
       fast_hot, which kicked Imul at the start of discharge.
     - serious
     - Each tail switch opens only when both select inputs deselect its pair
       (make-before-break, as the charge enable of the CDM).
     - ``bench/block_steering.spice`` with a real level shifter on MS2: TAIL moves by at
       most 4.3 mV at tt and fast_hot against 1.11 and 1.54 V before
       (``bench/block_steering.spice`` through ``signoff sim``, schematic, commit
       3652106), and
       at most 4 mV at every crossing (``doc/crossings.rst``).
   * - 23
     - Rows called mid-scale were not at mid-scale at the corners: the bias of the
       reference electrode was the tt value, so the benches ran at about 84 mV of input at
       slow_cold and 255 mV at fast_hot. The linearity and offset benches built VSEN from
       an ideal copy of VOS, which also cancelled any disturbance on VOS.
     - serious
     - Every pulse bench stops at 60 us, sets the sensor input 165 mV above the VOS of the
       same run and resumes. The drift bench holds the bias found at 27 °C. The linearity
       and offset benches drive VSEN from a plain source through 1 kΩ.
     - Rows ``conversion_*``, ``startup``, ``ripple``, ``supply_*``, ``inl`` and ``offset``
       at every corner; each pulse window prints its input (165.0 mV at every corner in
       the CI run of the README).
   * - 24
     - The CTAT stack relies on isolated p-wells that the schematic did not show. With the
       stack bodies on VSSA the taps sit at 0.90 to 1.16 V and no pulse comes out at
       pH 6.6.
     - serious
     - An ``isolbox`` for the wells of xs1 and xs2, ring on VDDA. The taps move by at most
       1 uV. The ring couples VDDA ripple into the stack (see ``doc/failures.rst``).
     - ``signoff sim signoff/pamtri.toml ctat`` at every corner (tap 3 at 0.7857, 0.9392
       and 0.5780 V, schematic, commit 45e5034); row ``ripple``; the README states that
       the drawn stack needs the wells.
   * - 25
     - The offset bench's transient fed no figure and stopped one sample at tt.
     - minor
     - Removed. The discharge latch state it set is not needed by the two charge-current
       operating points.
     - Row ``offset``, 30 samples at each corner, none voided.
   * - 26
     - Nothing showed that logic switching stays out of the pulse, and VSSA and VSSL
       returned to ground through separate resistors.
     - serious
     - Benches ``clock_noise`` and ``clock_quiet``: the discarded frame and one valid frame
       at tt, with and without the stdcell clock chain toggling on VDDL, VSSA and VSSL
       joined through 0.3 Ω and 1 nH (about 1 mm of bond wire and a package and board
       return).
     - ``make clock-noise`` outside CI: Tpw moves by -0.002 us with the chain (circuits
       of commit c702ad5, schematic blocks and the extracted CDM, 77 CPU-minutes).
   * - 27
     - Statements that were no longer true: the clock tree said to stay in the conversion
       bench, rows 7 and 13 naming checks that judged nothing or gave no figure, Tsw
       called exact, and two different run times a frame.
     - minor
     - Corrected. Row 7 is now judged by ``single_pulse``; row 13's row has a figure at
       fast_hot.
     - This document, ``doc/failures.rst`` and the README as of this revision.


Review of the first release
---------------------------

The first release was reviewed in the same way. Its findings are numbered 26 to 32 in that
review's own list, which is separate from rows 26 and 27 above. Runs named "CI" are the CI
run of commit c702ad5, with which these findings were closed (schematic converters and
CTAT, extracted CDM). The README gives the figures of the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The charge and discharge outputs were single units near 10 nA in weak inversion.
       Thirty samples of the drawn CDM at tt read -4.6 and +4.1 % FS as mean and 3 sigma.
     - serious
     - D1 and the copy into ISEN of 2400 um² each, charge units of 1.5 um / 90 um, and
       the discharge in two stages (Imul/10 from one finger of D1, then 20:1 of
       1 um / 100 um units), all in common centroid in the redrawn layout.
     - Locked row ``cdm_conversion_mismatch`` in CI (30 samples on the merged extracted
       CDM at tt); bench ``ratio`` (DC sigma of each ratio, 30 samples in seconds);
       ``make model-mismatch`` for the whole chain (model, 1000 draws); the datasheet's
       calibration note.
   * - 27
     - The n-well rings of the CTAT stack's isolboxes sat on VDDA and made every rippled
       frame late by 1.15 to 1.70 us at tt.
     - serious
     - Each ring on the drain of its own stack device, where the ripple does not reach,
       after a trial on RING (VDDA through 1 MΩ and 5 pF) that still passed part of the
       ripple (``doc/failures.rst``). The ring-to-well junctions stay reverse-biased by at
       least 0.32 V and the lower well at least 0.32 V above the substrate at every
       corner, and the taps are unchanged to 2 uV (``signoff sim signoff/pamtri.toml ctat
       --corner C`` on the circuits of commit c702ad5).
     - Row ``ripple`` at every corner in CI (met; the 0.5 us aim is missed at tt and slow_cold, 0.507 and 0.576 us);
       ``make ripple-sweep``; the ctat bench prints the wells' bias.
   * - 28
     - A power-up at tap code 0 and 40 °C stopped with a timestep too small in the upper
       isolbox, and MS2 at the CDM went high while VDDL ramped.
     - serious
     - Each up-shifter senses VDDL on VDDA and, with VDDA up before VDDL, holds its
       outputs low until VDDL passes 0.74 to 0.91 V. When the two supplies ramp up
       together the hold fails: it releases at a lower VDDL, and RESET asserted from
       power-up is the rule for every order. The stopped power-up was not reproduced on
       any ring tie (``doc/failures.rst``), so no circuit change was made for it.
     - Rows ``startup_hold`` (whole circuit) and ``shifter_hold`` (shifter alone) at every
       corner in CI, the planted case ``circuit_shifter_hold``, and ``make power-up``
       (32 runs at tt, all completed and settled).
   * - 29
     - The loop bench never ran at the lowest Vos (0.578 V at fast_hot).
     - minor
     - The loop bench takes VOS from the CTAT generator at each corner, and runs the
       sensor 30 and 300 mV above it and the multiple-input loop on the lowest and
       highest taps.
     - Rows ``pm_sensor``, ``pm_offset`` and ``pm_discharge`` at every corner in CI; the
       planted case ``circuit_miller_side``.
   * - 30
     - IBIAS and ICTAT are ideal sources on the rippled VDDA, and Tpw moves by about 2 us
       for 1 % of ICTAT.
     - minor
     - The datasheet gives the accuracy, supply rejection and temperature coefficient that
       each must have.
     - Bench ``bias_sources`` at every corner (Tpw change for 1 % of each, circuits of
       commit c702ad5).
   * - 31
     - The clock-noise figure came from an older sequencer, the offset row was marked
       schematic although its runs use the drawn CDM, and a one-point calibration was
       asked for, which leaves the gain error.
     - minor
     - ``make clock-noise`` rerun, every figure of the README and datasheet names its run
       and netlist, and the datasheet asks for a two-point calibration.
     - The README and ``doc/datasheet.rst`` as of this revision.
   * - 32
     - The ripple bench stepped the phase by a quarter period over four frames only.
     - minor
     - ``make ripple-sweep`` runs ten rippled frames at about 1 us steps of phase at each
       corner, outside CI.
     - ``make ripple-sweep`` on the circuits of commit c702ad5: 0.463, 0.449 and 0.295 us
       at tt, slow_cold and fast_hot (``doc/ripple_sweep.txt``), against 0.507, 0.576 and 0.400 us in the
       ripple bench of the CI run. The 1 us steps do not land on every phase of the
       bench, so neither figure bounds the other.
   * - 33
     - The discharge mirror's input D3 follows Imul/10, which steps from Vos/(10R) to
       Vdsg/(10R) when MS2 rises. Its long gates and the Imul node settle over 10 to 15 us,
       so the discharge starts up to 2.7 times too strong and the pulse loses 3.7 to 8.8 us
       against the settling budget of 2 us.
     - serious
     - The follower's current is steered to an offset diode while MS2 is low and to a
       discharge diode while it is high. Each diode holds its gate while the other is fed,
       and the copy into D3 holds a gate of its own, so neither mirror steps at MS2. The
       cdm bench prints the lost time, and the model carries it as a term fitted from the
       free CDM run.
     - Row ``cdm_settling`` of ``signoff/cdm.toml`` at every corner (at most ±2 us), rows
       conversion_typical and model, and ``make conversion-mismatch`` (16 samples at tt,
       ``doc/conversion_mismatch.txt``).
   * - 34
     - The uncalibrated yield of the datasheet was centred on the model, which left out the
       settling, while the transistors read -0.90 % FS at mid-scale.
     - serious
     - ``make model-mismatch`` rerun with the settling in the model, and the fractions of
       dice outside ±3 % FS restated.
     - ``doc/mismatch_model.csv`` and the datasheet's section on mismatch and calibration.
   * - 35
     - The one-finger Imul/10 copy sat at the end of D1's second row, about 185 um from
       D1's centroid.
     - minor
     - The discharge diode is drawn in three rows of half-width fingers with its
       two-finger copy at the centre of the middle row. The kit's mismatch models hold no
       gradients, so no simulation shows what the placement gains.
     - LVS of ``signoff/cdm.toml`` (the copy and the diode as drawn).
   * - 36
     - No LVS covers the CTAT's isolbox rings, which the kit's deck leaves on unnamed nets.
     - minor
     - ``layout/extract.py`` prints the nets of each isolbox's p-well, ring and substrate
       and writes them at the head of its netlist.
     - ``tests/test_extract.py`` in ``make test`` (rings on STACK and MID2, as the
       schematic's xiso1 and xiso2), beside the 'tool:' row of ``signoff/pending``.
   * - 37
     - The loop bench drove both loops' test sources in one AC run, so each loop gain held
       a little of the other's injection.
     - minor
     - One loop is driven at a time.
     - Rows pm_sensor, pm_offset and pm_discharge at every corner. At tt the margins moved
       by at most 0.012° (``signoff sim signoff/pamtri.toml loop``).
   * - 38
     - Stale comments on the CDM's fingers and on the discharge units' settling, and a
       settling budget in the plan that the design did not meet.
     - minor
     - The comments are corrected with the redesign of finding 33, and the settling now has
       a row of its own.
     - ``spice/pamtri_cdm.spice``, ``signoff/pamtri.toml`` and row ``cdm_settling``.
