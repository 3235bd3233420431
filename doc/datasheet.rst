lirladder datasheet
===================

lirladder is a 10-bit R-2R voltage-output DAC on IHP SG13G2 that sets bias and set-point voltages on sensor-interface chips. An rppd R-2R ladder of 20 kohm units divides the 1.0 V reference. Every leg ends in an NMOS switch pair that connects it to VREF or VSS through a break-before-make driver, and the termination leg has an always-on dummy switch. A two-stage Miller buffer with a PMOS input pair drives the output at a gain of one or two, set by a matched rppd feedback pair. A beta-multiplier current reference with a start-up circuit biases the buffer. Every device is sg13_hv, and the IP has no clocked logic.

Linearity is specified from code 32 to 1023, because the single-supply buffer cannot follow its input to ground. Its test technique is a segmented model of the INL, solved by least squares from one reading per code (see `Linearity test`_).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 24 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Supply of every block
   * - VSS
     - ground
     - 0 V
     - Ground of every block and the substrate
   * - VREF
     - input
     - 1.0 V
     - Ladder reference, from the host through up to 2 ohm
   * - D0 to D9
     - input
     - CMOS, 0 or VDD
     - Code, D9 is the MSB
   * - RANGE
     - input
     - CMOS, 0 or VDD
     - Low selects range 1 (0 to 1.0 V), high selects range 2 (0 to 2.0 V)
   * - VOUT
     - output
     - 0 to 2.0 V
     - Buffered output

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply voltage (VDD)
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - Reference voltage (VREF)
     - 1.0 V, source resistance up to 2 ohm
   * - Range 1 (RANGE low)
     - 0 to 1.0 V, 1 LSB = VREF/1024
   * - Range 2 (RANGE high)
     - 0 to 2.0 V, 1 LSB = 2 VREF/1024
   * - Load on VOUT
     - 10 pF
   * - Code inputs and RANGE
     - CMOS from the host's drivers on VDD (see `Digital inputs`_)
   * - Linear codes
     - 32 to 1023

The rows below are judged at four corners. Rows marked mismatch are judged at typical in ten fixed mismatch seeds of the kit's models.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - worst case
   * - ss_3v0_m40c
     - ss
     - 3.0 V
     - -40 C
     - worst case
   * - ff_3v6_m40c
     - ff
     - 3.6 V
     - -40 C
     - best case

Results
-------

The table gives every row of the specification with its limit and its worst figure over the corners, the ranges and the seeds of |run|. INL is the peak endpoint-fit INL against the line through codes 32 and 1023, and DNL the peak of every step between them. The Source column says what each figure comes from:

model
   The Python model of the DAC, which runs the estimator on it. The model bench runs one netlist for each corner, range and seed, which holds the whole DAC and a replica of the buffer with its gain network and bias. The ladder's branch resistances are solved from the DAC's 1024-code sweep, and the buffer's offset, gain and bend from the replica's own sweep through one ladder unit. The rows model_agreement (peak INL against peak INL) and agreement_code (the largest difference at any code) compare the model with the DAC's own output in the same run. The replica draws its own mismatch, and the endpoint fit removes offset and gain, so they compare nonlinearity.

extracted
   The whole DAC in ngspice, with all four cells (ladder, buffer, gain network and bias) extracted from their layouts with capacitance only. The block rows simulate their own testbenches in the same way, with every block of the testbench extracted.

extracted, with wire share
   The same simulation, with the computed share of the ladder's wire, contact and via resistance added to the transfer code by code (see `Wire and bus resistance`_).

drawn geometry, computed
   A figure computed from the drawn ladder without a simulation: the share of its wire, contact and via resistance, or the response of its placement to a gradient across the row of units.

ngspice log
   The number of gmin and source-stepping fallbacks in a 1024-code sweep, counted in the sweep's own log.

