Design notes
============

Each entry is a failure met while the cells were designed, joined and drawn, with its cause and its fix. Block figures come from the block benches in benches/block (``make block BLOCK=NAME``, or the same decks with other model sections for the other corners), run on the schematic as it stood at the time. Whole-DAC figures come from ``signoff sim signoff/lirladder.toml BENCH``, at every corner unless one is named.

Buffer
------

Fold sinks at the edge of saturation
   The first stage gave 65.8 dB and -1.04 mV of systematic offset, because the fold sinks MN1 and MN2 had 0.25 V across them against a saturation voltage of 0.22 V. A single diode for the cascode gate let the fold nodes drift from 0.24 V (ff) to 0.51 V (ss, 125 C). The cascode gate is now set by the stack MNB2 over MNB4 (MNB4 in triode), which holds the fold nodes between 0.28 and 0.40 V over the corners.

First-stage gain short of 70 dB
   With short devices the first stage gave 66 to 72 dB. The cascodes were lengthened to 2 um and widened to 48 um, the sinks lengthened to 3 um and the pair to 0.75 um, which gave 75.8 to 79.5 dB on the block bench.

Slow falling step at ss, 125 C
   The step from 1.0 V down to code 32 took 1.68 us, because at 31 mV the output NMOS is in deep triode and its gate has to climb about 0.6 V with little loop gain. The output NMOS was doubled to 80 um, and the compensation moved from 5.4 pF and 2.1 kohm to 4.5 pF and 3.2 kohm, which gave 0.95 us.

Random offset
   With the pair at 48/0.6 um, 200 mismatch samples at typical gave a sigma of 2.29 mV. At a length of 0.75 um it is 1.9 to 2.0 mV.

Loop gain sign
   The first formula for Tian's method used the wrong sign convention and returned -0.5 on a test loop of known gain. The formula in benches/loop.sp is now run by tests/test_bench_measures.py on two-pole loops of known return ratio, one of them loaded at the break point, and matches the analytic phase margin within 0.3 degrees.

Bias
----

Leakage started the loop without the start-up circuit
   With the gate of MSTART at VSS the beta multiplier still started within 200 us at tt, at ss, 125 C and at ff, for both ramps. At very low current the four copies of M2 give a loop gain of about four, so the zero-current state is unstable and leakage is enough. MKEEP now holds ngate at VSS until MSTART acts, and with MSTART's gate at VSS the bias current then stays at 80 pA or less at every corner.

Gain network
------------

Lead capacitor too large
   CCOMP across the upper resistor was first sized at 3.75 pF, from the gain network alone with an estimated 0.2 pF at FB and the rule that the feedback pole lie above ten times the unity-gain frequency. In the whole DAC its phase lead put the phase margin at 94 degrees in range 1 and 108 degrees in range 2, and it made the margin rest on the gain network rather than on the Miller capacitor: with a quarter of the Miller capacitor the loop still met 55 degrees at both slow corners. The loop bench run on scratch copies of the gain network's netlist showed at least 72 degrees at every corner and gain without CCOMP, because the input pair's capacitance is only about 90 fF. CCOMP is now 0.22 pF (12 by 12 um), which gives at least 74.7 degrees, and a quarter of the Miller capacitor then leaves 29.7 to 38 degrees in range 1 at every corner.

Size notes against runs
-----------------------

Three notes in the schematics gave reasons that the runs did not bear out, and were reworded with measured ones. The figures come from operating points at typical of the buffer and ladder netlists of commit 253f90d (ngspice on scratch decks that instantiate the cells from build/spice), and for the offset from the kit's threshold mismatch (4.5 mV um for PMOS, 7 mV um for NMOS, over the root of W L) referred to the input by the transconductance ratios.

Input pair and offset
   The pair's note claimed its area for a 2 mV offset sigma. The pair (48/0.75 um) gives 1.06 mV at the input, the fold sinks MN1 and MN2 (36/3 um, 229 uS against the pair's 192 uS) 1.14 mV, and the loads MPL1 and MPL2 (6/2 um, 48 uS) 0.47 mV, 1.62 mV in all from threshold mismatch. The 200-sample run above gave 1.9 to 2.0 mV with every mismatch parameter drawn. The note now gives the pair's and the sinks' shares.

Output source
   MPO's note gave only its 150 uA. That current carries the gain network's 50 uA at a 2.0 V output in range 2 and about 40 uA to slew 10 pF at 4 V/us, and it biases MNO, whose 1.96 mS at typical sets the second pole. The note now says so.

Arm switches
   The ladder's note said that two copies of the ground switch give r/2. With the ladder at code 0 the two copies of every arm measure 11.6 ohm against the legs' 23.25 ohm, exactly r/2, but at code 1023 they measure 15.3 to 16.7 ohm, because their sources then sit at the node voltages, up to 1 V, and their gates see less overdrive. The linearity rows include this, and the note now gives both figures.

Switch drivers
--------------

Both switches of a leg on together
   Each bit drove its ground switch from one inverter and its reference switch from a second inverter after it, so on every falling bit the ground switch closed about one inverter delay before the reference switch opened. On the step from code 1023 to 32 the step bench measured a peak of 63 mA (ss_3v0_125c) to 152 mA (ff_3v6_m40c) drawn from VREF. Every bit now has a break-before-make driver (xschem/bbmdriver.sch), and the peak is 0.97 to 3.3 mA.

Reference current on the rising edge
   The first cut also drew 7.8 mA at ff_3v6_m40c and 5.05 mA at typical on the rising step, without any overlap, because a fast reference gate charged the switch node through a switch of about 20 ohm. The on switch also ties its whole gate capacitance to VREF, so a fast falling gate pushes charge into VREF. The reference gate is therefore driven by a long inverter (1u/1.6u PMOS, 1u/1.5u NMOS) that is slow in both directions.

Cross-coupled driver and the dc sweep
   The first break-before-make driver was a pair of cross-coupled NOR gates fed back from the switch gates. It met the 5 mA row (0.86 to 2.92 mA), but each code change in the 1024-code sweep then took about 50 Newton iterations instead of 11, and with the buffer in the circuit most rising changes at the cold corners fell back to gmin stepping. One range of the dc bench took 116 s at typical, 1206 s at ff_3v6_m40c and 1679 s at ss_3v0_m40c, against 14 to 21 s before. Solver options (itl2, gminsteps, srcsteps, rshunt, gmin, KLU) and driver variants with and without the feedback did not cure it. The driver is now skewed and has no feedback: the ground gate rises through a very weak PMOS (1u/4u) and falls through a wide NMOS (8u), and the reference gate rises and falls slowly through the long inverter. Non-overlap then rests on timing, which was measured on bit 9 in the step bench at the four corners: when the ground gate has risen to 0.5 V the reference gate is at 0.06 to 0.57 V and the switch node still at 0.79 to 0.83 V, so the reference switch is off, and when the reference gate has risen to 0.5 V the ground gate is at 1.1 mV (ff_3v6_m40c). One range of the dc bench now takes 41 s at ff_3v6_m40c and 56 s at ss_3v0_m40c, wall time of ``signoff sim signoff/lirladder.toml dc --corner C --samples 0 --at gain=1 -j 1`` with the schematic ladder.

Driver that stalled the mismatch sweeps
   With the skewed driver (M6, the ground-gate NMOS, 8 um wide against a 1/4 um PMOS), a 1024-code dc sweep needed 2 gmin fallbacks at typical but 35 and 224 in seeds 1 and 2 (range 1, ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 2`` on commit c207bec), and the ten seeds of the release run needed up to 224. Sweeps of the ladder alone over codes 0 to 255, on scratch copies of those runs with only the driver's sizes changed, located the cause in the ground-gate NMOS. On every rising bit Newton's first iterations take that NMOS in saturation, where the drain current over the drain conductance is about 40 V, and throw the ground gate that far below ground, since the kit's PSP model has no voltage limiting. With a single NMOS finger 2 um wide or more the following iterations often settle into a three-step cycle (near -40, -9 and +3 V for a 4 um NMOS at sf, 3.6 V, -40 C) that lasts until the iteration limit, or they overshoot while the ground switch is still on and push the switch node above VREF, where the reference switch starts a cycle of its own. Probes that print each iteration's node voltages showed both. The inverter alone, with its input stepped by an ideal source, reproduces the cycle, and a strong PMOS beside the NMOS does not remove it, so the cause is the NMOS and not the ratio. Mismatch only moves the device off the nominal one, which happened to converge: the nominal 8 um NMOS drawn 8.1 um wide, or 0.452 um long, gave 26 and 25 fallbacks in codes 0 to 255 of seed 2 with no mismatch on it, against 3 for the nominal device and 40 with its draw. Note that clearing the kit's mismatch switch (mm_ok=0) on a device also shifts the draws of every later device, because a zero-sigma agauss takes no random number. A cleared copy is therefore another sample, and a clear that keeps the draws needs a tiny non-zero sigma in a scratch copy of the kit's library. With the ground-gate NMOS 2 um wide Newton failed at about every other code at fs, 3.6 V, -40 C (130 fallbacks in 255 codes), with 4 um at sf and fs, 3.6 V, -40 C, and with 8 um in the seeds. With 1 um it converged at every locked and skewed corner and in eight seeds with at most 2 fallbacks and about 16 Newton iterations a code. The NMOS is now 1/0.45 um. The lost pull-down speed is matched by a slower reference gate and a weaker ground-gate pull-up, narrowed rather than lengthened so that every device keeps its drawn footprint: M3 is 0.3/1.6 um (was 1/1.6) and M5 0.5/4 um (was 1/4). The input inverter and M4 are unchanged.

   The step bench now prints the break-before-make margin of bit 9 on both edges from the labelled gate nets d9_t and d9_b and the switch node s9. A switch counts as conducting while its gate is more than 0.3 V above the lower of its two terminals. The ground switch passes 1 uA at 0.31 V at ff, 125 C, so conduction starts later than that, and the margin is conservative. The old driver measured this way overlapped on the falling edge at typical (-0.20 ns), ff_3v6_m40c (-0.28 ns) and sf_3v6_m40c (-0.39 ns), although the peak reference current stayed under 3.2 mA. The row bbm_margin of signoff/lirladder.toml holds the margin at 0.1 ns or more at every corner. Figures of commit 9f26ab9, from ``signoff sim signoff/lirladder.toml step`` at the four corners and ``signoff sim crossings/crossings.toml step`` at the skewed ones, on the drawn ladder with the new driver (range 1; range 2 differs by under 0.003 ns):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Rising bit (ns)
        - Falling bit (ns)
        - Peak VREF current (mA)
        - Settling, range 1 / 2 (us)
      * - tt_3v3_27c
        - 0.885
        - 1.131
        - 1.77
        - 0.550 / 0.660
      * - ss_3v0_125c
        - 2.146
        - 2.317
        - 0.93
        - 0.956 / 0.912
      * - ss_3v0_m40c
        - 0.911
        - 1.629
        - 1.78
        - 0.537 / 0.792
      * - ff_3v6_m40c
        - 0.335
        - 0.635
        - 3.15
        - 0.371 / 0.505
      * - sf_3v0_125c
        - 1.759
        - 1.871
        - 0.98
        - 0.838 / 0.762
      * - fs_3v0_125c
        - 2.262
        - 2.377
        - 1.09
        - 0.826 / 0.767
      * - sf_3v6_m40c
        - 0.242
        - 0.521
        - 2.61
        - 0.444 / 0.626
      * - fs_3v6_m40c
        - 0.467
        - 0.778
        - 2.95
        - 0.443 / 0.636

   The thinnest margin is 0.24 ns on the rising bit at sf, 3.6 V, -40 C. The two switches of a leg never conduct together, so non-overlap rests on timing alone with that margin. On the same commit the dc bench needed 1 to 3 fallbacks in each of the ten seeds in both ranges (``--samples 10``, 20 sweeps, 14 CPU-minutes in all), and 2 to 14 at the corners (14 at ss_3v0_m40c in range 2, 8 in range 1). The model bench needed 1 to 3 in the ten seeds. INL and DNL moved by under 0.002 LSB at typical.

Time step of the peak current
   The step bench takes its peak reference current at the 2 ns maximum time step of its transient. On the cross-coupled driver at ff_3v6_m40c, range 1, a run with a 0.1 ns maximum step gave 2.92153 mA against 2.9216 mA (and 0.3518 against 0.3513 us of settling), so the bench keeps 2 ns. On the driver of commit 9f26ab9, with the edges 0.3 us apart, a 20 ps maximum step moved the break-before-make margins by at most 4 ps and the peak current by 0.001 mA at sf_3v6_m40c and ff_3v6_m40c, range 1.

Current pulse in the test case
   The known-answer case of the peak reference current first drove its pulses from a PWL current source. ngspice did not place time points on the corners of that source, so a 2.6 mA pulse read 2.10 mA and the second pulse was missed. The case now drives a voltage PWL through a transconductance.

Drawing
-------

PMOS pins swapped
   The first netlists of bias and gainnet had the source and drain of every PMOS swapped, because the pin table used to write the schematics gave the NMOS symbol's pin positions for the PMOS as well. In sg13_hv_pmos.sym the source is at the top. The schematics were corrected and their netlists checked device by device.

Build
-----

Python packages missing on a fresh machine
   Only .ci/run installed requirements.txt, so on a fresh clone with an empty HOME ``make check`` stopped with "No module named pytest", and ``make sim BENCH=dc`` needed numpy in the system's Python for its post script. The Makefile now makes build/venv from requirements.txt before the tests and the simulations, the post scripts run build/venv/bin/python, and .ci/run calls only ``make check``. From a fresh clone of commit 13e0178 with an empty HOME, ``make sim BENCH=dc`` built the environment, the netlists and the layout and printed INL 0.058 / 0.056 LSB in 130 s, and the CI run named in the README ran ``make check`` the same way from a fresh clone of commit 4b92bd6.

   With the drawn ladder's new placement and the resized driver, ``make sim BENCH=dc`` from a fresh clone of commit 781e126 with an empty HOME built everything and printed INL 0.057 / 0.055 LSB with 2 gmin fallbacks a sweep in 64 s, and the CI run named in the README ran ``make check`` through ``.ci/run`` from a clean clone of commit a7db43c.

