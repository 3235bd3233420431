# lirladder

lirladder is a 10-bit R-2R voltage-output DAC on IHP SG13G2 that sets bias and set-point voltages on sensor-interface chips. An rppd R-2R ladder divides a 1.0 V reference, an NMOS switch pair in every leg selects the reference or ground through a break-before-make driver, and a two-stage Miller buffer drives the output at a gain of one (0 to 1.0 V) or two (0 to 2.0 V). Every device is sg13_hv. Linearity is specified from code 32 to 1023, since the single-supply buffer cannot follow its input to ground. The test technique is a segmented model of the INL (bits split 4-3-3), solved by least squares from one reading per code.

```
            +----------------------+  vlad   +------------+
 D0..D9 --->| ladder               |-------->| INP        |
 VREF ----->| drivers, switches,   |         |   buffer   |--+---> VOUT
            | R-2R                 |    +--->| INN        |  |     10 pF
            +----------------------+    |    +-----^------+  |
                                        | fb       | ibias   |
            +----------------------+    |    +-----+------+  |
 RANGE ---->| gainnet: Rf, Rf, sw  |----+    |    bias    |  |
            |                      |<---+    +------------+  |
            +----------------------+    +--------------------+
```

The IP has no clocked logic. The code bits drive the switch drivers directly, so it has no RTL, no OpenROAD flow and no logic fault.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | every block |
| VSS | ground | 0 V | every block, substrate |
| VREF | input | 1.0 V | ladder reference, from the host through up to 2 ohm |
| D0 to D9 | input | CMOS, 0 or VDD | code, D9 is the MSB |
| RANGE | input | CMOS, 0 or VDD | low selects range 1 (0 to 1.0 V), high range 2 (0 to 2.0 V) |
| VOUT | output | 0 to 2.0 V | buffered output into 10 pF |

The host's drivers of the code and range inputs run on the DAC's supply, so their levels are fractions of VDD. The first inverter of every input switches between 0.44 and 0.49 VDD, and every input loads its driver with at most 17 fF. Each code input also drives the inverter of its leg's ground switch, which switches at a much lower level, and between the two levels the leg connects to neither VREF nor ground, so D0 to D9 must be driven to CMOS levels (datasheet, Digital inputs).

## Set-up

The project needs the IHP SG13G2 kit under the folder that the variable PDK_ROOT names. The Makefile reads the kit's ngspice models, xschem symbols and Magic device generators from $PDK_ROOT/ihp-sg13g2. It also needs ngspice 45, xschem, Magic, KLayout, GNU make, patch, Python 3 with its venv module and the sign-off command `signoff` (see Tools) on PATH. The first target that runs Python makes the project's own environment in build/venv from requirements.txt. Nothing else is set up, and HOME may be an empty folder.

    export PDK_ROOT=/opt/pdk

## Use

Two commands cover the work. The first runs the main job, the 1024-code DC sweep of the whole DAC at typical in both ranges, and prints INL and DNL:

    make sim BENCH=dc

It prints a line for each range, such as `dc tt_3v3_27c gain=1: inl_lsb=0.0573, ...`. signoff names a range by the testbenches' parameter gain, 1 for range 1 and 2 for range 2, because the locked limits do. Every document here says range.

The second runs the tests: the unit tests and the whole sign-off, with every corner, the mismatch seeds and the planted faults:

    make check

The unit tests end with nine listed misses (xfailed), estimator cases that its fit is known not to catch or follow: bends of -1 and -1.6 LSB at code 32, the neighbouring codes 300 and 301 swapped, a bend of -4 LSB in the free fit, whole and half sines, a flat bow and an MSB staircase. They stay as tests and fail no run. The unit tests cover the linearity code and the DC errors, the wire shares of the ladder and the other drawn blocks, the cut and tie checks of the layout build, the placement's gradient response, the cover check, the gmin-fallback count, the estimator (planted segment errors, bows and S-curves in 20 noise seeds, a bit-reversed order, planted local errors, its thresholds from both sides, tester exports, refused files, the range check and the installed command), the current-law solution of the ladder, the device-probe check and the model. They also run the measurement blocks of the function, step, glitch, loop, supply, startup, drift, inputs and buffer offset benches on circuits of known answer (tests/cases). The whole DAC's offset bench has no test of its own.

In the repository the estimator also runs as `build/venv/bin/python -m lirladder.estimate SWEEP --noise-lsb SIGMA`.