Rows marked ladder judge the drawn ladder alone, extracted and driven through the host drivers. Rows marked buffer, gainnet and bias judge those blocks on their own testbenches, with the blocks that bias and load them. Stretch rows are reported and gate nothing. The wiring between the four cells is not drawn yet, so every testbench that joins them keeps the estimated loads of those wires (10 to 30 fF a net). The table after the rows gives each drawn cell's area and the capacitance that its extraction adds.

|run| came before the p-tap strips in the bias's NMOS row (commit d64fe89, design notes, Tap strips in the NMOS row). They leave the cell's area as it was and add 32 fF to its extracted wiring (350 fF against 318 fF). On that commit ``signoff run signoff/bias.toml -j 3`` gave SIGNOFF PASS with a start-up time of at most 1.2533 us (ss_3v0_125c, 1 us ramp) against 1.23 us in |run|, and ``signoff run`` on signoff/buffer.toml and signoff/gainnet.toml gave SIGNOFF PASS. Every other figure here is that of |run|.

.. include:: results.rst
   :end-before: .. section dc-errors

Reference current
-----------------

The ladder is the only load on VREF. Its current depends on the code and is largest where alternate legs pull against each other (codes |iref_codes|). In |run|, the worst code drew |iref| from VREF at |iref_where|, and the model bench's sweep of every code found its peak of |iref_sweep| at the same codes. This current flows through the source resistance of VREF (2 ohm in every testbench), so the reference seen by the ladder moves with the code. The changing drop causes the code-to-code ripple of the DNL that grows toward full scale in the INL and DNL figure, and the model of typical, range 1, shows no such ripple with the source resistance set to 0 ohm.

A code change also draws a short pulse from VREF, as the switch nodes are recharged and the switch gates couple into the reference. During the full-scale step (code 32 to 1023 and back, 2 ns edges) the peak lay between |iref_peak_least| (|iref_peak_least_where|) and |iref_peak| (|iref_peak_where|) in |run|, against the specification's 5 mA. The step testbench takes the peak at its 2 ns maximum time step.

Wire and bus resistance
-----------------------

The drawn ladder is extracted with capacitance only, so no wire resistance reaches a simulation by itself. The resistance of every leg, arm and termination connection and of the VREF and VSS buses is computed from the drawn geometry with the kit's sheet resistance and resistance per cut (the high style at ss). Its share of the INL and DNL is added to the simulated transfer code by code, with its sign, before the peaks are taken. The share depends on the process corner alone and is the same in both ranges.

In |run|, the share was at most |wire_inl| of INL (|wire_inl_where|) and |wire_dnl| of DNL (|wire_dnl_where|), and at least |wire_inl_least| and |wire_dnl_least| (|wire_inl_least_where|). The specification allows 0.05 LSB for each.

The buffer, gain network and bias are extracted with capacitance only as well. Where their wire resistance could move a figure, it is computed from the drawn geometry in the same way (lirladder/blockwires.py, from the layout build), and each share below is the largest of the three process corners in the layout build of |run|. Each was found negligible, so none is added to a simulated figure.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Connection
     - Share
     - Effect
   * - Input pair sources, from the tail to each side
     - |wire_offset|
     - Offset, the difference of the two paths times 15 uA, against the specification's 8 mV
   * - Feedback pair, every connection of each resistor
     - |wire_gain| (|wire_gain_lsb| at full scale)
     - Gain error in range 2, from the difference of the two paths against one unit
   * - Output path, from the output devices to VOUT
     - |wire_output|, a drop of |wire_output_drop| at 50 uA
     - Inside the loop, because the gain network senses VOUT, so the drop is divided by the loop gain (at least |loop_gain| at code 512 in |run|)
   * - Bias resistor connections
     - |wire_bias|
     - Bias current, in series with R1

DC accuracy
-----------