Drawn ladder
------------

The ladder is drawn by layout/ladder.tcl in Magic and checked by ``signoff run signoff/ladder.toml``. Its 35 units stand in one row at a 10 um pitch, in this order from the left end (D dummy, T termination, L leg, A arm)::

    D D T L0 L1 A1 L2 L3 A3 L4 L5 A5 L6 L7 A7 L8 L9 A8 L9 L8 A6 L7 L6 A4 L5 L4 A2 L3 L2 A0 L1 L0 T D D

Both units of every leg and of the termination are centred on the middle of the row. The MSB legs stand beside the centre and the termination beside the dummies, so that a bowl across the row and a shift of the outer units fall on the least significant branches. The arms alternate about the centre, each about as far out as its own leg, so that a bowl moves each arm with its leg and a linear gradient moves successive arms in opposite directions. A leg's left unit carries its node and its right unit stands over its switch pair, which puts the switch pairs in leg order from leg 9 beside the centre to the termination at slot 32, with the arm switches under their own units. A dummy switch column closes each end of the switch row (slots 4 and 33), and the drivers stand below their switch pairs.

The layout build writes the branch, slot and position of every unit to build/layout/ladder_placement.csv, and the ladder's dc post script solves the ladder with every unit moved by a gradient across the row (lirladder/placement.py). The linear gradient rises by 0.1 % of the unit resistance from one end of the row to the other, and the bowl is zero at the centre and +0.1 % at both ends, quadratic in between, the ends being the outermost dummies. Four rows of signoff/ladder.toml hold each figure at 0.05 LSB. The new figures come from ``signoff run signoff/ladder.toml -j 2`` on commit a580a3f (SIGNOFF PASS, with the ladder's own INL at 0.053 to 0.076 LSB over its four corners and at most one gmin fallback a sweep), and those of the release placement from ``lirladder.placement.figures`` on its order in tests/cases/placement_release.csv at the same commit.

.. list-table::
   :header-rows: 1

   * - Gradient
     - Release INL (LSB)
     - Release DNL (LSB)
     - INL (LSB)
     - DNL (LSB)
   * - linear, 0.1 % end to end
     - 0.0199
     - 0.0368
     - 0.0089
     - 0.0096
   * - bowl, +0.1 % at the ends
     - 0.1473
     - 0.2701
     - 0.0062
     - 0.0086

Every unit, dummies included, lies under the same Metal3 plate, 9.2 um wide, from 0.4 um above its bottom head pad to the top of its top head and tied to its top head. The plates of the dummies go to VSS with their heads. The layout build measures the share of every rppd body under each metal from the GDS (layout/cover.py), deletes the cell when the units differ, and keeps the figures in build/layout/ladder_cover.txt. In ``make layout`` on commit 8acef33 all 35 bodies lay 100 % under Metal3 and 0 % under every other metal. Substrate ties, pSD strips with contacts along their whole length, run beside every unit over the length of its body, 36 strips in all, and join a Metal1 rail above the row that meets the top heads of the dummies.

A leg's two top heads are joined by a Metal3 strap above the row, innermost pair lowest. Below the row each node runs on Metal4 and meets at its junction, the lane where arm k's unit lands (node 9: where leg 9 lands). The leg's run and the run of the branch that feeds the node (arm k-1, or the termination at node 0) share one track where they reach the junction from either side, and otherwise take a track each, joined at the junction by a Metal4 step that belongs to the feeding branch. Because the arms alternate about the centre, every arm's run crosses the row from its own unit to the next arm's, 240 um from arm 0 to arm 1. An arm's plate carries its top head down its right lane to both drain bars, and its source bar goes up its left lane to the next node's track.