`make sim BENCH=NAME CORNER=NAME SAMPLES=N` runs any bench at one corner, and `make block BLOCK=NAME` runs a block's own bench from benches/block at typical. `make layout` draws the four cells in Magic into build/layout. For the ladder it also writes its wire table and the resistance of every branch and bus in ladder_wires.txt, the place of every unit in ladder_placement.csv and the metal cover of every unit in ladder_cover.txt, and fails when the units are not covered alike. For the buffer, the gain network and the bias it writes the wire tables of the connections whose resistance could move a figure, and block_wires.txt gives their resistance and shares. A cell is deleted when a layer change that its script draws is a single cut, or when any part of its N+Activ outside NWell lies more than 20 um from a p-tap (LU.b). `make crossings` runs the shortest benches at the crossings of crossings/crossings.toml, which CI leaves out. studies/glitch.toml, also outside CI, steps one leg of the ladder at a time (bench glitch_split) and runs the glitch bench at any other carry, for example `signoff sim studies/glitch.toml glitch --at carry=8`.

The Makefile makes the project's own Python environment in build/venv from requirements.txt, and the tests and the post scripts of the benches run in it. `make layout-figures` draws the picture of every built cell under doc/ with doc/plot_layout.py, which needs Python with KLayout's module ($PYTHON_EXE).

## Estimator

A tester reads VOUT once at every code and runs `lirladder-estimate SWEEP --noise-lsb SIGMA --range RANGE` (or `python -m lirladder.estimate`, after `pip install .`). SWEEP is the tester's export as it comes: comma, semicolon or tab delimited, with decimal commas allowed, columns named code and volts among any others, codes written as integers or whole-number floats, and every code from 0, or from 32, up to 1023. SIGMA is the rms noise of one reading in LSB. RANGE (1 or 2) may be left out. With it, a sweep whose fitted LSB lies more than 5 % from 1.0 V or 2.0 V over 1024 is refused, which catches a stuck RANGE pin or a file in millivolts. The command prints the INL and DNL of codes 32 to 1023 and logs the fitted LSB and offset in mV and the gain. It exits with 0, refuses a bad file with 2, and flags a sweep that its fit does not explain with 3.

The fit assumes that each segment's error of the 4-3-3 split is the sum of its bits' errors, plus a bow 4x(1-x) and an S-curve x(1-x)(2x-1) with x running from 0 at code 32 to 1 at code 1023, so it follows any cubic error across the range. Anything else shows only in the residual, so a sweep is flagged when the rms residual exceeds 2 SIGMA, any code's residual 5 SIGMA, or the mean of any 32 consecutive codes 5 SIGMA over the root of 32. At 0.5 LSB rms, planted bows and S-curves of up to 3 LSB came back within 0.292 LSB in all 20 noise seeds, and the smallest errors flagged in every seed were a bend of -1.95 LSB at code 32 and one code 4.3 to 4.55 LSB off (tests/test_estimate.py of commit d503e9d). Smaller ones, and smooth errors of other shapes, can pass. The datasheet's Linearity test section gives the formats, the flags and the refusals.

## Results

