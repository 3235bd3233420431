Design review
=============

The plan was reviewed before any design work, and every finding below was fixed in the plan. The table names, for each finding, the test or run that now covers it, or the part that is not built yet. Rows of the specification named here are those of signoff/lirladder.toml. Figures are from the run named in the README unless a row names its own.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Switch resistance sits only in the 2R legs, so each node's 2:1 ratio breaks. With r at 0.2 % of 2R at ss, 3.0 V, 125 C the step at code 511 to 512 is off by 0.64 LSB.
     - serious
     - 20 kohm unit, r at most 0.1 % of 2R, and two always-on copies of the ground switch in every series arm (r/2).
     - Rows dnl and inl at every corner, including ss_3v0_125c, and dnl_mismatch at typical.
   * - R2
     - At code 32 in range 1 the output NMOS is in triode and the output stage has no gain, so a weak first stage leaves code 32 reading low.
     - serious
     - Folded-cascode first stage of at least 70 dB at every corner, the input pair's n-well at VDD.
     - Rows inl at ss_3v0_m40c and both gains. The dc bench prints inl_bottom_lsb, the peak INL from code 32 to 160. The recorded runs are ``make sim BENCH=dc CORNER=ss_3v0_m40c SAMPLES=10`` and ``make sim BENCH=offset CORNER=ss_3v0_m40c SAMPLES=10``: the worst-offset seed there is sample 4 (2.79 mV in range 1), whose inl_bottom_lsb is 0.033 LSB (range 1) and 0.036 LSB (range 2). The worst of all ten seeds is 0.068 LSB. The model takes the buffer's transfer from code 32 to 159 from the same sweep as its bend table.
   * - R3
     - A free 4-3-3 fit with one reading per code passes the estimator row in only about one case in six.
     - serious
     - The segment errors are solved under the ladder's structure (16 unknowns besides offset and gain).
     - The estimator row at every corner and range on the model bench (worst 0.303 LSB at ss_3v0_125c, range 1, in the ``make signoff`` run of commit 8ec4204), with the free fit's error printed beside it (at most 0.401 LSB). The recovery test in tests/test_estimate.py, which holds each of the 20 seeds to 0.4 LSB on a synthetic ladder solved by nodal analysis.
   * - R4
     - A bit-reversed sweep is itself a sum over the bits, so an unbounded fit absorbs it with no residual.
     - serious
     - Every term is bounded to 8 LSB, and a residual above twice the stated noise flags the sweep.
     - tests/test_estimate.py: the bit-reversed order of the planted ladder leaves a residual of about 400 LSB rms and is flagged, by fit() and by the command line (exit status 3), while the true order is accepted.
   * - R5
     - The drop of the reference current in the 2 ohm source is over budget with a 10 kohm unit and crosses segment boundaries.
     - serious
     - 20 kohm unit, the VREF bus fed from the MSB end, and a model that computes the code-dependent reference current.
     - Row reference_current (the supply bench includes codes 341 and 683, where alternate legs draw the most). The model_agreement and model_agreement_mismatch rows, whose model computes the reference current of every code from the solved ladder and the 2 ohm source (worst agreement 0.0085 LSB, seed 4, in the ``make signoff`` run of commit 8ec4204).
   * - R6
     - A start-up bench that judges the bias current only against its own final value passes a bias that never starts.
     - serious
     - The bench prints settle_us only if the final bias current is at least half its design value of 5 uA, runs 200 us past the ramp, and prints the bias cell's own supply current, which holds the start-up branch. Both currents are read through ammeters in the bench.
     - Row startup at every corner with ramps of 1 us and 1 ms in signoff/lirladder.toml and signoff/bias.toml, the fault startup_gate_low, and the known-answer tests of the bench's measurement in tests/test_bench_measures.py.
   * - R7
     - The phase-margin budget misses its own 55 degree row once the feedback pole and a mirror doublet are counted.
     - serious
     - Second pole at 3.5 times the unity-gain frequency, design target 65 degrees.
     - Row phase_margin at both gains and every corner, by Tian's method at INN in the whole DAC.
   * - R8
     - Once the ladder is drawn, a fault patched into its schematic no longer reaches a simulation, and a ladder fault moves model and transistors alike.
     - serious
     - The ladder fault moves into layout/ladder.tcl once drawn, and a buffer fault (cascode bias on the wrong net) is the one that must move the model.
     - The fault msb_unit_short now patches layout/ladder.tcl (one MSB unit drawn 2 % short) and fails dnl on the extracted ladder, and ladder_leg_on_dummy fails lvs. The model's fault cascode_bias_wrong_net, a buffer slip, fails the estimator row (0.734 LSB at typical in range 1, recorded in the design notes, Model bench).
   * - R9
     - Half the Miller capacitor may still pass in range 2.
     - minor
     - The fault uses a quarter of the capacitor.
     - Fault miller_quarter on row phase_margin. Range 1 falls to 30 to 38 degrees at every corner with it.
   * - R10
     - CI time, with mismatch rows counted at every corner.
     - minor
     - Mismatch rows run at typical alone, and the 1024-code sweep is one .dc of a bench-side code source.
     - CI's own time, printed by .ci/run (153 s on 8 cores for the run named in the README). The sweep times are in the design notes.
   * - R11
     - Bus resistance never reaches a simulation, since extraction is capacitance only.
     - minor
     - Buses sized so that their computed share stays below 0.05 LSB, given in the datasheet.
     - The VREF bus is drawn in Metal5 and the VSS bus in Metal4, each as two 29.5 um strips beside a slit, and lirladder/wires.py computes their resistance from the drawn geometry (under 0.5 ohm end to end in both styles) and their share of INL and DNL, which the dc post script adds. The datasheet gives that share from the run that its results table names (section Wire and bus resistance).

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Wire resistance inside the drawn ladder is in no simulation and no budget. A leg's two units can lie about 170 um apart in the common-centroid row, and 170 um of 0.3 um metal adds about 57 ohm to the MSB leg. The case holds: the ladder's own bench (benches/block/ladder.sp) at typical, run on a scratch copy of the netlist with 57 ohm in series with the MSB leg, moved the DNL at code 511 to 512 from +0.05 to -0.68 LSB.
     - serious
     - The resistance of every leg, node and series-arm wire is computed from the drawn layout and either inserted as resistors in the post-layout dc netlist or added to the simulated INL and DNL before the limits are judged.
     - The wire table that ``make layout`` writes, the share added by the dc post script and its rows wire_share_inl and wire_share_dnl, and the known-answer test of the 57 ohm case in tests/test_wires.py.