The output's dc errors come from the same 1024-code sweep of the extracted DAC as the INL, at every corner and in the ten mismatch seeds at typical. Offset and gain are those of the line through codes 32 and 1023. The offset error is that line's value at code 0, and the gain error is its slope against gain times VREF over 1024, less one. The full-scale error is the output at code 1023 less 1023 times gain times VREF over 1024, as a share of gain times VREF. The zero-code output is VOUT at code 0, where the single-supply buffer cannot reach ground. VREF is the corner's 1.0 V, and the errors hold no share of the wire resistance.

.. include:: results.rst
   :start-after: .. section dc-errors
   :end-before: .. end dc-errors

Mismatch sets the offset error, and in range 2 the buffer's input offset appears twice over.

Drift
-----

Offset and gain are taken as above at every 5 C from -40 to 125 C, at typical process and 3.3 V, in one temperature sweep of the extracted DAC. Each drift is the spread of its figure over that span divided by 165 C (box method).

.. include:: results.rst
   :start-after: .. section drift
   :end-before: .. end drift

Digital inputs
--------------

D0 to D9 and RANGE are CMOS inputs driven by the host's I/O, which runs on the DAC's supply at every corner, so their levels are fractions of VDD. The switching threshold is the input level at which the input's first inverter crosses VDD/2 on a slow ramp of 10 us, rising and falling. For a code input this is the threshold of the path to its leg's reference switch. The ground switch of the same leg is driven by a second inverter on the pin, which switches at a much lower level, so a code input held between the two leaves its leg connected to neither VREF nor ground, and the code is valid only at CMOS levels. D9 stands for every code input, because all ten drivers are drawn alike. The input capacitance is measured at 1 MHz on each pin alone through its host driver, with the other inputs at their driven levels, and each pin gives the larger of its values with all inputs low and with all inputs high. PD, the power-down input, is not built yet.

.. include:: results.rst
   :start-after: .. section inputs
   :end-before: .. end inputs

Supply and reference current
----------------------------

Both currents are the worst averages over the settled end of each dwell at codes 0, 341, 512, 683 and 1023 in both ranges. The supply current excludes the reference current, and a row of the project's own holds it at 400 uA at every corner, beside the specification's row at typical.

.. include:: results.rst
   :start-after: .. section supply
   :end-before: .. end supply

Major-carry glitch
------------------

From code 511 to 512 every bit changes, and the ladder's own RC would bring bit 9's step to the output about 20 ns ahead of the lower bits'. Cmim capacitors of 1.65 pF across arms 6, 7 and 8 of the ladder make the lower bits' steps arrive as early, so what remains is the spread of the cmim corner against the resistors' own capacitance and the difference between a rising and a falling bit's switching instant. The glitch testbench drives the codes through the host drivers with 2 ns edges and integrates VOUT outside the band between the value before the edge and the settled value after it, over 3 us, in both directions. Rows of the project's own hold this impulse at 2.5 nV-s in range 1 and 5 nV-s in range 2 at every corner, the break-before-make margin of every bit on both edges at 0.1 ns, and the peak current from VREF at 5 mA. The other carries at typical are smaller (design notes, Major-carry glitch).

.. include:: results.rst
   :start-after: .. section glitch
   :end-before: .. end glitch

Linearity test
--------------

A tester reads VOUT once at every code and passes the readings to the estimator, which returns the INL and DNL of every code from 32 to 1023 and the line they are measured against. The estimator is part of the project's Python package, lirladder, which needs numpy and scipy. ``pip install .`` in the repository installs the package with a command of its own, and either line below then runs the estimator from any folder:

.. code-block:: text

   lirladder-estimate SWEEP --noise-lsb SIGMA [--range 1|2]
   python -m lirladder.estimate SWEEP --noise-lsb SIGMA [--range 1|2]

SWEEP is the tester's export, a text file with a header line and one line for every code, in any order. SIGMA is the rms noise of one reading in LSB, and is used only to judge the residual of the fit. The readings need no calibration, because the fit sets its own scale. The export is read as the tester writes it:

- The delimiter is the first of tab, semicolon and comma that the header line holds, and fields may be quoted.
- The header names a column ``code`` and a column ``volts`` in any letter case, in either order and among other columns, which are ignored.
- A number may carry a decimal comma (``32;0,03125``). In a comma-delimited file such a number must be quoted, since otherwise it splits its line into one field too many.
- A code may be written as a whole-number float (``32.0`` or ``3.2E+01``).
- Every code from 0 to 1023 appears exactly once, or every code from 32 to 1023 exactly once with none below. The fit uses codes 32 to 1023 only.
- The text is UTF-8, with or without a byte-order mark, or UTF-16 with a byte-order mark, as a spreadsheet writes "Unicode text". Windows line ends and blank lines are accepted.

.. code-block:: text

   Index;Code;Volts;Temp
   32;32,0;0,031272;25,0
   33;33,0;0,032119;25,0
   ...

On success the estimator writes a CSV to standard output with the header ``code,inl_lsb,dnl_lsb`` and one line for every code from 32 to 1023. It gives the INL at that code and the DNL of the step from that code to the next, both in LSB to four decimals against the line through the fit's own end points. The DNL field of code 1023 is empty. Two lines go to standard error for the tester's log:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - LSB
     - The step of the fitted line, in mV.
   * - offset
     - The fitted line's value at code 0, in mV.
   * - gain
     - The LSB times 1024 over the 1.0 V reference, so 1 in range 1 and 2 in range 2.
   * - residual
     - The rms residual of the fit over codes 32 to 1023, in LSB, with its limit.
   * - worst code
     - The code with the largest residual, with that residual and its limit.
   * - worst block
     - The 32 consecutive codes with the largest mean residual, with that mean and its limit.

``build/venv/bin/python -m lirladder.estimate tests/cases/sweep_bom_crlf.csv --noise-lsb 0.5`` writes these two lines for the test sweep in the repository:

.. code-block:: text

   estimate: LSB 0.976573 mV, offset -0.0198 mV, gain 1.00001 (1024 LSB over 1 V)
   estimate: residual 0.495 LSB rms (limit 1.000), worst code 564 at -1.633 LSB (limit 2.500), worst block codes 609 to 640 at +0.281 LSB mean (limit 0.442)

The option ``--range 1`` or ``--range 2`` names the range in which the part was read. The estimator then refuses a sweep whose fitted LSB lies more than 5 % from that range's 1.0 V or 2.0 V over 1024 (0.977 or 1.953 mV). A RANGE pin stuck at the other level doubles or halves the LSB and an export in millivolts multiplies it by 1000, while the INL of either sweep is the same as that of a good one.

A reader that closes standard output early (``| head -1``, for example) ends the command quietly with the sweep's own exit status.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit status
     - Meaning
   * - 0
     - The INL and DNL were written to standard output, and the line and residual figures to standard error.
   * - 2
     - The input was refused. The file is missing or unreadable, its header lacks the column code or volts or holds one of them twice, a line has fewer fields than the two columns need or more than the header, a code does not parse, is not a whole number, lies outside 0 to 1023, is repeated or is missing, a reading does not parse or is not finite, a reading lies far outside the range of the sweep (a meter overload such as 9.9e37), the sweep does not rise with the code, the fitted LSB lies more than 5 % from that of the range given with ``--range``, or SIGMA is missing or not a positive number. The message goes to standard error and names the line and the code where there are ones.
   * - 3
     - The sweep was flagged, because the fit leaves a residual that noise of SIGMA does not explain. Nothing is written to standard output, and the reason goes to standard error, naming the code or the block.

A sweep is flagged when any of these holds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Residual of the fit
     - Limit
     - Typical cause
   * - rms over codes 32 to 1023
     - 2 SIGMA
     - a wrong code order (bit-reversed, for example), or a DAC far from the ladder's structure
   * - any one code
     - 5 SIGMA
     - a stuck or misread code, two codes swapped
   * - mean of any 32 consecutive codes
     - 5 SIGMA / √32 (0.88 SIGMA)
     - a bend near code 32, a local step