The figures come from build/signoff/*/spec/table.md of `.ci/run` on a clean clone of commit 13c46c7, with an empty HOME and a read-only shared/ beside it, on 8 cores with nothing else running. It ran `signoff run` whole on all five configurations and exited 0 in 1169 s of wall time and 104.6 CPU-minutes, the user and system time of `make check` and its children that `.ci/run` prints. On a 2-core machine that is at least 53 minutes, against an aim of 120 and a budget of 150 CPU-minutes (75 minutes on 2 cores). All five configurations gave SIGNOFF PASS. The pending list holds the macro and the PD input, which are not built yet and judge no row. The run of commit a9f398d, before the glitch, DC, drift, input and supply benches were added, took 92.7 CPU-minutes. doc/datasheet.rst gives the same run's figures (doc/results.rst, written by `make datasheet`), with every DC, drift, input, supply and glitch figure by corner and seed.

That run came before the p-tap strips in the bias's NMOS row (commit d64fe89), which add 32 fF to the bias's extracted wiring (350 fF against 318 fF). On that commit `signoff run signoff/bias.toml -j 3` gave SIGNOFF PASS with a start-up time of at most 1.2533 us (ss_3v0_125c, 1 us ramp) against the 1.23 us below, and `signoff run` on signoff/buffer.toml and signoff/gainnet.toml gave SIGNOFF PASS. Every other figure below is that of the run of commit 13c46c7.

Every bench of signoff/lirladder.toml and of the three block configurations simulates the four drawn cells (ladder, buffer, gain network and bias) extracted with capacitance only, so every figure below but the model's and the computed ones comes from the extracted blocks. INL and DNL are those of the extracted DAC with the ladder's computed wire share added code by code. The wire resistance of the other blocks' judged connections was computed from their drawn geometry and found negligible (datasheet, Wire and bus resistance). Mismatch rows use ten fixed seeds at typical. The model rows come from the model bench, whose one netlist holds the whole DAC and a replica of the buffer with its gain network and bias. The model takes the ladder from the DAC's sweep and the buffer from the replica's own sweep, and is compared with the DAC's output, peak against peak and code by code. The planted faults are patches of the layout scripts, and all six were caught in that run: miller_quarter in the buffer (phase margin 22.9 deg), cascode_bias_wrong_net in the buffer (estimator error 0.34 to 125 LSB, beyond the row in 6 of 8 runs), startup_gate_low in the bias (no settle_us), msb_unit_short in the ladder (DNL 5.12 LSB), and ladder_leg_on_dummy in the ladder and fb_end_on_dummy in the gain network (both by lvs).

| Row | Limit | Worst, and where | Status |
|---|---|---|---|
| function_tt | at most 1 %FS | 0.037 at typical | met |
| function | at most 1 %FS | 0.043 at ss_3v0_125c | met |
| inl | at most 1.5 LSB | 0.088 at ss_3v0_125c, range 1 | met |
| inl_mismatch | at most 1.5 LSB | 0.184, seed 9, range 1 | met |
| dnl | at most 0.9 LSB | 0.054 at ss_3v0_125c, range 1 | met |
| dnl_mismatch | at most 0.9 LSB | 0.264, seed 4, range 1 | met |
| offset | at most 8 mV | 4.36, seed 6, range 1 | met |
| settling | at most 2 us | 0.930 at ss_3v0_125c, range 1 | met |
| phase_margin | at least 55 deg | 68.4 at ff_3v6_m40c, range 1 | met |
| supply_current | at most 400 uA | 247 at typical | met |
| reference_current (reported) | no limit | 61.1 uA at typical | measured |
| startup | at most 20 us | 1.23 at ss_3v0_125c, 1 us ramp | met |
| estimator (model) | at most 0.4 LSB | 0.297 at ss_3v0_125c, range 1 | met |
| model_agreement | at most 0.2 LSB | 0.0069 at typical, range 2 | met |
| model_agreement_mismatch | at most 0.2 LSB | 0.0074, seed 10, range 1 | met |
| agreement_code, agreement_code_mismatch (own rows) | at most 0.2 LSB | 0.0178 at ss_3v0_125c, range 1; 0.0096, seed 6, range 1 | met |
| vref_peak_current (own row) | at most 5 mA | 3.15 at ff_3v6_m40c | met |
| bbm_margin (own row) | at least 0.1 ns | 0.335 at ff_3v6_m40c | met |
| glitch_impulse_1, glitch_impulse_2 (own rows) | at most 2.5, 5 nV-s | 1.97, 3.78 at ss_3v0_125c | met |
| glitch_bbm_margin (own row, every bit) | at least 0.1 ns | 0.329 at ff_3v6_m40c | met |
| glitch_vref_peak_current (own row) | at most 5 mA | 3.16 at ff_3v6_m40c | met |
| supply_current_corners (own row) | at most 400 uA | 267 at ss_3v0_125c | met |
| reference_current_corners (reported) | no limit | 54.5 to 68.6 uA | measured |
| zero_code (reported) | no limit | 2.11 to 5.99 mV; 3.12 to 4.77 mV in the seeds | measured |
| offset_error (reported) | no limit | -0.29 to -0.05 mV; -8.73 to 4.59 mV in the seeds | measured |
| gain_error (reported) | no limit | -0.036 to -0.003 %; -0.044 to 0.013 % in the seeds | measured |
| full_scale_error (reported) | no limit | -0.043 to -0.009 %FS; -0.44 to 0.22 %FS in the seeds | measured |
| offset_drift, gain_drift (reported, typical) | no limit | 0.19 uV/C, 0.95 ppm/C | measured |
| input thresholds, first inverter (reported) | no limit | 0.447 to 0.482 VDD | measured |
| input capacitance (reported) | no limit | 17.0 fF (D0 to D9), 3.02 fF (RANGE) | measured |
| wire_share_inl, wire_share_dnl (own rows) | at most 0.05 LSB | 0.0013 at ss_3v0_125c, 0.0004 at ff_3v6_m40c | met |
| dc_fallbacks, model_fallbacks (own rows) | at most 20 | 14 at ss_3v0_m40c, range 2 | met |
| dc_fallbacks_mismatch, model_fallbacks_mismatch (own rows) | at most 20 | 4, seed 6, range 2 | met |
| ladder inl (signoff/ladder.toml) | at most 1.5 LSB | 0.076 at ss_3v0_125c | met |
| ladder dc_fallbacks (own row) | at most 20 | 1 at ss_3v0_m40c | met |
| gradient_linear_inl, gradient_linear_dnl (own rows) | at most 0.05 LSB | 0.0089, 0.0096 | met |
| gradient_bowl_inl, gradient_bowl_dnl (own rows) | at most 0.05 LSB | 0.0062, 0.0086 | met |
| buffer offset (signoff/buffer.toml) | at most 8 mV | 3.76, seed 3 | met |
| gainnet phase_margin (signoff/gainnet.toml) | at least 55 deg | 67.1 at ff_3v6_m40c, range 1 | met |
| bias startup (signoff/bias.toml) | at most 20 us | 1.23 at ss_3v0_125c, 1 us ramp | met |
| inl_stretch, inl_mismatch_stretch (stretch) | at most 0.75 LSB | 0.088, 0.184 | met |
| settling_stretch (stretch) | at most 1 us | 0.930 at ss_3v0_125c | met |

Beside the estimator row the model bench prints the error of the free 4-3-3 fit (at most 0.401 LSB, which would miss the row) and the error from noise alone (at most 0.294 LSB). In the ten mismatch seeds the estimator's error stays within 0.297 LSB.

The major-carry glitch was 9.2 to 12.9 nV-s in range 1 and 18.1 to 25.6 nV-s in range 2 before the ladder's arm bypass capacitors (design notes, Major-carry glitch). Each 1024-code sweep takes about 40 s of CPU time, in the mismatch seeds as at the corners, since the break-before-make driver was resized so that Newton follows the sweep from code to code (design notes, Switch drivers). The gradient rows give the drawn placement's response to a 0.1 % linear and a 0.1 % bowl gradient of unit resistance across the row, and every unit carries the same metal above it, which the layout build checks (design notes, Drawn ladder). The crossings that CI leaves out, the kit's skewed corners sf and fs among them, met every row in ``make crossings`` with the drawn cells (design notes, Crossings with the drawn cells).

## Tools

The sign-off is made by `signoff`, a command installed on the build machine, which the project needs and does not contain. It runs the benches at every corner of the locked limits, holds each figure to the specification's limits, checks the DRC and LVS of the four drawn cells, extracts them and plants the faults. `make check` runs it on five configurations, each run whole even when an earlier one fails: signoff/ladder.toml (the drawn ladder alone), signoff/buffer.toml, signoff/gainnet.toml and signoff/bias.toml (one row each on the drawn buffer, gain network and bias, each testbench with the blocks that bias and load it, all extracted), and signoff/lirladder.toml (the whole DAC). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

The rest is ngspice 45 with the kit's models, xschem for netlists, Magic with the kit's device generators for the layout, KLayout to add the layer that Magic leaves out of the rppd units, to measure the units' metal cover and to find single cuts, GNU make, and Python 3 with numpy, scipy, matplotlib, pytest and KLayout's module (requirements.txt). `.ci/run` installs the Debian packages that it needs and runs `make check`, which makes the Python environment first.

## Files

| Folder | Content |
|---|---|
| xschem/ | the leaf cells ladder, buffer, gainnet and bias, the break-before-make switch driver bbmdriver that the ladder places once a bit (.sch and .sym), and the xschemrc |
| spice/ | lirladder.spice, the hand-written top level |
| benches/ | one ngspice deck for each bench, the bench-side code drivers in stimulus.spice, the loop-gain measurement that both loop benches include in loopgain.spice, the one-leg step of studies/glitch.toml in glitch_split.sp, and each block's own bench in block/ |
| lirladder/ | linearity.py, the endpoint-fit INL and DNL; post.py, the dc bench's post script, which adds the wire share to them; dcerrors.py, the output's zero-code, offset, gain and full-scale errors; fallbacks.py, the count of gmin fallbacks in a sweep's log; wires.py, the share of the drawn ladder's wire resistance; blockwires.py, that of the drawn buffer, gain network and bias; placement.py, the response of the drawn placement to gradients across the row; estimate.py, the segment estimator with its command line; network.py, the nodal solution of the ladder; branches.py, its branch resistances by the current law; model.py, the model DAC; bench.py and probes.py, the model bench |
| layout/ | ladder.tcl, buffer.tcl, gainnet.tcl and bias.tcl, the Magic scripts that draw the four cells, shapes.tcl, the drawing procedures that they share, extblock.py, which adds EXTBlock to the rppd bodies of a GDS, cover.py, which checks that every unit of the ladder and of the feedback pair has the same metal cover, cuts.py, which checks that every layer change drawn by a script is an array of cuts, and ties.py, which checks that every part of a cell's N+Activ outside NWell lies within 20 um of a p-tap |
| signoff/ | lirladder.toml, ladder.toml, buffer.toml, gainnet.toml and bias.toml, the locked limits file of each, the locked macro.limits.toml of the macro that is not drawn yet, and pending |
| crossings/ | crossings.toml, the configuration of the crossings that CI leaves out |
| studies/ | glitch.toml, the configuration outside CI that splits the major-carry glitch and runs other carries |
| tests/ | pytest tests, their cases, and the planted faults in faults/ |
| doc/ | datasheet.rst with its generated results.rst and its figures (results.py and plots.py draw them from a signoff run with `make datasheet RUN=...`), design_review.rst, design_notes.rst, and the pictures of the drawn cells with their script |