Review of the first cut
-----------------------

The first landed circuit was read as netlists and rerun on a clean clone by a reviewer with no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The two switches of a leg were driven by two plain inverters in series, so on a falling bit the ground switch closed about 1 ns before the reference switch opened. On the step from code 1023 to 32 at ss, 3.0 V, 125 C, VREF delivered a 63 mA peak and dipped by 126 mV behind its 2 ohm.
     - serious
     - A break-before-make driver for every bit (xschem/bbmdriver.sch), skewed so that each switch turns on only after the other has turned off, and a slow reference gate.
     - The step bench prints iref_peak_ma, the peak current drawn from VREF over both edges, and the row vref_peak_current of signoff/lirladder.toml (the project's own) holds it at or below 5 mA at every corner and both gains. The design notes give the gate voltages at each crossing of the switch thresholds.
   * - C2
     - On a fresh clone with an empty HOME, ``make check`` stopped with "No module named pytest", and ``make sim BENCH=dc`` needed numpy in the system's Python for its post script.
     - serious
     - The Makefile makes the project's own Python environment under build/venv from requirements.txt, and the tests, the post scripts and .ci/run use it.
     - Runs of ``make test``, ``make sim BENCH=dc`` and ``make check`` from a fresh clone with an empty HOME, named in the design notes.
   * - C3
     - The block benches named the kit's install path and repeated the code drivers of the signoff benches.
     - minor
     - The block benches read the kit's model sections from a file that ``make block`` writes from PDK_ROOT, and the ladder's block bench drives its codes through the graysweep of benches/stimulus.spice.
     - ``make block BLOCK=NAME`` for ladder, bias, buffer, buffer_loop, buffer_step and gainnet, each run once at typical.

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The drawn ladder is simulated from a flat extraction whose devices are renumbered, so a device probe of a unit or switch voids the model bench.
     - serious
     - The model solves the ladder's branch conductances by Kirchhoff's current law from labelled node voltages and I(VREF). The layout labels every ladder node, leg middle, switch node and arm node on metal in the top cell.
     - The labels are drawn and pass LVS in signoff/ladder.toml. The model rows, whose bench solves the branches from those nets on the extracted ladder at every corner and seed. The known-answer tests in tests/test_branches.py and tests/test_probes.py, and one ``signoff sim --schematic`` run of the model bench against device probes (units within 0.0025 %, switches within 1.9 %), recorded in the design notes, Model bench.
   * - R13
     - Six pairwise MSB terms in the estimator express almost none of the reference drop and raise its noise.
     - serious
     - One quadratic term in the MSB index, 11 unknowns.
     - The estimator row, and est_noise_error_lsb printed beside it at every corner and seed (at most 0.283 LSB from noise alone in the ``make signoff`` run of commit 8ec4204). tests/test_estimate.py uses the same seeds, generator and draw order.
   * - R14
     - The wire share left out contacts and vias, and one unmatched via cut in the MSB leg costs 0.12 to 0.26 LSB.
     - serious
     - lirladder/wires.py counts every cut with the kit's per-cut values (the high style at ss), and the layout gives every leg the same cut arrays and every arm the same with twice the cuts.
     - The wire share and its via part, printed by the dc post script at every corner and seed and held by the rows wire_share_inl and wire_share_dnl; the known-answer tests in tests/test_wires.py (57 ohm in the MSB leg moves the step from code 511 to 512 by -0.728 LSB).
   * - R15
     - Resistors cannot be added to signoff's flat extraction.
     - minor
     - The dc post script adds the computed share to the simulated INL and DNL code by code, with its sign, before it prints the judged figures.
     - The dc rows of signoff/lirladder.toml and the inl row of signoff/ladder.toml, on the extracted ladder with the computed wire share.
   * - R16
     - The model's fault can move only the estimator row.
     - minor
     - The fault is claimed on the estimator row.
     - The fault cascode_bias_wrong_net in signoff/lirladder.toml, claimed on the estimator row. Its bend in the dc bench and its figures on the model bench are recorded in the design notes, Model bench.
   * - R17
     - No bench gave the peak reference current.
     - minor
     - The step bench prints it.
     - Row vref_peak_current, as for C1.
   * - R18
     - A dummy swapped in for a unit passes LVS, since LVS merges series resistors and drops shorted dummies.
     - minor
     - The layout fault is a connectivity slip, a leg node landing on a dummy whose ends are tied to VSS.
     - The fault ladder_leg_on_dummy in signoff/ladder.toml, which fails lvs.

Review of the release
---------------------

The released circuit was rerun on a clean clone, its netlists, layout and Python were read, and the step bench was rerun at the kit's skewed corners. The cause of the slow mismatch sweeps was located on scratch copies of one CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The 1024-code sweeps of the ten mismatch seeds took 83 to 747 s each against 33 to 59 s at a corner, with up to 224 gmin fallbacks, about four CPU-hours a CI run. The ground-gate inverter of the break-before-make driver caused almost all of them.
     - serious
     - The driver's ground-gate NMOS is 1 um wide, with a narrower reference-gate PMOS and ground-gate PMOS to keep the timing. Every dc and model sweep prints its fallback count from its own ngspice log.
     - The rows dc_fallbacks, dc_fallbacks_mismatch, model_fallbacks and model_fallbacks_mismatch of signoff/lirladder.toml and dc_fallbacks of signoff/ladder.toml (at most 20), the known-answer tests in tests/test_fallbacks.py, and the CPU time that .ci/run prints. The counts before and after are in the design notes, Switch drivers.
   * - V2
     - The estimator accepts errors outside its structure (one code 26 LSB off, two swapped codes, a -4 LSB bend at code 32).
     - serious
     - Local flags on every code and every block of 32 codes.
     - tests/test_estimate.py: one code 5 LSB off, codes 300 and 308 swapped and bends of -2, -4 and -8 LSB at code 32 are flagged in each of the 20 noise seeds and in 200 more, clean sweeps in none; the rms, code and block thresholds and the 8 LSB bound are each pinned from just under and just over; a -1 LSB bend, a swap of neighbouring codes and a -4 LSB bend in the free fit stay as listed misses. The smallest bend and code error that are flagged are in the design notes, Estimator, and the datasheet.
   * - V3
     - The model agreement holds by construction, since the buffer's transfer is fitted to the VOUT sweep that the model is compared with.
     - serious
     - The buffer's transfer from a second instance of its own in the model bench's run, and a code-by-code agreement row.
     - The rows agreement_code and agreement_code_mismatch of signoff/lirladder.toml (at most 0.2 LSB at every corner, range and seed), fed by the replica buffer in benches/model.sp; tests/test_model.py, in which a DAC output bent by -1 LSB at code 32 beside a straight replica gives 0.93 LSB against 0.2, and the model follows the replica's sweep and not the DAC's. The design notes, Model bench, give the runs.
   * - V4
     - Metal3 covered every arm unit and the dummies but no leg or termination unit, so a shift under the cover moved every R against every 2R (0.34 LSB of DNL per 0.1 %).
     - serious
     - The same Metal3 plate over every unit, tied to its own top head, the dummies' plates at VSS.
     - layout/cover.py, run by ``make layout``, which deletes the cell when the units' metal cover differs, with tests in tests/test_cover.py. Every one of the 35 units lies 100 % under Metal3 and 0 % under every other metal (design notes, Drawn ladder).
   * - V5
     - The MSB legs stood at the ends of the row, so a 0.1 % bowl gave 0.27 LSB of DNL and 0.147 LSB of INL.
     - serious
     - The MSB legs beside the centre, the termination beside the dummies and the arms spread along the row.
     - The rows gradient_linear_inl, gradient_linear_dnl, gradient_bowl_inl and gradient_bowl_dnl of signoff/ladder.toml (at most 0.05 LSB), computed by lirladder/placement.py from the placement that the layout build writes, with tests in tests/test_placement.py on the release order and the new one.
   * - V6
     - Tester files that the estimator handles badly (a byte-order mark, a meter overload, a falling sweep, a closed pipe, a run outside the repository).
     - minor
     - Accept the mark, refuse overloads and falling sweeps, close quietly, and an installable package.
     - Command-line tests in tests/test_estimate.py: a byte-order mark with Windows line ends, overloads at codes 32, 517 and 1023 (exit 2 with the code named), a falling sweep (exit 2), a closed pipe (no traceback), and the package built offline from a copy, whose lirladder-estimate and python -m lirladder.estimate run from another folder.
   * - V7
     - The datasheet's results name an older run and an open verdict.
     - minor
     - Regenerate them from the release run of the current code.
     - doc/results.rst and the datasheet's figures, written by ``make datasheet`` from the signoff folders of a whole ``.ci/run`` on a clean clone, whose commit they name in their first lines and captions; the README's results give the same run.
   * - V8
     - Four size notes that the runs contradict (the input pair's offset share, the arm switches' r/2, the driver's margin, the output source's 150 uA).
     - minor
     - The notes reworded with measured reasons.
     - The notes in xschem/buffer.sch, xschem/ladder.sch and xschem/bbmdriver.sch, with their figures and runs in the design notes, Size notes against runs and Switch drivers. Checked by reading.
   * - V9
     - No substrate ties along the resistor row, arms not centroided, and no dummy beyond the outermost switch pair.
     - minor
     - Ties beside every unit, the arms spread with the new order, and a dummy switch column at each end of the switch row.
     - DRC and LVS of signoff/ladder.toml, and the gradient rows of V5.
   * - V10
     - The class-A output stage sets both the worst settling and most of the supply current.
     - margin
     - A class-AB output stage.
     - Not built. The rows are met with margin, and it is named for later work.

Review of the changed plan after the release
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The three circuit faults patch the buffer and bias schematics, so they stop reaching a run once those blocks are drawn.
     - serious
     - The faults become patches of the layout scripts when the blocks are drawn.
     - The faults check of signoff/lirladder.toml, with all four cells extracted: miller_quarter and cascode_bias_wrong_net patch layout/buffer.tcl (a 27.5 um square Miller capacitor, the gates of MN3 and MN4 drawn onto IBIAS) and startup_gate_low patches layout/bias.tcl (MSTART's gate drawn onto the VSS line), each built with ``make layout``. They failed phase_margin, estimator and startup in the run named in the README.
   * - P2
     - The start-up bench read device probes, which an extracted bias renumbers.
     - serious
     - Bench ammeters in the IBIAS line and in the bias cell's VDD line.
     - benches/startup.sp, run by signoff/lirladder.toml and signoff/bias.toml, with known-answer tests in tests/test_bench_measures.py. The fault startup_gate_low still fails the startup row.
   * - P3
     - A CI budget of 90 CPU-minutes cannot be met.
     - serious
     - An aim of 150 CPU-minutes (75 minutes on 2 cores), printed by .ci/run and not a gate.
     - .ci/run prints the CPU time of ``make check`` and its children beside its wall time. The README gives both figures of the CI run that it names.
   * - P4
     - A drawn block's bench around a schematic stripped of its wire loads overstates its figures.
     - serious
     - Each block configuration lists every block that its bench instantiates, each with its layout once drawn.
     - signoff/buffer.toml, signoff/gainnet.toml and signoff/bias.toml list every block that their benches place, each with its layout and capacitance-only parasitics, and the three schematics no longer carry estimated wire loads. Their rows offset, phase_margin and startup were met in the run named in the README, with zero DRC errors and an LVS match on each cell.
   * - P5
     - The three new limits files, copied without configurations, would leave their rows neither judged nor pending.
     - serious
     - The configurations come with the copy, judging the schematics, with the layouts pending.
     - signoff/buffer.toml, signoff/gainnet.toml and signoff/bias.toml, run whole by ``make check``, and their rows in signoff/pending.
   * - P6
     - Refusing tester files by their end readings misfires on an overload at an end code.
     - minor
     - A robust range from all readings and a falling test on the least-squares slope.
     - tests/test_estimate.py: the range is the 10th to 90th percentile of all readings widened by half that span, so an overload at either end code is refused and does not widen it; a fall is judged by the least-squares slope over codes 32 to 1023, so a rising sweep with its end readings exchanged is flagged and not refused; a bit-reversed sweep stays inside the range and is flagged with exit 3.
   * - P7
     - The driver's margin was guarded only outside CI, since CI runs no sf or fs corner.
     - minor
     - A break-before-make margin row on the step bench at every corner, and sf and fs in the crossings.
     - The row bbm_margin of signoff/lirladder.toml (at least 0.1 ns), the known-answer tests of its measurement in tests/test_bench_measures.py, and the step bench at sf and fs in ``make crossings`` (design notes, Switch drivers and Crossings).
   * - P8
     - A row once met cannot move to the pending list.
     - minor
     - Rows stay met with the blocks drawn, and a block that loses one is mended.
     - CI, which fails on any row of signoff/lirladder.toml that is missed.

Drawn blocks
------------

Drawing the buffer, the gain network and the bias moves figures that the schematics could only estimate. Each case below is held by a row or a computed figure of the drawn and extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The untrimmed offset depends on how well the input pair, the fold sinks and the loads are matched, and on the resistance of the input pair's source connections, which a schematic cannot show.
     - serious
     - The input pair, the fold sinks and the cascodes drawn as unit fingers in ABBA order between dummies, the loads and PMOS cascodes in matched pairs, and both source paths drawn alike from one tail riser.
     - The offset row of signoff/buffer.toml (ten seeds at four corners, drawn buffer, bias and gain network extracted) and the offset row of signoff/lirladder.toml. The source paths' share (design notes, Blocks put back) is computed from the wire table of the layout build.
   * - D2
     - The phase margin depends on the capacitance at the feedback node of a pair of large rppd resistors, which the schematic put at 20 fF.
     - serious
     - The feedback pair drawn as eight units of one geometry with dummies, every unit under the same Metal3 plate, and the compensation capacitor CCOMP between the OUT and FB lanes.
     - The phase_margin rows of signoff/gainnet.toml and signoff/lirladder.toml, both ranges at every corner, on the extraction. The plates cost about 5 degrees in range 1 (design notes, Drawn gain network).
   * - D3
     - The start-up time depends on the capacitance of the bias's nodes, which the schematic estimated at 5 to 20 fF.
     - minor
     - None needed. The extracted ngate net carries about 170 fF, and start-up is 4 to 10 % slower than on the schematic.
     - The startup rows of signoff/bias.toml and signoff/lirladder.toml, 1 us and 1 ms ramps at every corner.
   * - D4
     - The feedback pair's connections carry wire, contact and via resistance in series with each resistor, which the capacitance-only extraction does not simulate and which moves the gain in range 2.
     - minor
     - Both resistors' paths drawn alike, the lower link strap narrowed to the upper link's squares.
     - lirladder/blockwires.py, run by ``make layout`` on the wire tables of the drawn blocks, with known-answer tests in tests/test_blockwires.py. The shares of the run named in the README are in the datasheet (Wire and bus resistance).
   * - D5
     - A connection that lands on the wrong net in a drawn block would reach every extracted run.
     - serious
     - LVS of every drawn cell in its block configuration.
     - The fault fb_end_on_dummy of signoff/gainnet.toml (the upper resistor's FB end taken from the dummy beside it), caught by lvs.

Review of the signed-off DAC as its users would meet it
-------------------------------------------------------

The signed-off DAC was used as its users would use it: the figures of a DAC datasheet measured on the extracted cells, the drawn cells measured from their GDS, and the README and the installed estimator followed on a fresh clone. Rows named here are rows of the project's own in signoff/lirladder.toml unless they are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - From code 511 to 512 and back the output leaves the band between the two values by up to 144 mV in range 1 and 174 mV in range 2, 10.1 to 10.9 and 20.0 to 21.6 nV-s at typical. The excursion starts at vlad.
     - serious
     - The bench first split the impulse into the drivers' switching instants and each leg's delay to vlad, which showed the ladder's RC as its cause. Cmim capacitors of 1.65 pF across arms 6, 7 and 8 then make the lower bits' steps reach the output as early as those of the upper bits.
     - Rows glitch_impulse_1 and glitch_impulse_2 (2.5 and 5 nV-s) at every corner on benches/glitch.sp, whose measurement has known-answer tests in tests/test_glitch_measures.py, and the crossings run. The split, the attempts and the impulse before and after at every corner and crossing are in the design notes (Major-carry glitch).
   * - U2
     - The estimator's MSB bow is a staircase, so a smooth bow of 1.5 LSB came back 0.57 LSB wrong in 20 seeds without a flag.
     - serious
     - Two smooth terms in the structured fit, a bow and an S-curve over codes 32 to 1023.
     - tests/test_estimate.py plants bows and S-curves of up to 3 LSB, alone and together, on synthetic ladders in the 20 noise seeds and recovers every code within 0.4 LSB (0.292 LSB worst), and still flags one code off, a swap, bends at code 32 and a bit-reversed sweep. The estimator row of the model bench stays met (0.297 LSB worst at the corners on the sweeps of commit 7d5532f, 0.303 with the old fit). Smooth shapes outside a cubic and a bend of -1.6 LSB at code 32 stay as listed misses (design notes, Estimator's smooth terms).
   * - U3
     - Common tester exports are refused, and a sweep in millivolts or with RANGE stuck passes with the same INL.
     - serious
     - The reader takes comma, semicolon and tab delimiters, decimal commas, named columns in any order, whole-number floats and a sweep of codes 32 to 1023 alone. The command prints LSB, offset and gain, and --range refuses an LSB more than 5 % off.
     - Command-line tests in tests/test_estimate.py for every export format, every refusal (missing, repeated, non-whole or out-of-range codes, non-numeric readings, a falling sweep), the printed LSB, offset, gain and DNL, and --range at 4.9 and 5.1 % off, in millivolts and with RANGE stuck.
   * - U4
     - The datasheet gave none of the DC figures of a DAC.
     - minor
     - The dc post script prints zero-code, offset, gain and full-scale error from the same sweep, and a drift bench sweeps temperature at typical.
     - Reported rows zero_code, offset_error, gain_error and full_scale_error at every corner and in ten seeds, offset_drift and gain_drift at typical, with known-answer tests in tests/test_dcerrors.py and tests/test_bench_measures.py. The datasheet gives them by corner and seed (DC accuracy, Drift).
   * - U5
     - The class-A output stage sources at most 155 uA and sinks 41 mA into a short to VDD.
     - serious
     - A class-AB output stage with a current limit.
     - Not built: the output stage is the next piece of work.
   * - U6
     - At power-on with code 0 the output rises to 0.72 V.
     - serious
     - An output clamp while the bias is not ready, and a power-on bench.
     - Not built: comes with the output stage.
   * - U7
     - PSRR falls to 37 dB at 100 kHz in range 2.
     - minor
     - PSRR and noise benches, weighed in the class-AB design.
     - Not built: comes with the output stage.
   * - U8
     - Input levels, thresholds and pin capacitance were not given, and supply current only at typical.
     - minor
     - The inputs bench measures each input's threshold and capacitance on the extracted cells, levels are stated as fractions of VDD, and the supply bench is judged at every corner.
     - benches/inputs.sp, which reads each input's first-inverter threshold and not the code inputs' lower ground-switch threshold, with reported rows at every corner and known-answer tests in tests/test_bench_measures.py; row supply_current_corners (400 uA) and reported row reference_current_corners at every corner. The PD input is pending until it is built.
   * - U9
     - The crossings were not rerun with the drawn cells.
     - minor
     - ``make crossings`` on the drawn cells, with the glitch and supply benches added.
     - The run of commit fba8cf5 met every row at the seven crossings (design notes, Crossings with the drawn cells).
   * - U10
     - There is no macro to place: ports lie inside their cells, two cells have no prBoundary, no LEF exists and VDD runs on a different metal in every cell.
     - serious
     - The macro drawn with edge pins, straps, a LEF, a symbol and a port module.
     - Not built: the macro is pending in signoff/pending.
   * - U11
     - The digital inputs drive bare gates with no antenna protection.
     - serious
     - A kit antenna diode at each digital input of the macro.
     - Not built: comes with the macro.
   * - U12
     - The wire loads between the cells are estimates, two of them low.
     - minor
     - Loads taken from the macro's extraction, vlad shielded.
     - Not built: comes with the macro.
   * - U13
     - The datasheet reads as placeholders outside a renderer.
     - minor
     - The generator writes every figure into the datasheet's own tables.
     - Not built: the datasheet is regenerated this way with the macro. The tables added here (DC accuracy, Drift, Digital inputs, Supply current, Major-carry glitch) come from the same generator as the rows table.
   * - U14
     - The README gave its first command after 40 lines of results and never named PDK_ROOT, and the dc bench prints gain=1 where the documents say range 1.
     - minor
     - Set-up and the two commands first, the kit variable named, and one name for the range.
     - README: set-up and use come before the results and name PDK_ROOT. The documents and the benches' comments say range 1 and range 2, and the README says once that signoff prints a range as the testbench parameter gain (1 or 2), which the locked limits fix.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A READY window of 20 % would leave the output clamp on at a CI corner, where the bias current is 25 % low.
     - serious
     - A one-sided READY threshold at about a third of the lowest corner's bias current, with hysteresis, and a row on the clamp's current.
     - Not built: comes with the power-on clamp.
   * - Q2
     - A clamp that fights a live class-AB stage needs under 2 ohm and releases into an overshoot.
     - serious
     - READY low or PD high turns both stages off, and the clamp holds leakage only.
     - Not built: comes with the power-on clamp.
   * - Q3
     - A 1 mA load row cannot see the resistance of the output wire, since extraction is capacitance only.
     - serious
     - The gain network senses VOUT at the pin by a wire of its own, and the macro's VOUT and VREF routes enter its wire table.
     - Not built: comes with the macro.
   * - Q4
     - A glitch cut from MOS-strength delays cannot track the corners, and bit 5 was never checked.
     - serious
     - Grading from the kit's rppd and cmim, and glitch rows on the margin of every bit and the reference peak, run at sf and fs too.
     - The cut uses no delay: cmim capacitors across the ladder's own arms, whose corner spread leaves about 10 % of the uncompensated impulse (design notes, Major-carry glitch). Rows glitch_bbm_margin (0.1 ns, every bit and both edges) and glitch_vref_peak_current (5 mA) at every corner, and the glitch bench in ``make crossings`` with sf and fs. The dc fallback rows hold in CI.
   * - Q5
     - No 2-core measurement of CI exists for the current code.
     - serious
     - Each new bench states its CPU time, and .ci/run prints CPU time against the aim of 120 and the budget of 150.
     - The glitch bench takes 42 CPU-seconds a run at typical (eight runs), the inputs bench 44 to 68 s a corner, the drift bench 5 s a range and the supply bench 25 to 28 s at each of three more corners (design notes, Major-carry glitch; Cost of the added benches). .ci/run on a clean clone of commit 13c46c7 took 104.6 CPU-minutes and 1169 s on 8 cores, against 92.7 before these benches. No 2-core run was made.
   * - Q6
     - signoff runs no antenna check, so nothing shows that the antenna diodes protect the gates.
     - minor
     - The layout build runs the kit's antenna deck on the macro.
     - Not built: comes with the macro.
   * - Q7
     - Straps over the ladder would break its equal metal cover, and a cover check of Metal3 alone would miss it.
     - minor
     - Straps cross no resistor body or every unit alike, and the cover check measures every metal.
     - The cover check of the layout build (layout/cover.py) measures every metal from Metal1 to TopMetal2 over every unit and fails on any difference. The bypass capacitors of U1 lie off the resistor row, and the ladder's cover table is unchanged. The straps are not built: they come with the macro.
   * - Q8
     - Semicolon exports usually carry decimal commas.
     - minor
     - Read them.
     - Command-line tests in tests/test_estimate.py read semicolon and tab exports with decimal commas, with and without named extra columns.
