Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the
fix that is now in the design. Every figure is from the schematic, except in the sections
on the layouts, on the model and logic testbenches and on the whole circuit, which say
where their figures come from. Each
comes from a run of the revision of its time and was not run again on this one. Where an
entry names its run, the figure is from that run; the others are from the section's block
bench (``bench/block_vi.spice``, ``bench/loop.spice`` for phase margins,
``bench/block_cdm.spice``, ``bench/block_ctat.spice``, the sequencer's Icarus bench) or from
a whole-circuit bench of ``signoff/pamtri.toml`` at the corner given, and the exact run was
not recorded. The figures of this revision are in the README.

Multiple-input and sensor V-I converters
----------------------------------------

Offset sigma at the budget limit
   An 8 um / 10 um input pair on 4 um / 20 um loads gave 1.3 to 1.5 mV of offset
   sigma, because the load's gm was close to the pair's. Pairs of 16 um / 10 um on
   4 um / 40 um loads give 0.66 to 0.78 mV at slow_cold.

Phase margin too low at fast_hot
   The larger pair raised gm, and with 2 pF and 60 kΩ of compensation the offset loop
   fell to 56.6° at fast_hot, where rhigh is low. 2.9 pF with 70 kΩ gives at least
   67.5°. A 120 kΩ nulling resistor made a plateau near the unity crossing at
   slow_cold, and 80 kΩ slowed settling to 5.6 us.

Load diodes reversed in the block bench
   The PMOS diodes standing for the charge-discharge module were wired with drain and
   source swapped, so Isen read zero. They now have drain and gate on IOUT.

Tail steering broke before it made
   A level shifter's rising output leads its falling one, so DIS and DISB were both high
   for 13 to 17 ns at each MS2 edge, both PMOS tail switches were off, and TAIL rose to
   3.25 V at tt and 3.51 V at fast_hot. Each switch now opens only when both inputs
   deselect its pair, so both are on during the overlap, and TAIL stays within 4 mV
   (``bench/block_steering.spice`` at tt and fast_hot).

Charge-discharge module and comparator
--------------------------------------

ISEN headroom in the discharge phase
   With 1 um / 5 um cascodes on D2, the units went into triode while D2 carried
   Isen - Idsg (up to 5.3 uA), and ISEN fell to 1.54 V at slow_cold. Cascodes of
   2 um / 2 um keep ISEN at 1.83 V.

Imul copy out of saturation at fast_hot
   D1 and its copies at 20 um / 15 um needed 0.42 V to saturate against 0.63 V
   available. 30 um / 10 um (still 300 um²) need 0.30 V and cut the copy error at
   30 mV from 0.18 % to 0.12 %.

Too much comparator hysteresis
   A cross-coupled load at 1.1 times the diodes gave ±5 mV. At 1.05 times it is
   ±2.7 mV.

Timestep too small behind the supply resistor
   A VDDA node behind the 1 Ω bench resistor with only device capacitance stopped the
   transient. Every bench now has 10 pF of pad capacitance behind the resistor.

Overlapping CHG and CHGB shorted Cp to VR
   A level shifter's rising output leads its falling one, so CHG and CHGB were both high
   for about 15 ns at each edge. At MS1 falling both charge steering NMOS were on, Cp
   (1.27 V) was tied to VR for that time and lost about 8 mV, and the pulse came out
   -1.70 % FS short at tt. The charge gates now follow a local enable, CHG and not CHGB,
   which gives -0.23 % FS on the same bench.

Charge-discharge module layout
------------------------------

Figures in this section come from the extracted CDM (Magic's netlist of ``layout/cdm.py``)
in ``signoff sim signoff/cdm.toml cdm`` at tt, on the layout commits of their time.

Comparator pair in the wrong well
   The input pair has its body on its tail, but it was first placed in the n-well on VDDA,
   so LVS did not match. The pair now sits in an n-well of its own, tied to the tail.

Charge sharing on the steering nodes
   chgout, dsgout and chgmid were first routed through the array spines, about 80 fF
   each, and the block read 0.8 % FS below the schematic because that charge was shared
   into Cp at each steering edge. Local routing brings them to 20, 14 and 0.5 fF.

Cascodes drawn in wide fingers
   Drawing the cascodes as 10 um fingers while each mirror unit stayed small moved the
   error by about 0.6 % FS. Each mirror unit now has its own cascode unit at the
   schematic's size beside it.

Sampling capacitor over the MIM size limit
   A single MIM may be at most 5625 um2, so Cp is four plates of 57.7 um square. LVS
   compares perimeter as well as area, so the schematic carries ``m=4``.

Latch-up spacing in the charge columns
   LU.a failed once the charge columns grew past about 40 um between well ties. The
   column pitch was tightened.

Mirror ratios under mismatch
   The charge output was one 0.5 um / 30 um PMOS and the discharge output one 1 um / 20 um
   NMOS, each near 10 nA in weak inversion, and the 3 nm width spread is large on a 0.5 um
   unit. The copy of Imul into ISEN counts 2.7 times at mid-scale. Thirty samples at tt
   read -4.6 and +4.1 % FS as mean and 3 sigma (``signoff sim signoff/cdm.toml cdm --corner
   tt --samples 30``, commit b994b85). D1 and the copy into ISEN are now 2400 um² each at
   the same W/L, the charge units 1.5 um / 90 um, and the discharge is made in two stages. A
   one-finger copy of D1 gives Imul/10, and a 20:1 mirror of 1 um / 100 um units takes it
   to Imul/200. The same run now reads -2.44 and +0.85 % FS (``signoff run
   signoff/cdm.toml``). Longer discharge units match better but settle too slowly when
   Imul steps down at the start of the discharge. On the schematic, 160 um units moved
   the error by -1.05 % FS and 100 um units by -0.45 % FS.

Discharge mirror settling at MS2 rising
   D3 carried a copy of Imul/10, which steps from Vos/(10R) to Vdsg/(10R) when MS2 rises.
   Its 100 um gates and the Imul node settled over 10 to 15 us, so the discharge started
   up to 2.7 times too strong and the pulse lost 6.80, 6.62 and 7.18 us at tt, slow_cold
   and fast_hot (Cp's settled slope extrapolated back to MS2 rising on the extracted CDM of
   commit 3771ada). The follower's current is now steered to an offset diode while MS2 is
   low and to a discharge diode while it is high, each holding its gate while the other is
   fed, and the copy into D3 holds a gate of its own, so neither mirror steps. The cdm
   bench now prints the lost time (``cdm.settling_us``), and the extracted CDM reads
   -0.20, -0.06 and -0.49 us (``signoff sim signoff/cdm.toml cdm --corner C --samples 0``,
   commit c19a1bc).

Held gate followed its diode's channel
   In the first version of the steering each hold switch joined its diode's gate to its
   drain. The held discharge diode's gate read 63 mV high at the next MS2 rising, and the
   copy into D3 carried 56 % of its current through the hold, so the discharge started
   weak (-0.97 us, schematic, ``signoff sim signoff/cdm.toml cdm --corner tt --schematic
   --samples 0``). With the switch taken to IMUL the gate still rose by 64 mV at the
   moment of the hold. A held diode's drain rises to VDDA, the diode leaves saturation, and
   its floating gate follows the channel until the drain comes back. The copy into D3 now
   has its own gate behind a third switch, which stays put through the hold (+0.68 us,
   schematic, same bench).

Latch-up spacing across long channels
   The middle of a 60 um charge unit was 30 um from its column's well tie, and LU.a
   failed. Four rows of well ties now cross the charge array, placed symmetrically about
   the output unit.

Held copy gate coupled to the swinging drain
   In the first drawing of the discharge diode the held copy gate's Metal3 track ran beside
   dsgdrain's along the row, with 42 fF between them. dsgdrain swings by about a volt when
   the diode is held, which moved the copy gate by 56 mV and the copy's current by -40 %
   through the hold (extracted CDM, ``signoff sim signoff/cdm.toml cdm --corner tt
   --samples 0``). The copy's switch now sits at the end of its row and its track above a
   VDDA track, which leaves 0.5 fF, and the lost time at tt went from -0.48 to -0.20 us.

Converter layout
----------------

Dummy resistors tied through the substrate only
   LVS found a device that reached the rest of its net only through the well or
   substrate. The lower ends of the resistor array's dummies went to a tie strip that met
   VSSA only through the substrate, because a resistor's body conducts nothing. A closed
   ring of substrate ties round the array now joins the upper and lower strips in Metal1.

Repeated device names in the merged netlist
   The resistors that ``layout/merge.py`` keeps as drawn carried Magic's names (X3, X7 and
   others), which the merged groups also used. It was seen in the netlist before any run.
   Kept devices are now numbered after the groups.

Scattered loop gain on the extracted converters
   On the extracted cell the loop bench's gain jumped by up to 20 dB from one frequency
   point to the next above about 200 kHz, and the offset loop read 50.6° at slow_cold
   against 87.3° once mended (``signoff sim signoff/converters.toml loop --corner
   slow_cold`` on the working tree after commit d41591e, extracted). Leaving out any handful of the smallest wiring capacitors
   changed the figure, so the AC solution was ill-conditioned: the 1 F capacitor of the
   loop break stood against resistor bodies that Magic leaves as nets tied to ground
   through 1e15 Ω. The break capacitor is now 1 uF, which still drives only a gate, and
   ``layout/merge.py`` drops the resistor bodies, whose capacitance to the substrate the
   kit's rhigh model already holds (395 fF of the converters' 1442 fF). The schematic's
   margins did not move.