An overload is judged against the 10th and 90th percentiles of all the readings. A reading more than half their difference below the lower or above the upper one is refused, so one overload cannot widen the range, even at code 32 or 1023. A sweep is said to rise when the least-squares slope of its readings against the code, over codes 32 to 1023, is positive, so a single wrong end reading does not turn it round. A sweep in the wrong code order keeps its readings inside the range and still rises, and it is flagged rather than refused.

The fit follows the 4-3-3 split of the bits, INL(k) = E_M(k_M) + E_I(k_I) + E_L(k_L), but solves the segment errors under the ladder's structure rather than one by one. It assumes that each segment's error is the sum of its bits' errors, plus a smooth curve across the range. The readings less the ideal code are fitted by bounded least squares to 13 terms:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Shape over code k, with x = (k - 32) / 991
   * - offset
     - 1
   * - bit weights, one for each of the ten bits
     - the bit's value, 0 or 1
   * - bow
     - 4x(1 - x), zero at codes 32 and 1023 and 1 LSB at x = 0.5
   * - S-curve
     - 6√3 x(1 - x)(2x - 1), zero at codes 32 and 1023, 1 LSB at x = 0.79 and -1 LSB at x = 0.21

With the bit weights, which carry the gain, the bow and the S-curve follow any cubic error across the range, such as a resistor's voltage coefficient or the buffer's gain curve. Every term but the offset is bounded to 8 LSB, which for the bow and the S-curve is their peak. A bit-reversed sweep is itself a sum over the bits, and the bound keeps the fit from absorbing it, so it leaves a large residual and is flagged. The option ``--free`` fits the 29 segment errors (15, 7 and 7) without the bit structure and without the smooth terms, for diagnosis.

The figures below come from the synthetic ladder of the unit tests (a few units 0.1 to 0.3 % off, 40 ohm switches, the 2 ohm source), with 0.5 LSB rms of noise a reading, SIGMA 0.5 LSB and the 20 fixed noise seeds. Bows and S-curves of up to 3 LSB, alone and together, came back within 0.292 LSB at every code in every seed, and none was flagged (``test_smooth_error_is_recovered_in_every_seed``). A smooth error of another shape is followed only in part:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Planted error
     - Worst INL error
     - Flagged seeds
   * - half sine, 1.5 LSB
     - 0.368 LSB
     - 0
   * - half sine, 3 LSB
     - 0.480 LSB
     - 0
   * - whole sine, 1.5 LSB
     - 0.509 LSB
     - 0
   * - whole sine, 3 LSB
     - 0.760 LSB
     - 2
   * - flat bow 16x²(1 - x)², 1.5 LSB
     - 0.755 LSB
     - 0
   * - flat bow 16x²(1 - x)², 3 LSB
     - 1.264 LSB
     - 20
   * - staircase bow across the 16 MSB segments, 1.5 LSB
     - 0.517 LSB
     - 0