Every leg has the same layer changes and cut arrays, and every arm the same with twice the cuts. The squares are matched with trim lanes: the arm with the most squares (arm 0) sets the target, every other arm narrows the lane from its plate to its drain bars, and every leg narrows the lanes from its bottom heads to its node track and to its source bar, so that a leg with its ground side holds exactly twice an arm's squares. In the same build the leg trims came out 0.63 to 0.92 um wide and the arm trims 1.38 to 4.2 um. The wire table lists each leg's reference side (its reference switch's contact and via1 rows, its top bar and the via2, via3 and via4 of its VREF tap) and its ground side apart, and lirladder/wires.py puts each in series only while the leg's bit is in that state. Both buses are fed beside leg 9's switch pair. The resistances below come from build/layout/ladder_wires.txt of that build.

.. list-table::
   :header-rows: 1

   * - Branch
     - Nominal (ohm)
     - High style (ohm)
   * - leg, both states
     - 31.869
     - 39.814
   * - leg, reference side
     - 1.113
     - 2.207
   * - leg, ground side
     - 1.049
     - 1.974
   * - termination
     - 32.918
     - 41.788
   * - arm
     - 16.459
     - 20.894
   * - VREF bus, end to end
     - 0.203
     - 0.237
   * - VSS bus, end to end
     - 0.218
     - 0.255

Their share of the endpoint fit is at most 0.0013 LSB of INL and 0.0004 LSB of DNL (ss). Computed from the same table with lirladder.wires.share, the buses alone would give 0.0008 to 0.0009 LSB of INL and the difference between each leg's reference and ground sides alone 0.0004 to 0.0013 LSB, and the two partly cancel. ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 0 -j 2`` on commit 8acef33 gave INL 0.057 and 0.055 LSB and DNL 0.048 LSB in ranges 1 and 2, with a wire share of 0.0008 LSB of INL and 0.0004 LSB of DNL and two gmin fallbacks a sweep, and ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c --samples 0 -j 2`` on the same commit read every labelled net of the new layout and gave an estimator error of 0.295 and 0.292 LSB and a model agreement of 0.0059 and 0.0069 LSB. No other corner and no mismatch seed of signoff/lirladder.toml was run on this layout.

Generators draw at the origin
   The kit's Magic generators reset the box to the origin, so each device is drawn once into a cell of its own and placed with getcell. The script reloads the ladder cell after each generator call, because a later paint otherwise landed in a device cell and left the driver n-wells out (NW.b1, LU.a, NW.d1).

Missing EXTBlock
   Magic writes rppd without EXTBlock (111/0), and LVS then found no rppd in the layout. layout/extblock.py copies each unit's pSD, which lies 0.18 um outside its poly as Rppd.d requires, to EXTBlock after Magic writes the GDS.

Magic's exit status
   Magic exits 0 after a script error, which would leave a stale GDS standing. The make rule deletes its outputs first and fails on an Error line in the log or a missing output (the cell, the wire table or the placement).

Bus slits
   Metal wider than 30 um needs slits (Slt.c). With both buses fed beside the MSB at the centre, a single 29.5 um strip of the VSS bus would run 146 um to the termination and measure 0.51 ohm end to end in the high style. Each bus is therefore two 29.5 um strips beside a 1 um slit, bridged at every tap and at the feed, VREF in Metal5 over the node tracks and VSS in Metal4 over the drivers, and the wire table counts the pair as one wire 59 um wide.

Latch-up and tap enclosure
   Every NMOS needs a p-tap within 20 um (LU.b), so the switch row has a tap strip above its upper switches, tied to VSS at the two dummy switch columns, and a tie below each column, and each driver tier has its own taps. Tap contacts painted alone have no active or pSD around the cuts (Cnt.c, Cnt.g2), so the tap diffusion is painted 0.1 um past the contacts, and an hv n-tap gets 0.62 um of NWell around it (NW.e1).

Notches
   A lane ending 0.045 um short of a gate strap, a via pad 0.15 um from a gate jog and a via pad 0.125 um from an inverter's source column each broke a spacing rule (M1.b, M2.b), and each was moved or extended.

Straps cannot balance the MSB legs
   With the MSB legs beside the centre their top straps span only 20 um, while every arm carries its whole plate (42 squares) and two lanes through the switch row. Leg 9 fell about 230 squares short of twice an arm, which a 20 um strap could only supply below 0.1 um wide. The trims moved from the straps to the long lanes below the row (up to 193 um a leg), and the straps are 4 um wide.

Dummy switches in every free column
   Dummy switch columns were first drawn in every free column of the switch row as well as beyond its ends. Each of their 120 fingers, all terminals on VSS, is a device of the extracted netlist and so of every simulation, 37 % more MOS than the ladder's 324. Only the columns beyond the two ends were kept, which add 24.

Grid rounding of trims
   Trim widths rounded to the 5 nm grid would leave up to about 0.2 ohm between legs. Each trim is drawn in two widths one grid step apart, split so that every leg gets exactly twice an arm's squares.

LVS merges a leg's units
   A leg's two units are compared as one merged resistor within 1 %, so a unit drawn 377.1 um long (2 % short) failed LVS. The planted fault msb_unit_short draws leg 9's second unit 377.2 um long (1.98 % short), which LVS passes and the DNL of the extracted ladder catches. With the placement above, ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 0 -j 2`` on a copy of commit 8acef33 with the patch applied and ``make layout`` rerun gave DNL 5.12 LSB and INL 2.63 LSB in both ranges. The fault ladder_leg_on_dummy lands node 9 on the dummy at slot 1 and fails LVS (VSS and OUT shorted) in the run above.

DC sweep time
-------------

The dc bench sweeps the 1024 codes as one .dc of a bench-side index. In binary order one sweep took 20.2 s at ss_3v0_m40c and 30.2 s at ff_3v6_m40c on one thread, with 10 gmin fallbacks at ff_3v6_m40c. Every MSB change failed plain Newton at ss_3v0_m40c: a sweep that toggled only D9 at each point needed 513 gmin fallbacks. The bench now applies the Gray code of the index, so that one bit changes at each step and the high bits change seldom, and writes the applied code beside each point so that the linearity script can put the points back in code order.

The times below are wall time of one ngspice process on one thread for one range, taken by rerunning the run.sp that ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --samples 0 --at gain=1`` left in build/signoff/lirladder.sim.dc/spec/dc, under /usr/bin/time, on an 8-core machine with no other simulation running. The binary-order column comes from the same command run on the deck as it stood before the change to Gray order.

.. list-table::
   :header-rows: 1

   * - Corner
     - Binary order (s)
     - Gray order (s)
   * - tt_3v3_27c
     - 16.7
     - 13.6
   * - ss_3v0_125c
     - 12.9
     - 14.8
   * - ss_3v0_m40c
     - 20.2
     - 18.5 to 20.8
   * - ff_3v6_m40c
     - 30.2
     - 17.9

The sweep meets 20 s at typical. At ss_3v0_m40c it lies at the limit, and two reruns of the same deck gave 18.5 and 20.8 s. About 19 Newton iterations a point remain there, nearly all spent in the drivers, inverters and switches of the bit that changes, and 80 % of the time is device evaluation.

Crossings
---------

The corners that CI leaves out are corners of crossings/crossings.toml, which includes signoff/lirladder.toml: ff at 3.0 V and 125 C with bcs passives, ss at 3.0 V and 125 C with bcs passives, and ff at 3.6 V and -40 C with wcs passives. ``make crossings`` runs the function, dc, step, loop and startup benches there with ``signoff sim``, and the offset bench with ten seeds. The figures below come from that target run on commit 244dd0f, with the break-before-make drivers and the ladder's schematic without its estimated wire loads, since the drawn ladder was not yet named in the configuration. Every row was met at every crossing, so no block needed mending there.

.. list-table::
   :header-rows: 1

   * - Figure (range 1 / range 2)
     - ff_3v0_125c
     - ss_3v0_125c_bcs
     - ff_3v6_m40c_wcs
   * - function error (%FS)
     - 0.061
     - 0.052
     - 0.034
   * - INL (LSB)
     - 0.087 / 0.080
     - 0.109 / 0.099
     - 0.050 / 0.050
   * - DNL (LSB)
     - 0.062 / 0.062
     - 0.065 / 0.065
     - 0.036 / 0.036
   * - settling (us)
     - 0.70 / 0.63
     - 0.78 / 0.66
     - 0.49 / 0.75
   * - peak reference current (mA)
     - 1.20
     - 0.97
     - 3.27
   * - phase margin (deg)
     - 73.2 / 89.2
     - 73.5 / 89.3
     - 81.2 / 93.4
   * - start-up, 1 us ramp (us)
     - 1.33
     - 1.12
     - 0.51
   * - bias current (uA)
     - 7.10
     - 7.24
     - 3.91
   * - offset, worst of ten seeds (mV)
     - 3.55 / 3.30
     - 3.44 / 3.27
     - 3.37 / 3.32

The start-up time after a 1 ms ramp is 0 at every crossing, because the bias is already within 5 % of its final current when VDD reaches 90 %.

The crossings were run again with the drawn ladder, the resized driver and the kit's skewed corners sf and fs at 3.0 V and 125 C and at 3.6 V and -40 C, which run with typical passives and are named like the others in crossings/crossings.toml and the Makefile's CROSSINGS list. The figures below come from ``make crossings`` on commit c3d212b. Every row was met at every crossing, so no block needed mending there. The break-before-make margin is the smaller of the two edges, the same in both ranges.

.. list-table::
   :header-rows: 1

   * - Figure (range 1 / range 2)
     - ff_3v0_125c
     - ss_3v0_125c_bcs
     - ff_3v6_m40c_wcs
     - sf_3v0_125c
     - fs_3v0_125c
     - sf_3v6_m40c
     - fs_3v6_m40c
   * - function error (%FS)
     - 0.061
     - 0.052
     - 0.034
     - 0.048
     - 0.049
     - 0.035
     - 0.034
   * - INL (LSB)
     - 0.088 / 0.081
     - 0.110 / 0.100
     - 0.051 / 0.050
     - 0.092 / 0.085
     - 0.081 / 0.077
     - 0.055 / 0.054
     - 0.055 / 0.055
   * - DNL (LSB)
     - 0.063 / 0.063
     - 0.065 / 0.065
     - 0.036 / 0.036
     - 0.059 / 0.059
     - 0.057 / 0.057
     - 0.042 / 0.042
     - 0.041 / 0.041
   * - dc gmin fallbacks
     - 3 / 2
     - 2 / 2
     - 3 / 2
     - 2 / 2
     - 2 / 1
     - 11 / 11
     - 8 / 8
   * - settling (us)
     - 0.72 / 0.63
     - 0.80 / 0.67
     - 0.50 / 0.76
     - 0.84 / 0.76
     - 0.83 / 0.77
     - 0.44 / 0.63
     - 0.44 / 0.64
   * - peak reference current (mA)
     - 1.16
     - 0.93
     - 3.15
     - 0.98
     - 1.09
     - 2.61
     - 2.95
   * - break-before-make margin (ns)
     - 1.90
     - 2.18
     - 0.33
     - 1.76
     - 2.26
     - 0.24
     - 0.47
   * - phase margin (deg)
     - 73.3 / 89.3
     - 73.6 / 89.3
     - 81.3 / 93.5
     - 76.8 / 91.0
     - 77.2 / 91.1
     - 78.0 / 91.9
     - 78.5 / 91.9
   * - start-up, 1 us ramp (us)
     - 1.33
     - 1.12
     - 0.51
     - 1.08
     - 1.21
     - 0.52
     - 0.53
   * - bias current (uA)
     - 7.10
     - 7.24
     - 3.92
     - 6.26
     - 6.17
     - 4.53
     - 4.46
   * - offset, worst of ten seeds (mV)
     - 2.99 / 3.35
     - 2.92 / 3.18
     - 2.75 / 2.88
     - 2.90 / 3.14
     - 2.89 / 3.17
     - 2.69 / 2.84
     - 2.71 / 2.85

The start-up time after a 1 ms ramp is 0 at every one of these crossings too.

The dc post script takes the wire share at the crossing's process corner, so the crossings with bcs or wcs passives use the sheet resistance of their process's locked corner. The share is at most 0.0013 LSB there, far below the figures it is added to.

DC sweep time with the drawn ladder
-----------------------------------

In the CI run named in the README (commit 4b92bd6), one range of the dc bench on the extracted ladder took 88 to 156 s at the four corners and 152 to 560 s in the ten mismatch seeds, where 9 to 163 gmin fallbacks a sweep remain. The 20 s of the plan is missed. On seed 7, codes 0 to 255, itl2 from 20 to 500, abstol, reltol, vntol, gminsteps, an ideal nulling resistor, a resistive host driver and plain-inverter or RC-skewed driver variants did not remove the fallbacks, and KLU made the sweep about 1.4 times faster, so the configuration now solves with KLU. The whole CI run took 2545 s against the 30 minutes aimed at.

The fallbacks come from the mismatch draw of the switch drivers. The run.sp of seed 2 in range 2 from the CI run on commit 4b92bd6, cut to codes 0 to 255 and rerun with ngspice on one thread, took 85.3 s with 31 gmin fallbacks. With the kit's mismatch switch (mm_ok=0) cleared on chosen devices of a scratch copy of that netlist, the counts were as follows: host drivers cleared, 21 fallbacks in 52.4 s; host drivers and every ladder MOS cleared, 3 in 19.8 s; host drivers and the ten break-before-make drivers cleared, 1 in 14.5 s; host drivers and the switches cleared, 40 in 77.7 s; every MOS cleared, 2 in 19.7 s. The buffer, bias and gain network play no part (host drivers and those blocks cleared, 21 in 51.9 s). The fallbacks are spread over the bits. On the copy with the host drivers cleared, KLU off, pivrel=1e-2, gminfactor=100 and itl2=30 left the same 21 fallbacks, and gminsteps=0 traded them for 19 source-stepping runs and 189 s. No option was kept, and the mismatch of the product's drivers stays in every run, since a sample without it would no longer be the kit's.

The driver was then resized (Switch drivers, "Driver that stalled the mismatch sweeps"), and every sweep now prints its count of fallbacks, read from its own ngspice log by lirladder/fallbacks.py: every start of dynamic, true or spice3 gmin stepping and of source stepping counts, and a log without exactly one finished sweep of 1024 points fails the bench. Rows of the project's own hold the count at 20 or fewer in the dc and model benches at every corner and in every seed (dc_fallbacks, dc_fallbacks_mismatch, model_fallbacks, model_fallbacks_mismatch in signoff/lirladder.toml, and dc_fallbacks in signoff/ladder.toml), so that a slow sweep fails by count rather than by seconds.

In the ``.ci/run`` on a clean clone of commit a7db43c, the sweeps needed 1 to 3 fallbacks in every seed and 2 to 14 at the corners (14 at ss_3v0_m40c in range 2, in both the dc and the model bench), and the whole run took 657 s on 8 cores and 61.2 CPU-minutes, as .ci/run prints them, against about four CPU-hours for the release.

Model bench
-----------

The model bench (lirladder/bench.py) runs one ngspice netlist for each corner, range and seed. It holds the whole DAC, swept over the 1024 codes in Gray order, and a replica of the buffer with its gain network and bias. The replica is the top level's subcircuit lirladder_output, which the DAC itself places behind its ladder, so it carries the same wire loads. It shares the DAC's RANGE net and drives 10 pF of its own. A bench source steps the replica's input in the same sweep, VREF times the sweep index over 1024 (one LSB of range 1 a step), through one rppd unit of the ladder's geometry. That unit stands for the ladder's output resistance R and follows the corner's sheet resistance and temperature as the ladder does. The bench saves the DAC's output, the reference current, the buffer input and every labelled net of the ladder, and the replica's input and output.

The top level places the buffer, the gain network, the bias and their wire loads as one subcircuit so that the replica is the same circuit. The split leaves the DAC's netlist and its mismatch draws as they were: ``signoff sim signoff/lirladder.toml offset --corner tt_3v3_27c --samples 10 -j 4`` gave the same twenty offsets to eleven digits on commit 1726353 and on the split top level of commit 9515eb6.

The ladder is solved from the DAC's nets. The buffer's offset, gain and bend come from the replica's sweep alone, as a line fitted above the ladder's output at code 160 and a table of what the sweep leaves off that line at every point. The DAC's own output serves only the comparison. The replica draws its own mismatch and the endpoint fit removes offset and gain, so the comparison is one of nonlinearity: the solved ladder through the replica's bend against the DAC's own output. The printed replica_offset_mv and replica_gain_error_pct therefore describe the replica and not the DAC's buffer, whose offset the offset bench gives. Beside agreement_lsb, the difference of the two peak INLs as the specification words it, the bench prints agreement_code_lsb, the largest difference of the model's and the transistors' INL at any code from 32 to 1023. The rows agreement_code and agreement_code_mismatch of the project's own hold it at 0.2 LSB at every corner and range and in the ten seeds.

Branch solution weighed by current
    The first solution of the 61 branch conductances took the current balance at every net and code as one least-squares system. A leg switch carries 25 uA on about 1 mV, so a voltage error of 1 uV there weighs as much as a 0.1 % error in a unit, and on a synthetic ladder with 1 uV of voltage noise the units came out up to 0.8 % wrong. The solution now takes two more passes, in which each code's balance is mapped back to net voltages through the inverse nodal matrix of the last pass, and the common scale is taken from the reference current against the VREF pin voltage and the ladder's input conductance. The same case then gives units within 8e-6 (tests/test_branches.py).

Drain current of a reversed switch
    The first check of that solution on the schematic read each switch as its drain-source voltage over the drain current, averaged over the codes where it conducts, and gave the arm switches negative resistances. The kit's transistor reports its drain current after swapping drain and source where the voltage reverses, so the sign is lost, and an arm's current passes through zero at some codes. The check now uses magnitudes and fits one ratio over every code.

The check itself is ``signoff sim signoff/lirladder.toml model --schematic --corner tt_3v3_27c --samples 0`` on commit 0508bef. With the schematic ladder in the netlist, lirladder/bench.py also saves each unit's dc resistance and each switch's drain current and prints the comparison. Every unit and termination unit of the current-law solution lay within 0.0025 % of its probed resistance, and every switch within 1.9 %. The ladder rebuilt from the probed resistances differs from the solved one by at most 0.0026 LSB at any code. The switches' differences come from their on-resistance, which changes with the code while the solution holds one value for each switch. In the same run the estimator's error was 0.295 and 0.292 LSB and the model agreement 0.0059 and 0.0069 LSB (range 1 and 2). The extracted ladder, which has no wire resistance, gave the same figures to five digits in ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c --samples 0`` on commit 907f82a.

Gain of the structured fit
    Every code is the sum of its bits times their binary weights, so a gain term is not independent of the ten bit errors. The structured fit therefore has offset, ten bit errors and the bow term in the MSB index, twelve independent columns, and the free fit has thirty. The gain sits in the nominal bit weights, scaled from the end-point readings. A falling sweep, such as a reversed code order, then leaves a residual, where a free gain column would have fitted it. Such a sweep is now refused before the fit (Estimator).

Agreement by construction
    The buffer's offset, gain and bend were first fitted to the DAC's own output, the sweep that the model was then compared with, so the agreement could hardly fail. In the review of the release (Design review, Review of the release, V3), the DAC's output bent by -1 LSB at code 32 moved the transistors' peak INL from 0.054 to 0.924 LSB and agreement_lsb only to 0.0038 LSB. The buffer now comes from the replica, and agreement_code_lsb compares the two INL curves code by code. In tests/test_model.py a straight replica beside a DAC buffer bent by -1 LSB at code 32 gives an agreement_code_lsb of 0.93 LSB, and a bump that turns the transistors' peak INL over at its own code leaves agreement_lsb below 0.001 LSB while agreement_code_lsb reads twice that peak.

Bend table cut at code 160
    The replica's bend was first kept below the ladder's output at code 160 only, with the line above it, as the bend of the DAC's own sweep had been. With the planted fault cascode_bias_wrong_net, whose bend reaches code 288 in range 2, agreement_code_lsb then read 0.214 and 0.239 LSB at tt_3v3_27c (range 1 and 2), because the model dropped the part of the bend above code 160 that the replica's sweep held. These figures come from the fault's own runs in ``signoff run signoff/lirladder.toml --only faults -j 4`` on commit 74a0e61, which was stopped before its verdict. The table now covers the whole sweep. The model rebuilt that way from the same saved sweeps gave at most 0.025 LSB at every corner with the fault, and moved the design's own figures at tt_3v3_27c and ss_3v0_m40c by less than 0.0002 LSB, since the replica leaves its line above code 160 by at most 0.0003 LSB there. tests/test_model.py holds a bend that reaches code 300.

Replica runs
~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c --samples 0 -j 2``, the same command with ``--corner ss_3v0_m40c``, and ``signoff sim signoff/lirladder.toml model --samples 10 --corner tt_3v3_27c -j 4``, all on commit d3d1537, with the extracted ladder and the schematics of the buffer, the gain network and the bias. Ranges are given as range 1 / range 2, and the seeds as the range over seeds 1 to 10.

.. list-table::
   :header-rows: 1

   * - Run
     - est_error_lsb
     - agreement_lsb
     - agreement_code_lsb
     - gmin_fallbacks
   * - tt_3v3_27c
     - 0.2950 / 0.2916
     - 0.0059 / 0.0070
     - 0.0075 / 0.0075
     - 2 / 2
   * - ss_3v0_m40c
     - 0.2942 / 0.2921
     - 0.0051 / 0.0051
     - 0.0085 / 0.0085
     - 8 / 14
   * - ten seeds, range 1
     - 0.2941 to 0.2956
     - 0.0005 to 0.0085
     - 0.0071 to 0.0110
     - 2
   * - ten seeds, range 2
     - 0.2911 to 0.2920
     - 0.0003 to 0.0080
     - 0.0072 to 0.0115
     - 1 to 4

``signoff run signoff/lirladder.toml --only spec,faults -j 4`` on the same commit passed all 24 items of its spec check, so every bench still finds its vectors with the split top level. Its model runs at the other two corners gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - est_error_lsb
     - agreement_lsb
     - agreement_code_lsb
     - gmin_fallbacks
   * - ss_3v0_125c
     - 0.3027 / 0.2989
     - 0.0034 / 0.0040
     - 0.0178 / 0.0178
     - 2 / 2
   * - ff_3v6_m40c
     - 0.2929 / 0.2900
     - 0.0035 / 0.0035
     - 0.0038 / 0.0038
     - 3 / 2

At the corners the replica is the same circuit as the DAC's buffer with no mismatch, and est_error_lsb and agreement_lsb lie within 0.0001 LSB of those of the same commands on commit 1726353, before the replica, with the same fallback counts. In the seeds the replica's offset lies between -2.27 and 2.53 mV, its own draw, and the worst code-by-code difference stays within 0.0115 LSB (seed 10, range 2), far inside the 0.2 LSB of the row.

The replica costs CPU time in every model sweep. The run.sp that the commands above left for one range, and the one of the same command on commit 1726353 before the replica, were rerun alone with ``ngspice -b`` on one thread under /usr/bin/time, before and after side by side, twice. The run.sp at ss_3v0_m40c came from commit 74a0e61, whose bench deck is the same. Every rerun included the split top level, which leaves the DAC's netlist as it was:

.. list-table::
   :header-rows: 1

   * - Sweep
     - Before, CPU s
     - After, CPU s
   * - tt_3v3_27c, range 1, 2 fallbacks
     - 34.9, 35.1
     - 36.4, 42.7
   * - ss_3v0_m40c, range 2, 14 fallbacks
     - 68.1, 69.9
     - 79.7, 86.6

Other work shared the machine, which spreads the times. The least times grow by 4 % at typical and 17 % at ss_3v0_m40c, where the fallback count stays the same, so the replica adds about 1.5 to 12 s to a sweep. Over the 28 model sweeps of CI and the 8 of the model's fault that comes to roughly 2 to 7 CPU-minutes, an estimate from these two sweeps and not a measurement of CI.

Model's fault
~~~~~~~~~~~~~

The model's planted fault (tests/faults/cascode_bias_wrong_net.patch) wires the gates of the folded cascode MN3 and MN4 in the buffer to IBIAS in place of vbn2. The folding nodes rise by about 0.5 V, the input pair loses headroom at the bottom of its range, and the transfer bends near code 32. The fault's runs were made with ``signoff sim`` at tt_3v3_27c on a clone of commit 907f82a with the patch applied and ``make netlist`` rerun. The design's figures come from the ``make signoff`` run of commit 8ec4204.

.. list-table::
   :header-rows: 1

   * - Figure (range 1 / range 2)
     - Design
     - Fault
   * - dc bench, peak INL (LSB)
     - 0.058 at code 725 / 0.056 at code 853
     - 0.502 at code 69 / 0.692 at code 288
   * - dc bench, inl_bottom_lsb (codes 32 to 160)
     - 0.022 / 0.015
     - 0.502 / 0.549
   * - model bench, est_error_lsb
     - 0.295 / 0.292
     - 0.734 / 0.673
   * - model bench, agreement_lsb
     - 0.0059 / 0.0069
     - 0.0054 / 0.096

The structured fit cannot express a bend confined to the lowest codes, so the estimator's error against the model's noiseless INL rises above 0.4 LSB and the fault fails the estimator row with a figure. The agreement stayed met in those runs, because the model then took the bend from the same sweep. In range 2 the bend reaches code 288, above the model's bend table of that time (codes 32 to 159), and the agreement there moved by 0.09 LSB.

In ``signoff run signoff/lirladder.toml --release`` on commit 0675637 the fault failed the estimator row in all eight runs of its corners and ranges:

.. list-table::
   :header-rows: 1

   * - Corner
     - est_error_lsb (range 1 / 2)
     - Transistors' peak INL (LSB)
     - agreement_lsb
   * - tt_3v3_27c
     - 0.734 / 0.673
     - 0.504 / 0.691
     - 0.0054 / 0.096
   * - ss_3v0_125c
     - 1.558 / 0.825
     - 1.452 / 0.609
     - 0.013 / 0.014
   * - ss_3v0_m40c
     - 0.663 / 0.412
     - 0.448 / 0.165
     - 0.013 / 0.0069
   * - ff_3v6_m40c
     - 121.5 / 122.0
     - 132.2 / 133.9
     - 6.3 / 7.4

At ff_3v6_m40c the fault leaves the buffer without a working first stage over most of the range, every noise seed is flagged, and the model's bend table no longer describes the output, so the agreement fails there too. At ss_3v0_m40c in range 2 the estimator's error lies only 0.012 LSB above its limit.

The patch changes the buffer cell, so it bends the replica as it bends the DAC's buffer, and the model now takes that bend from the replica over its whole sweep. In ``signoff run signoff/lirladder.toml --only spec,faults -j 4`` on commit d3d1537, which ran the four faults of the configuration, the fault failed the estimator row in all eight runs, and the code-by-code agreement stayed met:

.. list-table::
   :header-rows: 1

   * - Corner
     - est_error_lsb (range 1 / 2)
     - agreement_lsb
     - agreement_code_lsb
     - gmin_fallbacks
   * - tt_3v3_27c
     - 0.769 / 0.491
     - 0.0023 / 0.0010
     - 0.0076 / 0.0075
     - 2 / 3
   * - ss_3v0_125c
     - 1.559 / 0.832
     - 0.0095 / 0.0118
     - 0.0179 / 0.0178
     - 2 / 2
   * - ss_3v0_m40c
     - 0.662 / 0.411
     - 0.0046 / 0.0057
     - 0.0085 / 0.0085
     - 9 / 18
   * - ff_3v6_m40c
     - 127.6 / 129.1
     - 0.0000 / 0.0001
     - 0.023 / 0.025
     - 8 / 8

With the whole bend in the model, the agreement at ff_3v6_m40c, which failed before, is met as well. At tt_3v3_27c in range 2 the estimator's error falls from 0.673 to 0.491 LSB, because the model no longer steps at code 160, where the old bend table ended, and no segment can express such a step. At ss_3v0_m40c in range 2 it still lies only 0.011 LSB above its limit, while tt_3v3_27c and ss_3v0_125c fail by a wide margin. The same run caught miller_quarter (29.9 deg at ff_3v6_m40c, range 1), startup_gate_low (no settle_us) and msb_unit_short (DNL 5.12 LSB). It took 20.3 minutes on 4 cores and 65.7 CPU-minutes, nearly all of it the spec check that the faults check needs for its clean side.

Release runs
------------

With every row of the specification built, ``signoff run --release`` was run once on each configuration, on 8 cores with one other sign-off beside it for part of the time:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Commit
     - Verdict
     - Time
   * - signoff/ladder.toml
     - 1607e82
     - SIGNOFF PASS (lock, pex, lvs, drc, spec 2 of 2, faults 1 of 1)
     - 1.6 min
   * - signoff/lirladder.toml
     - 0675637
     - SIGNOFF PASS (lock, spec 17 of 17, faults 4 of 4)
     - 30.8 min

In the lirladder run the spec check took 1502 s and the four faults 346 s. Its worst figures equal those of the ``make signoff`` run of commit 8ec4204, which the datasheet named until the CI run below.

Source of computed rows
   doc/results.py first took a row's source from its bench alone, so the datasheet gave the gradient rows and the wire share as "extracted ladder with wire share" and the fallback rows as "model" or "schematic", and printed a count of 14 as 14.0. Those rows are computed from the drawn geometry or counted in an ngspice log, and the table now says so, with counts as whole numbers. The same generator also left the buffer, gain network and bias configurations out of the table; their rows now appear with the status pending and the reason from the run's report.

The CI run of commit afcf7d8 (``.ci/run`` on a clean clone, empty HOME, 8 cores with nothing else running), the first with the model bench's replica, took 706 s of wall time and 65.1 CPU-minutes, against 657 s and 61.2 CPU-minutes for commit a7db43c. The 3.9 CPU-minutes more are about 6 s on each of the 36 model sweeps (28 in the spec check and 8 in the run of cascode_bias_wrong_net), within the 4 to 17 % that a single sweep grew by with the replica (Model bench). The other benches did not change. Every sweep of that run fell back at most 14 times in the judged runs and 18 times in a fault run. The README, doc/results.rst and the datasheet's figures come from that run.

Block configurations
--------------------

signoff/buffer.toml, signoff/gainnet.toml and signoff/bias.toml each include their block's locked limits file and hold its one row. Each bench instantiates its block with the blocks that bias and load it, and the configuration lists all of them. Until the blocks were drawn, the cells were listed on their schematics, with the estimated wire loads inside the cells and ``layout = ""``, and this section gives the figures of that time. The configurations now list every cell with its layout (see Blocks put back). signoff judges a row on the schematics as the item ROW/schematic and fails the row itself while a layout is missing, so signoff/pending held the row open. The pending row names the whole bench's missing layouts, since signoff reports them as one item (for the buffer: "bias, buffer, gainnet has no layout yet; met on the schematic"). A pending row for ROW/schematic is refused while that item passes ("nothing fails under the pending row").

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Circuit
     - Row
   * - signoff/buffer.toml
     - offset (benches/buffer_offset.sp)
     - the buffer as a follower in range 1, INP at 0.5 V through one 20 kohm ladder unit, biased by the bias cell, loaded by the gain network and 10 pF, one operating point
     - offset.vos_abs_mv, ten seeds at typical
   * - signoff/gainnet.toml
     - loop (benches/gainnet_loop.sp)
     - the same circuit with RANGE from a host driver and the loop opened between FB and INN, measured by benches/loopgain.spice, which the whole DAC's loop bench includes too
     - loop.pm_deg at both gains and every corner
   * - signoff/bias.toml
     - startup (benches/startup.sp, shared with signoff/lirladder.toml)
     - the bias with the buffer as its load, VDD ramped over 1 us or 1 ms
     - startup.settle_us at both ramps and every corner

The offset bench's operating point falls back to gmin stepping once and completes. For the worst seed of the ten, a transient from a 1 us ramp of every supply gave the same 4.9029 mV, so the operating point is the started bias and not the zero-current state.

Start-up branch behind device probes
   The start-up bench read the bias current and the start-up branch (the pull-up chain and the injector) as drain currents of MOUT, MPULL3 and MSTART, which an extracted bias renumbers. The bias current is now read by an ammeter in the IBIAS line between the buffer's diode and the bias cell's sink. No port of the cell carries the start-up branch alone, so the bench prints the cell's own supply current (cell_ua) from an ammeter in its VDD line. It holds both mirror branches, the pull-up chain and, twice over through the mirror, any current still injected. Its excess over twice the bias current cannot stand in for the branch, because the mirrors' channel-length modulation outweighs it: at typical the cell drew 10.164 uA against twice 5.101 uA, while the pull-up chain alone carried 0.387 uA (ammeters and device probes added to a scratch copy of the netlist of the run before the change).

The figures before the change come from ``signoff sim signoff/lirladder.toml startup -j 2`` on a copy of commit c207bec, and those after it from ``signoff run signoff/lirladder.toml -j 2`` on commit d1985fd, which gave SIGNOFF PASS. The ammeter reads the sink's terminal current, which moves the start-up time at typical from 0.591 to 0.601 us, and the ladder unit in front of the buffer's input moves it to 0.600 us.

.. list-table::
   :header-rows: 1

   * - Corner, 1 us ramp
     - bias_ua before / after
     - settle_us before / after
     - startup_ua before
     - cell_ua after
   * - tt_3v3_27c
     - 5.0989 / 5.1013
     - 0.591 / 0.600
     - 0.387
     - 10.164
   * - ss_3v0_125c
     - 5.5207 / 5.5210
     - 1.123 / 1.124
     - 0.223
     - 10.959
   * - ss_3v0_m40c
     - 3.8345 / 3.8348
     - 0.721 / 0.730
     - 0.353
     - 7.722
   * - ff_3v6_m40c
     - 5.1498 / 5.1607
     - 0.442 / 0.445
     - 0.611
     - 10.322

After a 1 ms ramp the start-up time is 0 at every corner, before and after. In the same run of commit d1985fd the fault startup_gate_low failed the startup row with no settle_us at every corner and ramp, and miller_quarter still failed phase_margin through the shared loop measurement (29.9 deg at ff_3v6_m40c, range 1). On a copy of commit 1787bd0 with the fault applied and ``make netlist`` rerun, ``signoff sim signoff/bias.toml startup -j 2`` printed a bias current of 5 to 89 pA and no settle_us at every corner and ramp. The block configurations list no faults of their own. On a copy of commit d1985fd with miller_quarter applied, ``signoff sim signoff/gainnet.toml loop -j 2`` missed the row in five of its eight runs (27.2 deg at ff_3v6_m40c, range 1).

The block rows from ``signoff run signoff/NAME.toml -j 2`` on commit 1787bd0, each ending SIGNOFF OPEN with its one row pending, are below. The CPU time is that of each run.sp of the run rerun alone with ngspice on one thread. The offset row runs its ten seeds at typical alone. ``signoff sim signoff/buffer.toml offset --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --samples 10 -j 2``, outside CI, gave at most 4.95 mV (ss_3v0_125c, seed 4) over the 40 runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, on the schematics
     - Runs in CI
     - CPU time a run
     - CPU time of the configuration
   * - offset (buffer)
     - 4.90 mV at typical, seed 4 (ten seeds from 0.57 mV)
     - 10
     - 0.35 s at typical, 0.36 to 0.49 s at the other corners
     - 4.9 s
   * - phase_margin (gainnet)
     - 73.9 deg at ff_3v6_m40c, range 1 (92.7 deg at most)
     - 8
     - 0.5 s
     - 5.4 s
   * - startup (bias)
     - 1.12 us at ss_3v0_125c, 1 us ramp
     - 8
     - 6.1 to 6.4 s for the 1 us ramp, 3.7 to 3.8 s for the 1 ms ramp
     - 44 s

The configuration's CPU time is that of the whole ``signoff run`` (user and system, under /usr/bin/time), and the three add under one CPU-minute to CI. The whole DAC's run of commit d1985fd on 2 cores took 89 minutes and 10347 CPU-seconds, with the spec check at 4921 s and the four faults at 443 s.

Estimator
---------

The first estimator flagged a sweep only when its rms residual over the 992 fitted codes exceeded twice the stated noise. A local error hardly moves that figure, so one code 26 LSB off, two codes 8 LSB apart swapped and a bend of -4 LSB at code 32 all passed (Design review, "Review of the release"). lirladder/estimate.py now also flags any code whose residual exceeds 5 times the stated noise, and any 32 consecutive codes whose mean residual exceeds 5 times the noise over the root of 32. The block slides over every position rather than over fixed blocks, because a bend or a step need not start on a block boundary, and no clean sweep of those measured below was flagged with it. On success the rms residual, the worst code and the worst block go to standard error in LSB with their limits.

The flags were measured on the planted ladder of tests/conftest.py (a few units 0.1 to 0.3 % off, 40 ohm switches, the 2 ohm source) with 0.5 LSB rms of noise a reading in the 20 fixed noise seeds and in seeds 21 to 220. A bend is a dip of depth D at code 32 that shrinks as the square of the distance to code 100 and is zero from there up (D times ((100 - k) / 68) squared, in LSB, at code k), the shape of the model's own tests. The figures come from ``build/venv/bin/python -m pytest -q -s tests/test_estimate.py -k "more_seeds or smallest or listed"`` on commit 4d629eb, in which the tests pin each one.

.. list-table::
   :header-rows: 1

   * - Sweep (structured fit unless named)
     - Flagged, seeds 1 to 20
     - Flagged, seeds 21 to 220
   * - clean
     - 0
     - 0
   * - clean, free fit
     - 0
     - 0
   * - codes 300 and 308 swapped
     - 20
     - 200
   * - code 300 5 LSB high
     - 20
     - 200
   * - code 700 5 LSB low
     - 20
     - 200
   * - bend of -2, -4 and -8 LSB
     - 20 each
     - 200 each

On a 0.05 LSB grid, the smallest bend flagged in all 20 seeds has D = -1.6 LSB (-1.55 LSB passes in one seed). The smallest single-code error flagged in all 20 seeds is 4.3 LSB high and 4.6 LSB low, each placed in every seed on the code whose own noise hides it best (the most opposed residual of the seed's clean fit). These are the datasheet's figures. A bend of -1 LSB, a swap of codes 300 and 301, and a bend of -4 LSB in the free fit stay in the tests as listed misses (pytest's xfail), because each leaves an INL error above 0.4 LSB unflagged in some seed.

Every threshold is pinned from both sides on the noiseless planted ladder. A pattern of plus and minus that follows bits 0 and 1 (plus where they agree) is orthogonal to every fitted term and has no mean over any four codes, so it sets the rms residual without touching the code and block figures: 1.9 times the noise passes and 2.1 times is flagged. One code at 4.9 and 5.15 times the noise, and a 32-code step at codes 400 to 431 that leaves 0.95 and 1.05 times the block limit after the fit, do the same for the other two flags. A bow of 7.8 LSB is recovered and one of 8.2 LSB is held at the 8 LSB bound. On scratch copies of lirladder/estimate.py of commit 4d629eb with the rms limit at 4 or 1 sigma, the bound at 16 or 4 LSB, either local limit one sigma higher or lower, the block 16 codes long, the overload margin doubled or halved, the range taken from the extreme readings, or a slope of -1 V a code let through, tests/test_estimate.py failed without its command-line tests, and with the file checks left out of the reading it failed in its command-line tests.

On the model, none of the 560 noisy sweeps of the CI run of commit afcf7d8 (20 noise seeds on each of the 28 model runs of the spec check, corners and mismatch seeds) was flagged, by the structured fit or by the free one (flagged_seeds and flagged_free_seeds in each run's command.log).

Tester files
   A byte-order mark is now accepted. A reading more than half the span of the 10th to 90th percentile of all 1024 readings outside that span is refused as an overload (exit 2, naming the code), so an overload at code 32 or 1023 cannot widen the range it is judged by. A sweep whose least-squares slope over codes 32 to 1023 is not positive is refused, since its two end readings alone can be wrong. A bit-reversed sweep stays inside the range and rises, and is flagged with exit 3. Both refusals are made when the file is read, so the model's own fits, which take a transfer straight from the model, are never refused and a model fault still fails with a figure. A closed standard output ends the command quietly, and ``pip install .`` gives the command ``lirladder-estimate``.

Slope of a flat sweep
   The slope was first taken from numpy's polyfit, which gave the flat sweep of the tests a positive slope of rounding size, so a sweep of equal readings was let through to the fit. The slope is now the centred least-squares sum, which is exactly zero there, and such a sweep is refused.

Build without the network
   The venv that ``make venv`` creates came with setuptools 65.5.0, whose build backend needs the separate wheel package, so ``pip install --no-build-isolation`` stopped with "invalid command 'bdist_wheel'". requirements.txt now pins setuptools 84.2.1, which builds wheels itself. An in-tree build also writes lirladder.egg-info into the source folder, so the packaging test in tests/test_estimate.py builds from a copy of pyproject.toml and lirladder/ into a temporary folder and runs the installed command and ``python -m lirladder.estimate`` from another temporary folder.

A fresh venv outside the project (``python3 -m venv /tmp/estvenv`` and ``/tmp/estvenv/bin/pip install`` of the work tree, with the package index) installed lirladder 0.1.0 with numpy 2.4.6 and scipy 1.17.1 on commit 4d629eb, and ``lirladder-estimate tests/cases/sweep_bom_crlf.csv --noise-lsb 0.5``, given the file's full path, ran from /tmp with exit status 0 and the residual line of the datasheet.

Drawn gain network
------------------

The gain network is drawn by layout/gainnet.tcl in Magic and checked by ``signoff run signoff/gainnet.toml``. Each feedback resistor is drawn as four rppd units of 96.2 um by 5 um in series, which LVS merges back into the schematic's 384.8 um resistor. The ten units stand in one row at a 10 um pitch, in this order from the left (D dummy, U upper resistor, L lower resistor)::

    D U L L U U L L U D

Both resistors have their centroid at the middle of the row, so a linear gradient along the row leaves their ratio, and with it the gain in range 2, unchanged. The upper resistor runs from OUT at slot 1 through slots 4 and 5 to FB at slot 8, and the lower one from the switch drain at slot 7 through slots 6 and 3 to FB at slot 2. The units of each resistor are joined top, bottom, top. The top straps are Metal3 above the row, the lower resistor's inside the upper one's, and the bottom links are Metal4 tracks below it.

Every unit, dummies included, has the ladder's head pads, contacts and cut arrays and lies under the same Metal3 plate, 9.2 um wide and tied to its top head. In ``make layout`` on commit a9b543a, ``klayout -zz -r layout/cover.py`` on the cell found all ten bodies 100 % under Metal3 and 0 % under every other metal. The heads of both dummies go to Metal1 tie rails above and below the row. pSD tie strips with contacts along their whole length run between every pair of units and beyond both ends, eleven in all, and join both rails. The first dummy's lane takes the rails down to the VSS bus, a Metal4 strip 11 um wide along the bottom of the cell.

The upper and lower paths are drawn alike. Both FB ends come down lanes of the same length to one Metal4 track, labelled FB halfway between them. The OUT lane and the switch drain's lane run down the same length. The lower resistor's bottom link is the longer one (30 um against 10 um), and its Metal4 strap is narrowed to 2.14 um so that both resistors' links hold the same 29.56 squares of Metal3 and Metal4 with the same contacts and cuts. From build/layout/gainnet_wires.csv of that build and the kit's sheet and cut resistances (lirladder.wires.read_rules), the branches come to the following, in ohm:

.. list-table::
   :header-rows: 1

   * - Branch
     - Nominal style
     - High style
   * - out_upper
     - 2.11
     - 2.96
   * - upper_links
     - 12.38
     - 17.83
   * - fb_upper
     - 2.61
     - 3.66
   * - fb_lower
     - 2.61
     - 3.66
   * - lower_links
     - 12.38
     - 17.83
   * - lower_switch, to the switch's contacts
     - 2.72
     - 3.97

The upper path and the lower path up to the switch's channel differ by 0.61 ohm (1.01 ohm in the high style), 0.003 % of a 20 kohm resistor, which the capacitance-only extraction does not simulate.

The range switch is one 20-finger device of 7.5 um fingers below slot 7. Its drain columns are combed up in Metal2 to a drain bar, where the lower resistor's lane lands with a via2 array, and its source columns down to a source bar, which is stacked to the VSS bus and has a p-tap below it. The driver's two inverters stand to the right of the switch, each PMOS over its NMOS with the gates joined in Metal1 between them, in one NWell with an n-tap under the VDD rail. The second inverter's drains drive the switch's gate strap, carried out to them in Metal1. The compensation capacitor CCOMP stands below slots 2 and 3, between the OUT lane and the FB track. Its bottom plate (Metal5) reaches up to the FB track with a via4 array, and its top plate (TopMetal1) goes left to a via stack on the OUT lane. The cell is 100.66 um wide and 166.3 um tall (16740 um²).

.. list-table::
   :header-rows: 1

   * - Port or net
     - Layer
     - Place
   * - VDD
     - Metal2
     - rail over the driver's n-tap
   * - VSS
     - Metal4
     - bus along the bottom of the cell
   * - OUT
     - Metal3
     - lane from the first upper unit, level with the switch's drain bar
   * - FB
     - Metal4
     - FB track, halfway between the two FB ends
   * - RANGE
     - Metal1
     - first inverter's gates
   * - switch_drain, switch_gate, range_n
     - Metal2
     - drain bar, gate route, route between the inverters (labelled, not ports)

``signoff run signoff/gainnet.toml -j 2`` on commit a9b543a gave zero DRC errors, an LVS match and the phase margins below, SIGNOFF OPEN. The row stays pending because the buffer and the bias of the loop bench are still schematics, and signoff reports the judged runs as met on the schematic for that reason. The drawn column is the extracted gain network with the buffer and the bias on their schematics, and the schematic column the gain network's schematic with its former estimated wire loads, from ``signoff sim signoff/gainnet.toml loop -j 2`` with the schematic and the configuration of commit 62442fe.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, range 1 / 2 (deg)
     - Drawn, range 1 / 2 (deg)
   * - tt_3v3_27c
     - 77.2 / 91.4
     - 72.5 / 90.2
   * - ss_3v0_125c
     - 79.6 / 92.4
     - 75.1 / 91.3
   * - ss_3v0_m40c
     - 80.3 / 92.7
     - 75.7 / 91.6
   * - ff_3v6_m40c
     - 73.9 / 90.0
     - 69.0 / 88.6

The whole DAC with the drawn gain network and the drawn ladder, the buffer and the bias on their schematics, was run with ``signoff sim signoff/lirladder.toml BENCH --corner tt_3v3_27c --samples 0 -j 2`` on commit 3be7f06, whose cell is the same as that of commit a9b543a, one bench at a time. Every row that these runs judged was met. The offset row, which takes ten mismatch seeds, was judged by the same command with ``--samples 10`` on commit 4113229. No other corner of signoff/lirladder.toml was run with this layout.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt_3v3_27c, range 1 / range 2
   * - loop
     - phase margin 73.1 / 90.4 deg (77.9 / 91.6 deg with the gain network's schematic and the configuration of commit 62442fe, same command)
   * - step
     - settling 0.511 / 0.654 us, reference peak 1.77 mA, break-before-make margin 0.885 ns
   * - function
     - worst error 0.0366 % of full scale over both ranges, settled levels 0.0312 to 1.9973 V
   * - dc
     - INL 0.057 / 0.055 LSB, DNL 0.048 / 0.048 LSB, wire share 0.0008 LSB of INL, 2 gmin fallbacks a sweep
   * - model
     - estimator error 0.295 / 0.292 LSB, agreement 0.0059 / 0.0070 LSB, code-by-code agreement 0.0075 LSB, replica gain error 0.0003 / -0.023 %, 2 gmin fallbacks a sweep
   * - supply
     - 247.4 uA from VDD, 61.1 uA from VREF
   * - offset
     - 0.098 mV without mismatch, at most 2.94 mV in the ten seeds (seed 2, range 2)

The layout fault fb_end_on_dummy (tests/faults/fb_end_on_dummy.patch) takes the upper resistor's FB lane from the dummy at slot 9 in place of its neighbour at slot 8. FB is then shorted to VSS through the dummy's tie rails, and in the run above the faults check caught it by LVS ("the ports VSS and FB are shorted"). On a copy of commit a9b543a with the patch applied and ``make layout`` rerun, ``signoff run signoff/gainnet.toml --only drc,lvs -j 2`` gave zero DRC errors and the same LVS failure.

Metal2 area of the narrow NMOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first inverter's 0.5 um NMOS left its source column with 0.088 um² of Metal2, below the 0.144 um² of M2.d. The column is extended 0.3 um downward.

Single vias without a cut
~~~~~~~~~~~~~~~~~~~~~~~~~

The single via1 of the range_n and switch_gate routes was first drawn 0.19 um square. Magic's squares-grid output keeps a 5 nm border inside a via region, so it wrote no cut, and LVS found the second inverter's gates and the switch's gate each on a net of its own. The vias were then drawn 0.2 um square, and later 0.61 um long with two cuts (Single cuts in the ladder, gain network and bias).

Plates load the feedback chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn gain network lost 4.5 to 4.9 deg of phase margin in range 1 against its schematic. The extraction puts 23 to 32 fF to VSS on every node between the units, nearly all of it the Metal3 plates and the straps, so each resistor becomes an RC line that delays the feedback. In scratch copies of the ff_3v6_m40c, range 1 deck of the run above, rerun with ngspice, the phase margin was 69.0 deg as extracted, 74.2 deg with every extracted capacitance removed, 73.6 deg with only FB's kept and 72.9 deg with every capacitance to VSS removed except those of the resistor bodies' floating nodes. The margin stays 14 deg above the specification's 55 deg, so the plates were kept alike on every unit as the ladder has them.

Drawn bias
----------

The bias is drawn by layout/bias.tcl in Magic and checked by ``signoff run signoff/bias.toml``. The cell is 98 by 65.5 um (6417 um²). Every MOS is a single finger from the kit's generator with its gate contact on top only, so that its source and drain columns (Metal2 over Via1 along the whole width) are free below the channel.

The NMOS of the beta multiplier and the output stand in one row of 40/4 um devices at a 6 um pitch, in this order from the left (D dummy)::

    D M2A M2B M1 MOUT M2C M2D D

The four M2 units are centred on the middle of the row, and so are M1 and MOUT as a pair, each of them half a pitch from it. The units left of the centre have their sources on the left and those right of it on the right. MSENSE, the same device, stands 9 um beyond the right dummy. MSTART is placed beyond it above the bands and MKEEP below the row's VSS band. M3 and M4 stand side by side between two dummies in the n-well above the row, and the pull-up chain MPULL1 to MPULL3 is stacked beside them in the same well, its links drawn outside the columns at alternate ends. R1 is one rppd unit of 1 by 50 um between two dummies of the same geometry at a 3 um pitch, left of the NMOS row. Every terminal of a dummy lies on its rail (VSS for the NMOS and the resistors, VDD for the PMOS), so LVS drops them. The resistor dummies carry Metal1 over their bodies from head to head.

Metal3 bands cross the NMOS row, each reached from its columns by a Via2 array: pgate, IBIAS at MOUT's drain, the startup node at MSENSE's drain, rtop and VSS. The NMOS gates join on a Metal2 strap above the row, which runs on to MKEEP's drain line, and the PMOS gates on a Metal2 strap above their row. Metal4 lines carry pgate and ngate between the two rows, the startup node from MPULL3 to MSENSE, MSTART and MKEEP, and VSS to the pull-up gates and MSTART's source. R1's head meets the rtop band through a Metal3 riser over its body, and its foot meets the VSS band through a Metal1 strap, joined with the feet of its dummies, and a Metal3 riser. A p-tap ring encloses every NMOS and is tied to the VSS riser on its left side, and a p-tap strip runs down every gap of the NMOS row and between its right dummy and MSENSE, joined to the ring at both ends (Tap strips in the NMOS row). An n-tap ring encloses the PMOS inside the n-well, 0.62 um from its edge, and is tied to the VDD band. R1 and its dummies lie outside the p-tap ring.

.. list-table::
   :header-rows: 1

   * - Net
     - Label
     - Layer and place
   * - VDD
     - port
     - Metal3, the VDD band over the PMOS row
   * - VSS
     - port
     - Metal3, the VSS band of the NMOS row
   * - IBIAS
     - port
     - Metal3, beside MOUT's drain
   * - rtop, pgate, startup
     - inner
     - Metal3, their bands
   * - ngate
     - inner
     - Metal2, the NMOS gate strap

The wire table build/layout/bias_wires.csv holds the branch resistor, from the source column of M2D (the unit farthest from R1) along the rtop band to R1's head, and from R1's foot along the VSS band to M1's source column. Each device column is counted whole from its far end, and the path through one M2 unit stands for the four in parallel, so the sum is an upper bound. Computed from the table with the kit's sheet and cut resistances, it is 40.2 ohm in the nominal style and 53.5 ohm in the high style, 0.31 % and 0.41 % of R1. Of the nominal figure, 20.7 ohm is the two device columns (0.2 um of Metal2) and 11.3 ohm the three contacts at each of R1's ends, which the unit's geometry sets.

``signoff run signoff/bias.toml -j 2`` on commit cc1dcdf gave zero DRC errors, an LVS match and SIGNOFF OPEN in 36 s of wall time and 70.6 CPU-seconds. The startup row was met at every corner with the extracted bias, but signoff reports it as met on the schematic and keeps it open, because the buffer that loads the bias in benches/startup.sp has no layout yet. A run of the spec check alone with the pending row removed gave SIGNOFF FAIL. The pending row therefore stays and names the buffer. The final currents equal those of the schematic to five digits. Start-up is slower by 4 to 10 %, because the extracted ngate net carries about 170 fF against the 10 fF that the schematic estimated. The schematic figures are those of the run of commit d1985fd (Block configurations).

.. list-table::
   :header-rows: 1

   * - Corner, 1 us ramp
     - bias_ua
     - settle_us, schematic
     - settle_us, drawn
   * - tt_3v3_27c
     - 5.1013
     - 0.600
     - 0.623
   * - ss_3v0_125c
     - 5.5210
     - 1.124
     - 1.232
   * - ss_3v0_m40c
     - 3.8348
     - 0.730
     - 0.778
   * - ff_3v6_m40c
     - 5.1607
     - 0.445
     - 0.484

After a 1 ms ramp the start-up time is 0 at every corner. The whole DAC with the drawn bias, the extracted ladder and the schematics of the buffer and the gain network met every row that ``signoff sim signoff/lirladder.toml BENCH --corner tt_3v3_27c --samples 0 -j 2`` printed on commit cc1dcdf, and the offset bench was run with ``--samples 10`` as well. Ranges are given as range 1 / range 2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at typical
   * - startup
     - settle_us 0.623 (1 us ramp) and 0 (1 ms ramp), bias_ua 5.1013
   * - supply
     - idd_ua 247.41, iref_ua 61.138
   * - dc
     - INL 0.0572 / 0.0548 LSB, DNL 0.0478 / 0.0478 LSB, 2 gmin fallbacks a sweep
   * - offset
     - 0.098 mV without mismatch; 2.956 mV at most in ten seeds (seed 2, range 2)
   * - function
     - error_pct 0.0367
   * - step
     - settle_us 0.550 / 0.660, iref_peak_ma 1.772, bbm_margin_ns 0.885
   * - loop
     - pm_deg 77.9 / 91.6
   * - model
     - est_error_lsb 0.295 / 0.292, agreement_lsb 0.0059 / 0.0070, agreement_code_lsb 0.0075, 2 gmin fallbacks a sweep

``signoff run signoff/lirladder.toml -j 2`` on commit dd0dd37, whose layout and configurations are those of commit cc1dcdf, then gave SIGNOFF PASS in 2114 s of wall time and 4106 CPU-seconds, with every row met at every corner and in every seed. The startup row's worst figure is 1.232 us at ss_3v0_125c after a 1 us ramp, against 1.12 us with the bias's schematic. The extraction renumbers the bias's devices, and mismatch draws follow the netlist's order, so each seed draws another sample for the bias than before. In the seeds the model agreement moved to 0.0104 LSB at most (seed 6, range 1, against 0.0085) and the code-by-code agreement to 0.0125 LSB (seed 6, range 1, against 0.0115), while the worst INL, DNL and offset did not move (0.244 LSB, 0.360 LSB and 2.956 mV). The same run caught all four faults: miller_quarter (29.9 deg at ff_3v6_m40c, range 1), startup_gate_low (no settle_us in 8 of 8 runs), msb_unit_short (DNL 5.12 LSB) and cascode_bias_wrong_net (estimator error 0.41 to 129 LSB).

The start-up bench was also run at the crossings with the drawn bias, by ``signoff sim crossings/crossings.toml startup --corner ff_3v0_125c,ss_3v0_125c_bcs,ff_3v6_m40c_wcs,sf_3v0_125c,fs_3v0_125c,sf_3v6_m40c,fs_3v6_m40c --samples 0 -j 2`` on commit 86bfa4b. The bias currents equal those of the schematic's run of commit c3d212b (Crossings) to the printed digits, and the start-up time after a 1 ms ramp is 0 at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing, 1 us ramp
     - bias_ua
     - settle_us, schematic
     - settle_us, drawn
   * - ff_3v0_125c
     - 7.0976
     - 1.33
     - 1.359
   * - ss_3v0_125c_bcs
     - 7.2383
     - 1.12
     - 1.233
   * - ff_3v6_m40c_wcs
     - 3.9213
     - 0.51
     - 0.551
   * - sf_3v0_125c
     - 6.2613
     - 1.08
     - 1.171
   * - fs_3v0_125c
     - 6.1748
     - 1.21
     - 1.291
   * - sf_3v6_m40c
     - 4.5300
     - 0.52
     - 0.556
   * - fs_3v6_m40c
     - 4.4607
     - 0.53
     - 0.565

The planted fault startup_gate_low is now a patch of layout/bias.tcl that draws MSTART's gate onto the VSS line in place of the startup node. On a copy of commit cc1dcdf with the patch applied and ``make layout`` rerun, ``signoff sim signoff/lirladder.toml startup -j 2`` and ``signoff sim signoff/bias.toml startup -j 2`` printed a bias current of 2.8 to 86 pA and no settle_us at every corner and ramp, so the row is not measured and fails. signoff's own faults check was run on a second copy of the same commit, whose signoff/bias.toml listed the fault with the same entry: ``signoff run signoff/bias.toml --only spec,faults -j 2`` reported it caught by spec:startup (8 of 8 runs gave no value).

Channel below the cell's origin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its gate contact on top only, the kit's generator centres the device together with that contact, so the channel lies 0.095 um below the cell's origin. The straps and bands drawn from the nominal geometry then sat 0.095 um off the gate pads (22 M2.b and 9 M2.e errors), and LVS found the gate straps apart from the gates. The script places every MOS 0.095 um higher.

Cuts under 0.2 um
~~~~~~~~~~~~~~~~~

Magic writes a Via2 cut only into a region at least 0.2 um wide, one 0.19 um cut with a 5 nm border. Gate vias drawn 0.19 um tall wrote no cut, and LVS found the pull-up gates off VSS and MSTART and MKEEP off the startup node. Every cut region was then drawn at least 0.2 um on each side, and every one that held a single cut was later drawn 0.61 um long with two (Single cuts in the ladder, gain network and bias).

Column vias beside a gate pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the 0.5 um devices a Via2 in the middle of a column grew its Metal2 to 0.16 um from the corner of the gate pad (M2.b). Those vias sit in the lower part of the column, 0.245 um below the pad.

Pull-up links beside the gate pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first links of the pull-up chain ran straight down beside the columns, 0.2 um from the next device's gate pad (M2.b). Each link now leaves its column sideways and runs down at least 0.9 um from the gate pads.

Tap strips in the NMOS row
~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS units are 40 um wide, so the middle of every unit lies 21.75 um from the ring's top and bottom sides, and from M1 to MSENSE more than 20 um from its left and right sides as well. LU.b allows 20 um. A p-tap strip 0.6 um wide, with contacts and Metal1 along it, therefore runs down each of the seven gaps of the row, 0.36 um from the diffusion on either side, and one more between the right dummy and MSENSE. A strip in every gap, and not only where the reach needs one, gives every unit the same neighbours. The kit's deck grows the p-taps by 20 um and flags only an N+Activ shape that they do not touch at all, so it passes a unit whose ends lie near a tap. The layout build checks every part of N+Activ outside NWell against the grown taps itself (layout/ties.py) and deletes a cell in which any part lies farther.

Drawn buffer
------------

The buffer is drawn by layout/buffer.tcl in Magic from the kit's generators and checked by ``signoff run signoff/buffer.toml``. Every transistor is drawn as single-finger units or as one multi-finger device, which LVS merges back into the schematic's devices. Six rows are stacked from the bottom, the NMOS rows below and the PMOS rows above, with the Miller capacitor to the right of the routing. The cell measures 167.1 by 128.6 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices and order (D dummy)
     - Unit
   * - sinks
     - D, MN1 and MN2 in ABBA ABBA ABBA, D
     - 6/3 um, one finger
   * - cascodes
     - D, MN3 and MN4 in ABBA ABBA, D
     - 12/2 um, one finger
   * - output
     - MNB4, MNB2, MNB1, MNB3, MNO, RZ
     - MNO 8 fingers of 10/0.5 um
   * - loads
     - D, MPL1, MPL2, D, D, MPC1, MPC2, D
     - 6/2 and 6/0.5 um, one finger
   * - input
     - D, MP1 and MP2 in ABBA ABBA, D
     - 12/0.75 um, one finger
   * - mirrors
     - MPB0, MPB1, MPB2, MPB3, MPT, MPO
     - MPT 6 fingers and MPO 30 fingers of 2/1 um

Every unit has the same orientation, with its gate strap on top carried left to a metal2 lane. A dummy has its gate strapped to its first column and every terminal on VDD or VSS, so LVS drops it. It is still a device of the extracted netlist, ten in all. Each row sits in its own tap ring 1 um from the devices, n-taps for the PMOS rows inside one NWell that covers all three, p-taps for the NMOS rows, and each ring is joined at two corners to the row's supply track.

The routing keeps one direction on each layer. Drain and source columns are the generator's metal2, carried straight up or down to metal3 tracks that run along the row, one track for each net and side. A net that meets several rows or sides, or is a port, has a metal4 spine to the right of the rows, and its tracks run out to it. The six ports are labelled on their spines. Metal5 carries the capacitor's bottom plate (OUT) to its spine, and its top plate (cz) goes from TopMetal1 through a TopVia1 array to a metal5 pad over the cz spine. Every layer change is a cut array of two or more cuts (see Single cuts in the buffer, under Blocks put back).

The input pair is centred on the tail device MPT. A metal4 riser at the pair's centre joins the tail device's drain track to the pair's source track, and every source column of the pair lands on that track. With the ABBA ABBA order each side's four fingers lie at the same total distance from the riser (26.64 um of metal3 for each side). The wire table takes the four generator columns of a side as one column four times as wide, with all their contacts, via1 and via2 cuts, then the metal3 track up to the side's farthest finger (12.22 um for MP1 and 8.89 um for MP2, since the order's outer fingers are MP1's), and the 9.6 um riser with two via3 cuts at each end (see Wire table summed parallel fingers). The output branch lists both output devices' drain columns and tracks up to the OUT label on its spine.

The figures below come from commit 39bf0b1. ``signoff run signoff/buffer.toml -j 2`` gave zero DRC errors, an LVS match, 21483 um2 of cell area and 579 fF of extracted wiring, and ended SIGNOFF OPEN. The offset row was met with the extracted buffer at 5.01 mV (typical, seed 8, ten seeds from 0.42 mV) and stays pending because the bias and the gain network of its bench are still on their schematics, which signoff reports as met on the schematic. ``signoff sim signoff/buffer.toml offset --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --samples 10 -j 2`` gave at most 5.07 mV (ss_3v0_125c, seed 8) over the 40 runs, with a sigma of 1.32 to 1.36 mV, and the same command with ``--schematic`` gave 4.95 mV and 1.29 to 1.30 mV. The extracted devices are numbered differently from the schematic's, so each seed draws other mismatch values, and the two sets differ by sampling alone.

With the drawn buffer in signoff/lirladder.toml, ``signoff sim signoff/lirladder.toml BENCH --corner tt_3v3_27c --samples 0 -j 2`` on commit 73d7f7a (the same layout) met every row of each bench. The offset bench gave 0.099 mV.

.. list-table::
   :header-rows: 1

   * - Bench
     - Range 1
     - Range 2
   * - loop, phase margin and unity-gain frequency
     - 76.1 deg, 6.10 MHz
     - 90.6 deg, 3.26 MHz
   * - step, settling
     - 0.552 us
     - 0.662 us
   * - dc, INL and DNL
     - 0.057 and 0.048 LSB
     - 0.055 and 0.048 LSB
   * - model, estimator error and agreement
     - 0.295 and 0.0059 LSB
     - 0.292 and 0.0069 LSB

The dc and model sweeps fell back to gmin stepping twice each. The loop bench at all four corners (``signoff sim signoff/lirladder.toml loop -j 2`` on commit 39bf0b1) gave at least 72.9 deg (ff_3v6_m40c, range 1). With every cell on its schematic (``--schematic``, same commit) the typical loop gave 78.1 and 91.7 deg and the step settled in 0.534 and 0.659 us.

Both buffer faults patch layout/buffer.tcl and are built with ``make layout``. They were run on copies of commit 73d7f7a with the patches of commit 39bf0b1 applied. With miller_quarter, ``signoff sim signoff/lirladder.toml loop -j 2`` missed the phase margin in five of its eight runs, down to 24.6 deg at ff_3v6_m40c in range 1 (29.3 deg at typical). With cascode_bias_wrong_net, ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c,ss_3v0_125c --samples 0 -j 2`` gave an estimator error of 0.744 and 0.536 LSB at typical and 1.565 and 0.832 LSB at ss_3v0_125c, with at most three gmin fallbacks a sweep. Its fold nodes stood at 0.74 and 1.27 V against 0.35 and 0.36 V in the buffer's offset bench at typical (seed 1, the run's deck rerun with the nodes printed), and the typical dc bench put the worst INL at code 63 in range 1 (0.476 LSB) and at code 256 in range 2 (0.753 LSB). Both faults also fail LVS against the schematic.

``signoff run signoff/lirladder.toml --only faults -j 2`` on commit 216199b ran each fault's own row on one core. miller_quarter failed phase_margin at 24.6 deg (ff_3v6_m40c, range 1, five of eight runs), startup_gate_low gave no settle_us in any of its eight runs, msb_unit_short failed dnl at 5.12 LSB (ss_3v0_125c, range 1, all eight runs) and cascode_bias_wrong_net failed the estimator in all eight runs, from 0.412 LSB up to 132 LSB (ff_3v6_m40c, range 2). The check still ended in an error for all four faults, because its clean run of every row on the other core had not finished after signoff's 60 minutes. That clean run had completed 4 function, 28 dc, 20 offset, 8 step, 8 loop, 8 startup and 1 supply run and 21 of the 28 model sweeps, and their worst figures lay within the limits. They were an offset of 3.11 mV (typical, seed 4), an INL of 0.247 LSB and a DNL of 0.360 LSB (typical, seed 8), a settling time of 0.964 us (ss_3v0_125c, range 1), a phase margin of 72.9 deg (ff_3v6_m40c, range 1), a supply current of 247 uA (typical), an estimator error of 0.303 LSB (ss_3v0_125c, range 1) and 14 gmin fallbacks in one sweep (ss_3v0_m40c, range 2).

Units off the 5 nm grid
   The single-finger pair units first stood 3.325 um apart, so every second unit's centre fell halfway between two points of the 5 nm grid. The device and the gate strap drawn beside it were rounded differently, which left a metal1 notch (M1.b) and one finger of MP2 with its gate open, and LVS found 13 PMOS against 12. Unit positions are now rounded to 10 nm.

Source paths 10 nm apart
   With positions rounded to 10 nm the pair's pitch alternated between 3.32 and 3.33 um, and the metal3 runs of the two source paths came out at 26.63 and 26.64 um. The units are now 1.105 um apart, which puts every single-finger pitch on the 10 nm grid, and both paths measure 26.64 um.

Blocks put back
---------------

Once all three blocks were drawn, every configuration lists all of its cells with their layouts and capacitance-only parasitics, and the schematics of the buffer, the gain network and the bias no longer carry estimated wire loads. The loads of the wires between the cells stay in spice/lirladder.spice and in the block benches (10 to 30 fF a net), because that wiring is not drawn yet. Every bench of signoff/lirladder.toml and of the three block configurations now simulates the four cells extracted. The faults miller_quarter and cascode_bias_wrong_net patch layout/buffer.tcl, startup_gate_low patches layout/bias.tcl, and each is built with ``make layout``.

The figures below come from ``.ci/run`` on a clean clone of commit a9f398d, with every layer change an array of cuts, which gave SIGNOFF PASS on all five configurations. The run before the blocks were drawn is that of commit afcf7d8.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic blocks (afcf7d8)
     - Extracted blocks (a9f398d)
   * - offset, signoff/buffer.toml
     - 4.90 mV, seed 4
     - 3.76 mV, seed 3
   * - phase_margin, signoff/gainnet.toml
     - 73.9 deg, ff_3v6_m40c, range 1
     - 67.1 deg, ff_3v6_m40c, range 1
   * - startup, signoff/bias.toml
     - 1.12 us, ss_3v0_125c, 1 us ramp
     - 1.23 us, ss_3v0_125c, 1 us ramp
   * - offset, whole DAC
     - 2.95 mV, seed 2, range 2
     - 3.10 mV, seed 4, range 1
   * - settling
     - 0.956 us, ss_3v0_125c, range 1
     - 0.928 us, ss_3v0_125c, range 1
   * - phase_margin, whole DAC
     - 74.8 deg, ff_3v6_m40c, range 1
     - 68.0 deg, ff_3v6_m40c, range 1
   * - startup, whole DAC
     - 1.12 us
     - 1.23 us
   * - estimator
     - 0.303 LSB
     - 0.303 LSB
   * - inl_mismatch, dnl_mismatch
     - 0.244, 0.360 LSB
     - 0.247, 0.360 LSB
   * - model_agreement_mismatch, agreement_code_mismatch
     - 0.0085, 0.0115 LSB
     - 0.0093, 0.0103 LSB
   * - gmin fallbacks, worst sweep
     - 14
     - 14

The phase margin falls by about 7 degrees in range 1, mostly from the Metal3 plates of the feedback pair (Drawn gain network), and the bias starts about 10 % later because its extracted ngate net carries about 170 fF (Drawn bias). An extracted cell's devices are numbered otherwise than the schematic's, so every mismatch seed draws another sample for them, and the seed figures move by that sampling alone. In the same run the faults were caught: miller_quarter at 22.3 deg (ff_3v6_m40c, range 1), startup_gate_low with no settle_us in 8 of 8 runs, cascode_bias_wrong_net at 0.412 to 132 LSB on the estimator row, msb_unit_short at a DNL of 5.12 LSB, and fb_end_on_dummy and ladder_leg_on_dummy by lvs.

Wire resistance of the blocks
   The extraction has no resistance, so the connections whose resistance could move a figure are recorded in a wire table by each block's script, as the ladder's are, and lirladder/blockwires.py turns them into resistance with the kit's sheet and cut values and into a share at each process corner (build/layout/block_wires.txt). Pieces are added in series, and the alike columns of one row in the buffer are taken as one column as wide as all of them, so each figure is an upper bound. From the layout build of that run: the two source paths of the input pair come to 14.6 and 14.1 ohm (27.9 and 27.3 ohm in the high style), because the farthest MP1 finger lies 3.3 um farther along the feed track than the farthest MP2 finger, which is 7.3 uV of offset at 15 uA a side (8.6 uV at ss). The feedback pair's paths differ by 0.61 ohm (1.01 ohm in the high style), -0.0023 % of gain in range 2 (-0.024 LSB at full scale). The output path from the output devices to the OUT label is at most 61 ohm (ss), a 3.0 mV drop at the 50 uA of the feedback pair, which lies inside the loop and reaches VOUT divided by the loop gain (at least 97 dB at code 512 in that run). The wire in series with R1 lowers the bias current by at most 0.37 %. Each was found negligible, so none is added to a simulated figure.

Wire table summed parallel fingers
   The buffer's first wire table recorded every finger's column of a judged branch in series, which gave 80 ohm for each source path and 375 ohm for the output path. The columns of one row are alike and in parallel, so the script now records them once, as wide as all of them and with all their cuts, and each source path is taken at its farthest finger along the shared feed track.

Cost of the extracted blocks
   Magic extracts every finger as a device of its own, so the extracted buffer holds 94 transistors against the schematic's 21, the gain network 24 against 5 and the bias 18 against 14, dummies included. One 1024-code dc sweep at typical, range 1, rerun alone on one thread with ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 0 -j 1 --at gain=1``, took 65.6 CPU-seconds on commit 4ff60c8 against 48.7 on commit b92fe0e. The model bench carries a replica of the buffer, gain network and bias, so it pays the extra devices twice. The whole ``.ci/run`` of commit a9f398d, alone on 8 cores, took 1042 s and 92.7 CPU-minutes, against 706 s and 65.1 CPU-minutes for commit afcf7d8 with the blocks on their schematics. The run of commit 4ff60c8 took 1565 s and 123.6 CPU-minutes while other simulations shared the machine, so its times are not comparable.

Single cuts in the buffer
   The layout build deletes a cell whose script draws a layer change with a single cut (layout/cuts.py), and on commit 1fb4ca8 it found 8 single contacts, 55 single via1 cuts and 204 single via2 cuts in the buffer. Every metal2 column and gate lane met its metal3 track through one via2 cut, and every gate strap met its lane and every tap ring met its supply column through one via1 cut. In two PMOS rings Magic also cut each corner of the contact ring as a square of its own, which left the corner's contact 0.415 um from the next. Each of these layer changes now has two cuts. A column's via2 pair lies along the column, so its metal3 stands 0.1 um out of each side of the track, a gate's via1 pair stands up its lane, and a ring's via1 pair runs along the side strip. The side contacts of every ring stop 0.3 um short of the corners, so that every side is cut as a plain bar.

   ``make build/layout/buffer.gds`` on commit 5a4bc1f lists no single cut, and neither do the buffer builds of the two buffer faults. The wire table now counts two via2 cuts for every judged column, which lowers the source paths from 15.8 and 15.3 to 14.6 and 14.1 ohm and the output path from 43.7 to 42.3 ohm. ``signoff run signoff/buffer.toml -j 2`` on the same commit gave SIGNOFF PASS, with zero DRC errors, an LVS match, 21518 um2 of buffer area (21483 before), 585 fF of extracted wiring (579 before) and an offset of at most 3.76 mV (typical, seed 3). ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 0 -j 2`` and the same command for the loop bench gave the same INL, DNL and fallback count as with the buffer of commit 1fb4ca8 (0.057 and 0.055 LSB, 0.048 LSB, two a sweep) and a phase margin of 71.4 and 89.4 deg, 0.03 deg below that buffer's. The ladder, the gain network and the bias in these runs were built by their scripts of the same commit with the cut check left out, because it still finds single cuts in them.

   Both buffer faults apply to the new script unchanged and still fail their rows. On copies of commit 5a4bc1f with each patch applied, miller_quarter gave a phase margin of 22.3 deg (ff_3v6_m40c, range 1) in ``signoff sim signoff/lirladder.toml loop --corner tt_3v3_27c,ff_3v6_m40c --samples 0 -j 2``, and cascode_bias_wrong_net gave an estimator error of 0.744 and 0.536 LSB in ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c --samples 0 -j 2``.

Single cuts in the ladder, gain network and bias
   The cut check of ``make layout`` (layout/cuts.py) listed 33 single via1 cuts in the ladder, 2 in the gain network and 15 via2 and 9 via3 cuts in the bias on commit 1fb4ca8. Each came from a via region no more than 0.6 um on either side, which Magic fills with one 0.19 um cut. They were the ladder's always-on, dummy and reference gate vias, the gain network's range_n and switch_gate vias, and in the bias the gate vias, the column vias of MSTART, MKEEP and the pull-up chain and the via2 and via3 stacks that land on the metal4 lines. Every such region is now 0.61 um long, which holds two cuts at 0.22 um spacing. It lies along its wire or gate pad where there is room, and otherwise runs off the column away from the device (downward) or, on MSTART's short gate pad, upward off the pad. The 0.2 um square vias of "Single vias without a cut" are gone with them. No recorded piece changed, so the wire tables are the same byte for byte, and the planted fault startup_gate_low was redrawn on the new lines with the same change.

   On commit e778eb2 the check lists no single cut in these three cells. The buffer still fails it, so for the runs below its cell was written by its unchanged script without the check. ``signoff run`` with ``-j 2`` passed signoff/ladder.toml (INL 0.076 LSB at ss_3v0_125c, linear gradient INL 0.0089 and DNL 0.0096 LSB, ladder_leg_on_dummy caught by lvs), signoff/gainnet.toml (phase margin 67.2 deg at ff_3v6_m40c, range 1, fb_end_on_dummy caught by lvs) and signoff/bias.toml (start-up 1.233 us at ss_3v0_125c after a 1 us ramp). At typical, ``signoff sim signoff/lirladder.toml dc --corner tt_3v3_27c --samples 0 -j 2`` gave an INL of 0.0573 LSB, a wire share of 0.00081 LSB of INL and 0.00039 LSB of DNL and 2 gmin fallbacks, and the loop bench gave 71.4 and 89.4 deg, the same figures as commit 1fb4ca8 built the same way. With startup_gate_low applied to a copy, ``signoff sim signoff/bias.toml startup -j 1`` printed a bias current of 2.8 to 86 pA and no settle_us in 8 of 8 runs.

Major-carry glitch
------------------

The glitch bench (benches/glitch.sp) steps the whole DAC through the host drivers from code 511 to 512 at 4 us and back at 8 us, with 2 ns edges, and integrates VOUT outside the band between the value before the edge and the value at the end of the dwell, over the 3 us after each edge. The worse edge gives impulse_nvs and its largest excursion peak_mv. The bench also prints the break-before-make margin of every bit that moves (dead_rise_d<k> and dead_fall_d<k>, smallest as bbm_margin_ns) and the peak current from VREF. Its parameter carry moves the step to any other carry (2**carry - 1 to 2**carry), which CI does not run. Every figure below comes from the extracted cells.

Cause
   Before the cut, ``signoff sim signoff/lirladder.toml glitch --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --at gain=1,2 --samples 0`` on commit e18da39 gave 9.2 to 12.9 nV-s in range 1 and 18.1 to 25.6 nV-s in range 2 (table below). Two figures split that impulse into its causes. The bench outside CI, benches/glitch_split.sp (``signoff sim studies/glitch.toml glitch_split --at bit=0,...,9`` on the same commit), steps one leg alone from code 0 to 2**bit and back and prints the time at which that leg's switch node crosses its middle, counted from the host's edge, and the delay from there to vlad. It also prints an area delay, the integral of vlad's unsettled fraction after the host's edge, which is the time that weighs a bit's share of the impulse. The switch nodes of the ten bits cross their middle within 0.02 ns of each other on a rising bit and within 0.26 ns on a falling one at every corner (6.15 and 5.77 to 5.88 ns at typical, 10.95 and 9.24 to 9.50 ns at ss_3v0_125c, 3.75 and 3.82 to 3.87 ns at ff_3v6_m40c), and the dead times lie between 0.33 and 3.0 ns. The ladder's own delay to vlad grows with the number of arms that a bit crosses:

   .. list-table:: Area delay from the host's edge to vlad, rising bit, ns (commit e18da39)
      :header-rows: 1

      * - Bit
        - tt_3v3_27c
        - ss_3v0_125c
        - ss_3v0_m40c
        - ff_3v6_m40c
      * - 9
        - 31.7
        - 39.6
        - 34.6
        - 26.6
      * - 8
        - 43.2
        - 52.4
        - 46.9
        - 36.9
      * - 7
        - 54.8
        - 65.5
        - 59.5
        - 47.4
      * - 6
        - 66.1
        - 78.1
        - 71.6
        - 57.5
      * - 5
        - 78.0
        - 90.6
        - 84.8
        - 69.0
      * - 4
        - 84.6
        - 98.7
        - 91.5
        - 74.2
      * - 3
        - 88.5
        - 103.0
        - 95.6
        - 77.8

   Weighting each bit's area delay by its step, the lower bits' 0.4995 V arrives on average 21.7 ns after bit 9's 0.5 V at typical, which predicts 10.85 nV-s against the 10.1 and 10.9 nV-s measured. The glitch is therefore the ladder's RC, from the rppd bodies' capacitance to the substrate (about 0.19 pF a unit in the kit's model, plus the extracted wiring), and not the drivers. The drivers add only the difference between a rising and a falling bit's switching instant, 0.35 ns at typical (0.18 nV-s) and 1.6 ns at ss_3v0_125c (0.8 nV-s), which is why the two directions differ most at the hot corner. Bits 0 to 2 (1 to 4 mV) show a short vlad delay in their middle crossing, because the drivers' edges couple into vlad by more than their own step; their area delays are sound, and they weigh 0.7 % of the carry.

Capacitors across every unit
   The first attempt, on scratch copies of the schematic netlists, put one cmim across every unit of the ladder, 0.5, 1 or 2 pF each, so that every R and 2R carries the same time constant. The peak fell from 134 to 74 mV, but the impulse stayed at 8.9 to 9.2 nV-s against 9.3. A bit's area delay is the first moment of its response, which is linear in the capacitances, and capacitors that give every element the same time constant add the same delay to every bit. The glitch's area is set by the ground capacitance of the bodies alone.

Capacitors at the legs' middles
   The second attempt, on scratch copies of the extracted netlists, hung a cmim from the middle of leg 9 to VSS, so that the leg's own first unit and the capacitor delay bit 9's step. 2.1 pF gave 0.33 to 1.63 nV-s at the four corners in range 1, but the carries 255 to 256 and 767 to 768 stayed at 4.8 to 5.2 nV-s and 127 to 128 at 2.2 nV-s at typical. Grading every upper leg this way needs each leg's delay stacked on that of the leg below it. From the changes measured with 1 pF on each of legs 6 to 9, cancelling carries 6 to 9 at typical would take 1.0, 2.3, 4.0 and 6.3 pF (13.6 pF in all). With 3.64 and 1.99 pF on legs 9 and 8, which cancel carries 9 and 8 alone, the major carry still left 0.9 and 1.1 nV-s, because an RC-delayed bit 9 does not follow the spread response of the lower bits.

Bypass across the upper arms
   The cut puts a cmim across arms 6, 7 and 8 (n6 to n7, n7 to n8 and n8 to OUT). Each bypass speeds every bit below it, so the three add up where the leg capacitors had to be stacked. On scratch extracted netlists at typical, 1 pF across the unit of arm 8 moved the major carry from 10.1 to 5.3 nV-s and left the others, 1 pF across arm 7 moved carry 8 from 4.8 to 2.3 and carry 9 by -1.2 nV-s, and 1 pF across arm 6 moved carry 7 from 2.0 to 0.72 and the carries above it by -0.3 and -0.6 nV-s. The three solved values came out alike (1.58, 1.54 and 1.63 pF), so one size serves all three. The capacitors are three cmim strips of 100 by 10.95 um (1.65 pF each) under the left end of the tracks, where no metal4 runs below n5, with node tracks grown to their plates (layout/ladder.tcl, arm bypass capacitors). They carry no dc current, so the wire table, the placement and the metal cover are unchanged, checked by cmp against the build of commit e18da39. The first draw of 1.6 pF left the worst case at the crossing ss_3v0_125c_bcs (2.29 nV-s in range 1) and 1.57 nV-s at the CI corners. The capacitors follow the kit's cap corner and the bodies' capacitance follows none, so each corner leaves about 10 % of the uncompensated impulse, with the sign of that corner. 1.65 pF balances the wcs corners against the bcs crossings. A TopMetal1 lead 0.55 um from a MIM edge at that size failed DRC (MIM.e), and the leads are now 3.2 um wide.

   After the cut, on commit fba8cf5, with the same command and ``signoff sim crossings/crossings.toml glitch --at gain=1,2 --samples 0`` at the seven crossings:

   .. list-table:: Impulse of the major carry, 511 to 512 / 512 to 511, nV-s
      :header-rows: 1

      * - Corner
        - Range 1, e18da39
        - Range 1, fba8cf5
        - Range 2, e18da39
        - Range 2, fba8cf5
        - Peak, range 2, fba8cf5
      * - tt_3v3_27c
        - 10.12 / 10.92
        - 0.39 / 0.28
        - 19.97 / 21.56
        - 0.67 / 0.46
        - 8.3 mV
      * - ss_3v0_125c
        - 11.01 / 12.93
        - 1.97 / 0.77
        - 21.80 / 25.58
        - 3.78 / 0.86
        - 25.3 mV
      * - ss_3v0_m40c
        - 10.74 / 11.68
        - 1.60 / 0.83
        - 21.05 / 22.90
        - 3.06 / 1.39
        - 21.2 mV
      * - ff_3v6_m40c
        - 9.22 / 9.54
        - 0.79 / 1.01
        - 18.14 / 18.82
        - 1.51 / 1.97
        - 16.8 mV
      * - ff_3v0_125c
        -
        - 0.68 / 1.78
        -
        - 1.08 / 3.50
        - 29.6 mV
      * - ss_3v0_125c_bcs
        -
        - 0.58 / 2.02
        -
        - 0.80 / 3.96
        - 34.7 mV
      * - ff_3v6_m40c_wcs
        -
        - 1.17 / 0.91
        -
        - 2.23 / 1.71
        - 16.0 mV
      * - sf_3v0_125c
        -
        - 0.66 / 0.74
        -
        - 1.19 / 1.38
        - 13.9 mV
      * - fs_3v0_125c
        -
        - 0.68 / 0.96
        -
        - 1.20 / 1.84
        - 16.7 mV
      * - sf_3v6_m40c
        -
        - 0.28 / 0.02
        -
        - 0.48 / 0.00
        - 6.2 mV
      * - fs_3v6_m40c
        -
        - 0.24 / 0.08
        -
        - 0.38 / 0.08
        - 5.6 mV

   The rows glitch_impulse_1 and glitch_impulse_2 of signoff/lirladder.toml hold 2.5 and 5 nV-s at the four corners. The all-bit break-before-make margin was unchanged at 0.329 ns (ff_3v6_m40c) and 0.214 ns at sf_3v6_m40c, and the reference peak at 3.16 mA (ff_3v6_m40c), both edges. At typical in range 1, ``signoff sim studies/glitch.toml glitch --at carry=8,7,6,5`` on commit fba8cf5 gave 0.36, 0.10, 0.64 and 0.006 nV-s for the carries 255, 127, 63 and 31. One glitch run took 42 CPU-seconds at typical, so the eight runs of CI add about 5.6 CPU-minutes.

Crossings with the drawn cells
   ``make crossings`` on commit fba8cf5 with the four cells drawn and extracted, and the glitch and supply benches added to its list, ran every row of signoff/lirladder.toml that its benches hold at the seven crossings of crossings/crossings.toml (50.6 CPU-minutes, 15.6 minutes on 4 cores). Every row was met, so no case was added. The worst figures were:

   .. list-table::
      :header-rows: 1

      * - Row
        - Worst at the crossings
        - Where
      * - function
        - 0.0615 %FS
        - ff_3v0_125c
      * - inl, dnl
        - 0.110, 0.065 LSB
        - ss_3v0_125c_bcs, range 1
      * - dc_fallbacks
        - 11
        - sf_3v6_m40c, range 1
      * - settling
        - 0.816 us
        - sf_3v0_125c, range 1
      * - bbm_margin, glitch_bbm_margin
        - 0.242, 0.214 ns
        - sf_3v6_m40c
      * - vref_peak_current, glitch_vref_peak_current
        - 3.15, 3.16 mA
        - ff_3v6_m40c_wcs
      * - phase_margin
        - 66.9 deg
        - ff_3v0_125c, range 1
      * - startup
        - 1.36 us
        - ff_3v0_125c, 1 us ramp
      * - glitch_impulse_1, glitch_impulse_2
        - 2.02, 3.96 nV-s
        - ss_3v0_125c_bcs
      * - supply_current_corners
        - 350 uA
        - ss_3v0_125c_bcs
      * - offset (ten seeds)
        - 4.43 mV
        - ff_3v0_125c, range 2, seed 6

   The supply current at ss_3v0_125c_bcs is the highest of any run so far, because the beta multiplier's current rises both as its rppd resistor falls (bcs) and as its devices' mobility falls (ss at 125 C). It holds 50 uA of margin to the 400 uA row, which the locked corners bound at 267 uA (ss_3v0_125c).

Estimator's smooth terms
------------------------

Smooth bow missed by the staircase term
   The structured fit's only curvature term was a bow across the 16 MSB segments, flat inside each segment, so a continuous bow or S-curve was neither fitted nor flagged. The fit now carries a bow 4x(1-x) and an S-curve 6√3 x(1-x)(2x-1), x from 0 at code 32 to 1 at code 1023, each 1 LSB at its peak so that the 8 LSB bound reads as a peak. With the bit weights they span every cubic across the range, and planted bows and S-curves of up to 3 LSB come back within 0.292 LSB in the 20 noise seeds (tests/test_estimate.py). The staircase was dropped. The sweeps of ``signoff sim signoff/lirladder.toml model --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c`` with the circuit of commit 7d5532f, ten seeds at every corner, were fitted again offline with each set of terms. On the eight corner models the staircase changed the inexpressible part of the INL by at most 0.001 LSB, while it raised the largest per-code noise sigma from 0.090 to 0.114 LSB and the worst estimator error from 0.2965 to 0.3003 LSB. The same sweeps gave a worst estimator error of 0.303 LSB with the old fit and 0.297 LSB with the new one (ss_3v0_125c, range 1), and 0.304 and 0.298 LSB over the ten mismatch seeds at every corner. The error from noise alone rose from 0.283 to 0.294 LSB.

Bends at code 32 flagged later
   The bow and the S-curve take up the start of a bend at code 32, which lowers its residual more than its error. The smallest bend flagged in all 20 seeds moved from -1.6 to -1.95 LSB, and a bend of -1.6 LSB is now flagged in 11 seeds and leaves up to 1.39 LSB in the others. The thresholds were measured again and pinned from both sides, and the -1.6 LSB bend stays in the tests as a listed miss, beside smooth shapes that neither a cubic nor the flags follow (a whole sine of 1.5 and 3 LSB, a half sine of 3 LSB, a flat bow 16x²(1-x)² of 1.5 LSB) and the MSB staircase of 1.5 LSB that the old fit held.

Tester exports refused
   The reader split every line on commas, required the exact header code,volts, parsed codes as integers and required codes 0 to 1023, so semicolon, tab and decimal-comma exports, named extra columns, codes written as 32.0 and sweeps of codes 32 to 1023 alone were refused, though the fit uses only those codes. The reader now takes the delimiter from the header line, finds the code and volts columns by name, reads decimal commas and whole-number float codes, and accepts a sweep without codes 0 to 31.

Wrong unit or range passed
   A file in millivolts or a sweep with RANGE stuck gave the same INL and exit 0, since LSB, offset and gain were never printed. The command now logs them, and --range 1 or 2 refuses an LSB more than 5 % from that range's.

Interface figures
-----------------

First stage of the code inputs not labelled
   The threshold of a code input is read where the first inverter of its break-before-make driver (M1, M2) crosses half the supply. That net had no label in layout/ladder.tcl, so the extracted ladder named it by a number and no bench could probe it. The driver procedure now labels it xdriver<k>_inverted on its Metal2 bar, and LVS of the ladder passes with it. A probe written as in the schematic, v(xdut.xcore.xladder.xdriver9.inverted), is not rewritten for a cell reached through the top level's subcircuits, so the inputs bench names the flat net. RANGE's first stage (range_n) was already labelled in layout/gainnet.tcl.

One missing input hidden by an if
   The first inputs deck picked the highest and lowest threshold with if statements. With RANGE's first stage missing, ngspice only warned about the vector, took the if as false and printed the D input's threshold as the figure of both inputs. The extremes are now arithmetic on both measures, so a missing one leaves them undefined, and a test removes RANGE's stage and checks that nothing is printed.

Switch in an ac test case
   The first test case switched part of each pin's capacitance with a voltage-controlled switch. In .ac, ngspice left the switch off in both logic states, so every pin read its base capacitance. The case now uses a capacitor whose value is an expression of the input level.

Results named by a loop variable
   ngspice does not expand a variable whose name is built from a loop variable, and an if on it is silently false. The per-pin capacitances are therefore kept in a vector of the const plot, which every later analysis can read and write.

Temperature sweep of the kit's models
   The drift bench sweeps temperature in one .dc. At code 32 and 125 C the sweep gave 31.183680 mV and an operating point after set temp = 125 gave 31.183678 mV, so the PSP and r3_cmc models follow the sweep's temperature.

Cost of the added benches
   Each .ac of the inputs bench solves its own operating point, which the whole DAC reaches only by dynamic gmin stepping (about 2 s). The 22 runs (11 pins in two states) take about 45 s of the bench's 44 to 68 CPU-seconds a corner. Exciting every pin at once would take two runs, but it would drop the capacitance between pins, which the cells' extraction does not hold and a routed macro may. The drift bench's temperature sweep takes about 5 CPU-seconds a range with 2 fallbacks, and the supply bench 25 to 28 CPU-seconds at each of the three corners it now adds (``signoff sim`` on commit 7d5532f, user and system time of each ngspice run). With the glitch bench, the added benches cost about 11 CPU-minutes, and .ci/run on a clean clone of commit 13c46c7 took 104.6 CPU-minutes and 1169 s on 8 cores, against 92.7 CPU-minutes and 1042 s for commit a9f398d. Every dc sweep of that run fell back to gmin stepping at most 14 times, and at most 18 times in a fault run (cascode_bias_wrong_net, ss_3v0_m40c, range 2).