CTAT generator
--------------

Slope-to-level ratio too low
   Stack devices of W/L 2 to 100 at 1 uA were too strongly inverted and gave 1.7 to
   2.3 ‰/K. About 1 nA a square (W/L 1500) gives 3.41 ‰/K.

Stack starved by the string
   With ICTAT fed straight into the stack, the 1.8 MΩ string took 0.73 uA (0.97 uA at
   bcs rhigh). A 1:2 mirror puts 2 uA into the top of the stack.

Offset voltage moved with VDDA
   With mirror L of 4 um, Vos moved 1.7 mV/V, about 3.3 us of Tpw from 3.0 to 3.6 V.
   L of 20 um brings it to 0.28 mV/V.

Supply ripple through the isolated wells of the CTAT stack
   With xs1 and xs2 in isolated p-wells (the kit's isolbox) whose n-well rings were on
   VDDA, about 3 pF of ring-to-well junction coupled every edge of the 100 mVpp square
   ripple into the stack's middle nodes, and every rippled frame came out 1.15 to 1.70 us
   late at tt (1.55 to 1.89 us over the corners). Three ties of the rings were tried,
   each with ``signoff sim signoff/pamtri.toml ripple`` (four rippled frames, blocks as
   schematics, CDM extracted).

   1. Each ring on the drain of its own device (STACK and MID2), with the first release's
      CDM: the wells no longer saw the ripple, and the bench gave 0.415 us at tt and
      0.515 us at slow_cold, exactly what the stack gives with no wells at all.
   2. Both rings on RING, VDDA through about 1 MΩ and 5 pF: 0.379, 0.390 and 0.312 us at
      tt, slow_cold and fast_hot with the first release's CDM, but 0.458, 0.959 and
      0.372 us with the redesigned CDM (CI run of commit 7ca56e7), and 0.392, 0.605 and
      0.280 us over ten phases in ``make ripple-sweep`` on the same tree. A first-order
      low-pass of 1 MΩ and 5 pF passes about a third of a 100 kHz ripple, and it slowed VOS after power-up,
      which was still 0.16 mV (tt) and 0.41 mV (slow_cold) from its final value at 60 us,
      when the pulse benches trim the sensor.
   3. With the redesigned CDM at slow_cold, the rings on the drains gave 0.576 us, and
      the rings on an ideal clean source gave 0.574 us, with the same frames to 0.01 us
      (scratch copies of the tree of commit 7ca56e7). At tt and fast_hot the drains gave
      0.507 and 0.401 us.

   The rings are back on the drains, where the ripple does not reach the wells and VOS
   settles as with the rings on a clean source (the same sensor trim at 60 us to
   0.001 mV): the ring-to-well junctions are reverse-biased by the
   devices' own gate-source voltages (at least 0.32 V at fast_hot) and the lower well sits
   at least 0.32 V above the substrate (``bench/block_ctat.spice``). In the CI run of
   commit c702ad5 the bench gives 0.507, 0.576 and 0.400 us at tt, slow_cold and fast_hot,
   and ``make ripple-sweep`` 0.463, 0.449 and 0.295 us over ten phases. What remains
   comes from outside the wells, because an ideal ring gives the same; its path has not been traced, and it misses the 0.5 us that the repair aimed
   at (the specification's limit is 5 us).

CTAT generator layout
---------------------

Resistor pieces off the grid
   The string is drawn as bars of at most 48 um, and xrbot split evenly into seven gave a
   length off the 5 nm grid, so DRC flagged the poly, contacts and implants of those bars.
   Piece lengths are now rounded to the grid.

Pins wider than their Metal3 tracks
   The MID2 and MID1 pins were wider than their 0.2 um Metal3 tracks, and the padded label
   left a notch (Pin.f_M3, M3.b). The labels now sit on the via square of the track.

No operating point on the extraction
   Magic gives each rhigh body a net that only capacitors reach, and ngspice stopped on a
   singular matrix. ``layout/extract.py`` ties such nets to ground through 1e15 Ω, as
   signoff does for Magic's netlists, and ``layout/merge.py`` now drops them.

Comments that ngspice cannot read
   Magic writes ``$ **FLOATING`` after some capacitors in its netlist, which ngspice
   refused. ``layout/extract.py`` strips them.

Vos moved by the contact heads of the bars
   Splitting xrtop into four bars and xrbot into seven added contact heads of about 320 Ω
   a pair, unevenly along the string, and the extracted Vos rose 0.17 mV at tap 3 and
   0.29 mV at tap 0 at tt (ctat bench on commit cee02d5, extracted). Each piece is shortened by 0.108 um for each added pair of
   heads, which brings every tap within 0.02 mV of the schematic at tt. The drawn lengths
   are 0.17 % and 0.2 % short, inside the 1 % that LVS allows.

Sequencer
---------

A frame started part-way through a charge phase after reset
   The SW synchroniser was cleared to low by RESET, so the sequencer armed at once and
   raised MS1 with SW already high when RESET fell mid-frame. The frame after reset then
   charged for 0.19 ms instead of 0.5 ms. The synchroniser now takes SW as high out of
   reset, so a frame starts only at a genuine rising edge. The Icarus bench checks that
   MS1 rises only with SW.

Overrange count two short
   When the hold ends, the last QOUT samples are still in the synchroniser, so an
   overrange frame read 348 counts against Tpw / 4 us = 349.18. Because an overrange QOUT
   stays high until MS2 falls, the samples still in the synchroniser are now counted as
   high when the synchronised QOUT is high at the end of the hold. The logic bench checks
   every count within one of the model's Tpw.

Reset released asynchronously
   RESET cleared every register directly, so a release close to a clock edge could break
   recovery in silicon, although the port budget of the flow passed. A two-stage reset
   synchroniser now releases the registers on a clock edge, and PRE follows the
   synchronised reset. The conversion at tt gave the same figure before and after
   (-0.292 % FS, ``signoff sim signoff/pamtri.toml conversion --corner tt``, extracted CDM).

Model and logic testbenches
---------------------------

These entries are from the Icarus testbenches of the model and the sequencer, and from
the model bench (``signoff sim signoff/pamtri.toml model --corner tt``).

Discharge ratio read after DIS fell
   The model bench averaged the discharge current with Cp high over 100 to 110 us, after
   DIS had fallen at 100 us, so the ratio came out as 8.8 and every frame of the model
   overran. The current is now averaged over 90 to 100 us.

Held gates in DC solutions
   The CDM's held gates have no DC solution of their own, and every ``op`` with DIS static
   fell back to ngspice's transient operating point. In the model's held-CDM run that
   fallback read a charge current of -0.23 nA where 20.0 nA flows, so the charge ratio was
   wrong (model bench at tt, circuits of commit c19a1bc). The DC benches now set ``rshunt``
   to 1e14 ohm, 10 fS from every node, which settles the held gates and moves no figure by
   more than 4e-5. The converter run of the model bench holds DIS and DISB both high, as in
   the overlap at the shifters' edges, so no gate is held at all.

Loop bench without an operating point at slow_cold
   With the held gates settled by ``rshunt`` (10 fS a node) the loop bench found its
   operating points at tt and fast_hot, but at slow_cold every ``op`` failed, the transient
   fallback included, and the three margin rows had no figure (first CI run of commit
   27dee12, 493 s for the failing corner). The CDM in the loop bench now has DIS and DISB
   both high, as in the overlap of the shifters' edges, so both IMUL diodes conduct and no
   gate is held. At tt the margins agree with the held state to 0.015° (84.874°, 76.196°
   and 82.999° against 84.876°, 76.184° and 82.984°, ``signoff sim signoff/pamtri.toml
   loop``).

Shifter fault on a schematic that no longer matched its layout
   The planted fault of the up-shifter's hold removed its sense stage and hold devices from
   the schematic alone. Once the up-shifter was drawn and simulated extracted, the fault
   run stopped on the extraction no longer matching the schematic, so the row gave no
   figure instead of failing (first CI run of commit 27dee12). The fault now puts the hold
   NMOS on XB in the schematic and the layout together, and its build draws and extracts
   the layout again.

Planted faults' layout builds removed each other's PCell files
   The kit's PCell library writes each of its preprocessed modules to one fixed name in the
   temporary folder (``/tmp/bondpad_code_pre.py`` and the like) and removes it once
   loaded. The faults ``circuit_miller_side`` and ``circuit_shifter_hold`` draw the layout
   again in copies of their own at the same time, and in the project's CI run of commit
   c164a3a the build of ``circuit_shifter_hold`` stopped in ``layout/level_up.py`` (make:
   Error 1), so the fault gave no figure. That run's build log was not available here; the
   cause above is the one reproduced here: the six layout scripts started together, four
   times over, failed 4 of 24 times, and the failure whose log was read stopped on
   ``FileNotFoundError`` for ``/tmp/via_stack_code_pre.py``. ``layout/drawing.py`` now
   gives each script a temporary folder of its own before the library loads. The same test
   passed 24 of 24, and all six GDS equal those drawn before the change (KLayout's
   LayoutDiff).

Free CDM run disturbed by its own sampling
   The free CDM run needs its discharge diode sampled before the discharge it times, so a
   discharge phase was added at the start. It disturbed the charge mirror, which sat at no
   current while the known currents were applied, and the slow recovery read as 19 pA of
   leakage, which put the model row at 0.61 % FS (model bench at tt). The charge mirror now
   carries a 2 uA difference throughout, the discharge phase runs from 1 to 8 us under PRE
   after a DC start in the charge phase, and the leakage reads 0 and the model row
   0.25 % FS.

Noise bench read half the discharge current
   The noise bench armed the discharge latch by holding DISB high with DIS. With the
   steered diodes that state feeds both of them, so the discharge current at Cp read
   5.03 nA instead of 10 nA. The discharge phase is now read at VR with DIS high and DISB
   low, where the discharge mirror's output goes while the latch is off (10.01 nA).
   The ratio bench armed its latch the same way and read the copy of Imul/10 half as
   large (-50 %), and now reads its discharge at VR as well.

Icarus constructs that compile but do not run
   ``wait ($realtime >= t)`` never wakes, because ``$realtime`` is not an event, so the
   testbenches delay by the difference and stop if it is negative. A ``case`` on a string
   compiles, then vvp prints "VVP ERROR" and still exits 0, so the model's testbench uses
   if and else, and its output reader fails on any such line. ``always @*`` on reals does
   not run at time 0, so Vos stayed at 0 V until continuous assignments replaced it.
   Unpacked array parameters and ``automatic`` variables in an ``initial`` block are
   refused, so the logic bench keeps its frame plan in module variables.

Hold timed from the wrong SW edge
   The model's testbench started the 100-clock hold at the first SW fall of the frame,
   which gave 2.5 ms frames. It now counts from the second SW fall, as the sequencer does.

Sequencer flow
--------------

These entries are from the stock OpenROAD flow (``signoff sim signoff/pamtri.toml flow``).

Clock ideal after the constraints were read again
   The post-tree step reads the SDC again, and ``create_clock`` then makes a new, ideal
   clock. The SDC sets ``set_propagated_clock`` once the tree is built.

Synthesis clock period of zero
   The platform reads the clock period from the SDC with sed, so ``-period $variable``
   gave 0 for ABC. ``ABC_CLOCK_PERIOD_IN_PS`` is set in ``flow/config.mk``, and the SDC
   names its period ``clk_period``.

``check_setup`` returns 1 when clean
   OpenROAD's ``check_setup`` returns 1 when nothing is missing and 0 when it warns, the
   reverse of an exit status, so ``flow/final_check.tcl`` stops on 0.

Level shifters
--------------

Outputs at the CDM went high while VDDL ramped
   With VDDA up and VDDL absent, an up-shifter's latch could settle either way, and once
   VDDL reached 0.37 to 0.58 V the shifters passed on the sequencer's outputs, which are not
   defined until RESET is taken. In the startup bench (schematic blocks and the extracted
   CDM) DIS and PRE_HV went to the VDDA rail at tt and fast_hot and PRE_HV to 2.95 V at
   slow_cold, all while VDDL was still below 0.6 V. Each up-shifter now has a weak hv
   inverter on VDDA with VDDL as its input, which holds X low and XB high, so that with
   VDDA up first CHG, DIS and PRE_HV stay low until VDDL reaches 0.74 to 0.91 V over the
   locked and crossing corners (``bench/block_hold.spice``). The highest of the three while
   VDDA is above 1 V and VDDL below 0.6 V fell from 3.30, 2.95 and 3.60 V to 0.047, 0.034
   and 0.065 V at tt, slow_cold and fast_hot
   (``signoff sim signoff/pamtri.toml startup --corner C``). The sense stages add 0.49 uA
   to the analog supply current at tt (34.36 to 34.85 uA,
   ``signoff sim signoff/pamtri.toml supply --corner tt``).

Whole circuit
-------------

No operating point for the whole circuit
   With every block joined, gmin and source stepping both failed in the operating
   point, although each block found its own. The benches of the whole circuit set
   ``rshunt=1e13``, which moves Cp by under 10 uV over a frame, and the offset bench
   does the same.

Power-up stopped in an isolated well, not reproduced
   The release review reported a whole-circuit power-up at tap code 0 and 40 °C, with the
   sensor about 300 mV above VOS, that stopped with "timestep too small" at 8.7 us during
   the supply ramp, in the p-well diode of the upper stack device's isolbox (tt, rings on
   VDDA). ``bench/power_up.spice`` ran that case to the end on the tree with the rings on
   VDDA (commit b994b85) and on both later ring ties, through signoff and as plain ngspice
   decks without the gear, reltol and trtol options, and with the reference electrode at
   its full value from the start. No cause was found, so no change was made for it.
   ``make power-up`` powers the circuit up at every tap code at 0, 27, 40 and 70 °C
   (32 runs at tt), and every run completed and settled on the tree of commit 8ef053b, on
   the circuits of 7ca56e7 and c702ad5 (schematic blocks, extracted CDM), and on commit
   5b5b48c with the converters and the CTAT drawn (``doc/power_up.txt``).

Clock tree at transistor level dominates the run time
   The stdcell clock chain toggling at 250 kHz made a frame take about 6 minutes, and
   with it the ripple bench's twelve frames at tt had not finished after 47 minutes, so
   no bench in CI has it. Its effect on the pulse is shown instead by the two-frame
   benches ``clock_noise`` and ``clock_quiet`` (``make clock-noise``), run outside CI. The
   run with the chain took 70 CPU-minutes at tt.

   That run first stopped at its very last point with "timestep = 0", because the stop
   time fell on an edge of the clock chain. The stop time is now placed between edges.

Time reversal in the co-simulation at RESET
   With the converters and the CTAT drawn, the drift bench at slow_cold stopped its 20 °C
   run on "time reversal (1.0000319e-05->1.000029747e-05) in Icarus Shim VPI" (CI run of
   commit d363771). RESET followed VDDL up and crossed the logic threshold at 10 us,
   together with a rising clock edge, and ngspice rejected a step after Icarus had taken
   it. The failure did not depend on which blocks were drawn: with the converters and the
   CTAT as schematics the same deck failed the same way, since one subcircuit for both
   converters had reordered the matrix. RESET is now asserted with a 10 ns edge at 9 us,
   between two clock edges and with VDDL at 40 % of its level, which is still below the
   up-shifters' hold threshold.

Transient tolerance
   With ``reltol=1e-3`` the whole circuit stopped with a timestep too small within the
   first frames. The benches keep ``reltol=1e-4`` with ``method=gear``.

Discharge latch lost its state at the trip
   With a 10 us maximum step the transient settled the discharge latch in the wrong state
   as the comparator began to regenerate, so QOUT fell before any CMP fall and the window
   read as an overrange (fast_hot, and at slow_cold even with a 2 us step). Runs with
   ``reltol=1e-5`` or a 0.5 us step did not show it, so the state was numerical. The
   pulse benches then took a 2 us maximum step, the latch and comparator nodes carried
   wire loads, and a 54 fF cap_cmim on the comparator's second stage limits how fast it
   regenerates. The slow_cold case then gave the same pulse as the 0.5 us run to
   0.02 us. The estimated wire loads have since given way to the extracted CDM, and the
   maximum step to the breakpoints of the next entry. The cap is still in. Without it the
   conversion at fast_hot gives the same figure (-0.43871 against -0.43866 % FS, scratch
   copy of the decks with the breakpoints), but the case that needed it was at slow_cold,
   which was not run again without it.

Timestep too small at logic edges
   With VDDA at 3.6 V the transient stopped at an MS2 fall ("timestep too small", with
   vdda named as the node), and under ripple it stopped at every corner. The node that
   ngspice names is only the first free node of the matrix. XSPICE puts an analog time
   point on each logic event but none at the end of the bridge's 5 ns ramp, so the next
   step (about 40 ns) spanned the ramp and the flip of the shifters behind it, and PSP,
   which has no Newton limiting, ran to NaN. Slower bridge ramps, 200 pF of damped
   decoupling on VDDA and a 1 us maximum step each moved the failure but did not cure it.
   The harness now places analog breakpoints at both ends of every ramp that can move MS1
   or MS2 (20 ns after each SW edge and after the clock edge that ends the hold). With
   them the conversion at fast_hot runs through (-0.44 % FS), and the tt conversion moves
   from -0.21464 to -0.21466 % FS (``signoff sim signoff/pamtri.toml conversion``).

   With the breakpoints in, each earlier measure was taken out once in the fast_hot
   conversion (schematic, scratch copy of the decks of commit be185f8, baseline
   -0.43866 % FS). The 1 us maximum step (-0.43866 % FS), the 20 ns logic delay
   (-0.43866 % FS) and the 200 pF of damped decoupling on VDDA (-0.43869 % FS) were not
   needed and are gone, and the ripple bench ran at every corner without them. The 5 ns
   bridge edges stay, because with the default 1 ns the run stopped on a timestep too
   small at the PRE fall after reset (40.03 us). ``rshunt`` stays, because without it the
   figure moved (-0.42951 % FS).

Time reversal in the co-simulation
   Under supply ripple ngspice rejected the timestep that ended on a clock edge, and
   Icarus, which had already taken that edge, reported a time reversal, which voids the
   run. A breakpoint 2 ns before each rising clock edge keeps the step into the edge
   short, so it is not rejected. The falling edges, at which the sequencer does nothing,
   need none, which saves about 15 % of the run time. A first version with four
   breakpoints a clock period, two of them 1 ns apart, cost four times the run time of a
   frame. One point before each edge and points only around the ramps that can move cost
   1.3 times (54 s against 41 s in ``signoff sim signoff/pamtri.toml conversion --corner
   tt``, before the falling-edge points went).

Offset bench lost its currents between operating points
   Once its transient was gone, the offset bench read both charge currents from two
   ``op`` runs, and every sample failed, because each ``op`` starts a new plot and the
   first current was no longer there. The currents are now kept in control variables.

Co-simulation cannot be reset
   Setting the sensor input from the VOS of the same run by ``alterparam`` and ``reset``
   failed, because the Icarus image cannot be started again ("This VVP simulation has
   already run and can not be reused"). Each pulse bench now stops at 60 us, sets the gain
   of the trim source with ``alter`` and resumes.