These figures are printed by ``build/venv/bin/python -m pytest -q -s tests/test_estimate.py -k smooth``, in which every case above with an unflagged error over 0.4 LSB stays as a listed miss (pytest's xfail).

An error outside the fitted terms shows only in the residual, and the flags set how large it must be before it is seen. On the same ladder, the smallest errors flagged in every one of the 20 noise seeds, on a 0.05 LSB grid, are these (``build/venv/bin/python -m pytest -q tests/test_estimate.py -k smallest``, in which the tests pin each one from both sides):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Error
     - Flagged in all 20 seeds from
   * - bend near code 32, a dip of depth D at code 32 that shrinks as the square of the distance to code 100 and is zero from there up
     - D = -1.95 LSB
   * - one code high, on the code whose own noise hides it best in each seed
     - 4.3 LSB
   * - one code low, likewise
     - 4.55 LSB

A shallower bend, or a smaller error at one code, can pass unflagged, and the INL returned then holds it only in part or not at all. The bow and the S-curve take up part of a bend at code 32, so a bend of -1.6 LSB is flagged in 11 of the 20 seeds and leaves up to 1.39 LSB of error in the others (``build/venv/bin/python -m pytest -q -s tests/test_estimate.py -k listed``). Bends of -1 and -1.6 LSB at code 32 and a swap of two neighbouring codes leave errors above 0.4 LSB that are not flagged in every seed, and stay in the tests as listed misses. The free fit absorbs much of a bend into its MSB table, and a bend of -4 LSB at code 32 passes it unflagged in some seeds, so its INL near code 32 should not be trusted. The limits scale with SIGMA, so a quieter reading sees smaller errors.

On the model of each corner, with 0.5 LSB rms of noise a reading, the worst error of the structured fit over every code and the 20 fixed noise seeds was |estimator| (|estimator_where|) in |run|, against the specification's 0.4 LSB. The free fit gave |estimator_free| (|estimator_free_where|) on the same readings.

Figures
-------

Every figure but the four layout pictures is drawn by ``make datasheet`` from the signoff folders of one run, named in its footer, and ``make datasheet RUN=path/to/build/signoff/lirladder`` draws them and the results table from another.

.. figure:: linearity.png

   INL and DNL against code in both ranges, at typical and at the corner of the worst peak INL, with the computed wire share added, from |run|.

.. figure:: step.png

   Full-scale step into 10 pF (code 1023 at 5 us, code 32 at 10 us) in both ranges, at typical and at the corner of the slowest settling, with the current drawn from the VREF source below, from |run|.

.. figure:: loop.png

   Loop gain of the buffer at code 512 into 10 pF (Tian's method at INN) in both ranges, at typical and at the corner of the least phase margin, from |run|.

.. figure:: estimator.png

   Worst INL error of the estimator over every code for each of the 20 noise seeds, with 0.5 LSB rms of noise a reading, on the model of typical in range 1, from |run|. The structured fit is the judged one. The line is the specification's 0.4 LSB.

.. figure:: ladder_layout.png
   :width: 50%

   The drawn ladder cell. The units stand in one row under equal Metal3 plates, with two dummies at each end, the leg pairs centred on its middle and the MSB legs beside it. The switch pairs and the break-before-make drivers lie below, and the VREF and VSS buses are fed beside the MSB switch pair. The three cmim strips under the left end of the node tracks bridge arms 6, 7 and 8. Every layer change that the script draws is an array of two or more cuts.


.. figure:: buffer_layout.png
   :width: 50%

   The drawn buffer. Its rows from the bottom: the fold sinks, the folded cascodes, the output sink with the NMOS bias and the nulling resistor, the PMOS loads and cascodes, the input pair and the PMOS mirrors with the tail and the output source. The input pair, the fold sinks and the cascodes are split into unit fingers in the order ABBAABBA between dummies. The Metal4 spines to the right join the rows, and the Miller capacitor stands beside them.

.. figure:: gainnet_layout.png
   :width: 40%

   The drawn gain network. The feedback pair is eight rppd units of one geometry in the order U L L U U L L U between two dummies, every unit under the same Metal3 plate. The range switch and its driver lie below, with the compensation capacitor CCOMP between the OUT and FB lanes.

.. figure:: bias_layout.png
   :width: 50%

   The drawn bias. M2A to M2D, M1 and MOUT stand in one common-centroid row between dummies (D M2A M2B M1 MOUT M2C M2D D) with the sense device beside it, the PMOS mirror and the start-up pull-up chain above in one n-well, and R1 between two dummies at the left. A p-tap ring encloses the NMOS, and a p-tap strip runs down every gap of their row, so that every part of their diffusion lies within 20 um of a tie.

The four layout pictures are drawn by doc/plot_layout.py, which needs KLayout, and not by ``make datasheet`` (``make layout-figures`` draws them from a local build). The bias picture comes from the layout build of commit d64fe89 and the other three from the layout build of |run|. The cells' areas and wiring capacitances in the table of drawn cells under `Results`_ are those of |run|.
