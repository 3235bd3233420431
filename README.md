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

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | every block |
| VSS | ground | 0 V | every block, substrate |
| VREF | input | 1.0 V | ladder reference, from the host through up to 2 ohm |
| D0 to D9 | input | CMOS, 0 or the host's 3.3 V | code, D9 is the MSB |
| RANGE | input | CMOS, 0 or the host's 3.3 V | low gives 0 to 1.0 V, high gives 0 to 2.0 V |
| VOUT | output | 0 to 2.0 V | buffered output into 10 pF |

The IP has no clocked logic. The code bits drive the switch drivers directly, so it has no RTL, no OpenROAD flow and no logic fault.

## Results

The figures are those of build/signoff/lirladder/spec/table.md and values.csv from `signoff run signoff/lirladder.toml`, run by `.ci/run` on a clean clone of commit b55de71 with an empty HOME (SIGNOFF OPEN, 153 s on 8 cores). The three planted faults were caught in that run. Every figure comes from the schematics of the four cells (xschem netlists with estimated wire loads, no layout yet), simulated as transistors in ngspice. Mismatch rows use ten fixed seeds at typical. The rows of the model have no bench yet and are listed in signoff/pending.

| Row | Limit | At typical, range 1 / range 2 | Worst, and where | Status |
|---|---|---|---|---|
| function_tt: worst settled output error over the code sequence, both ranges | at most 1 %FS | 0.037 | 0.037 at typical | met |
| function: the same at every corner | at most 1 %FS | 0.037 | 0.043 at ss_3v0_125c | met |
| inl: peak endpoint-fit INL, codes 32 to 1023 | at most 1.5 LSB | 0.057 / 0.054 | 0.086 at ss_3v0_125c, range 1 | met |
| inl_mismatch: the same in ten seeds at typical | at most 1.5 LSB | 0.229 / 0.224 | 0.229, seed 9, range 1 | met |
| dnl: peak DNL, codes 32 to 1023 | at most 0.9 LSB | 0.047 / 0.047 | 0.053 at ss_3v0_125c, range 1 | met |
| dnl_mismatch: the same in ten seeds at typical | at most 0.9 LSB | 0.370 / 0.370 | 0.370, seed 9, range 1 | met |
| offset: buffer offset referred to its input, ten seeds at typical | at most 8 mV | 2.88 / 2.75 | 2.88, seed 4, range 1 | met |
| settling: code 32 to 1023 and back, to 1 LSB, 10 pF | at most 2 us | 0.53 / 0.65 | 0.94 at ss_3v0_125c, range 1 | met |
| phase_margin: buffer loop into 10 pF | at least 55 deg | 77.8 / 91.5 | 74.7 at ff_3v6_m40c, range 1 | met |
| supply_current: worst code and range, reference excluded | at most 400 uA | 247 | 247 at typical | met |
| reference_current: drawn from VREF, worst code (reported) | no limit | 61.1 uA | 61.1 at typical | measured |
| startup: bias within 5 % of final after VDD reaches 90 % (ramps of 1 us / 1 ms) | at most 20 us | 0.59 / 0 | 1.12 at ss_3v0_125c, 1 us ramp | met |
| estimator: worst estimator error, 20 noise seeds | at most 0.4 LSB | | | not built |
| model_agreement: model against transistors, peak INL | at most 0.2 LSB | | | not built |
| model_agreement_mismatch: the same in ten seeds | at most 0.2 LSB | | | not built |
| inl_stretch, inl_mismatch_stretch (stretch) | at most 0.75 LSB | 0.057, 0.229 | 0.086, 0.229 | met |
| settling_stretch (stretch) | at most 1 us | 0.53 / 0.65 | 0.94 at ss_3v0_125c, range 1 | met |

## Use

Two commands cover the work. The first runs the main job, the 1024-code DC sweep of the whole DAC at typical in both ranges, and prints INL and DNL:

    make sim BENCH=dc

The second runs the tests: the unit tests and the whole sign-off, with every corner, the mismatch seeds and the planted faults:

    make check

The unit tests cover the linearity code and the wire share, and run the measurement blocks of the function, step, loop and supply benches on circuits of known answer (tests/cases). The measurements of the offset and startup benches have no test of their own.

`make sim BENCH=NAME CORNER=NAME SAMPLES=N` runs any bench at one corner, and `make block BLOCK=NAME` runs a block's own bench from benches/block at typical. `make layout` draws the ladder in Magic into build/layout, with its wire table and the resistance of every branch and bus in ladder_wires.txt. `make crossings` runs the shortest benches at the crossings of crossings/crossings.toml, which CI leaves out.

The Makefile makes the project's own Python environment in build/venv from requirements.txt, and the tests and the post scripts of the benches run in it. doc/plot_layout.py draws doc/ladder_layout.png from the built layout and needs Python with KLayout's module (`$PYTHON_EXE doc/plot_layout.py`).

## Tools

The sign-off is made by `signoff`, a command installed on the build machine, which the project needs and does not contain. It runs the benches at every corner of the locked limits, holds each figure to the specification's limits, checks the drawn ladder's DRC and LVS, extracts it and plants the faults. `make check` runs it on both configurations, signoff/ladder.toml (the drawn ladder alone) and signoff/lirladder.toml (the whole DAC). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

The rest is ngspice 45 with the kit's models, xschem for netlists, Magic with the kit's device generators for the layout, KLayout to add the layer that Magic leaves out of the rppd units, GNU make, and Python 3 with numpy and pytest (requirements.txt). `.ci/run` installs the Debian packages that it needs and runs `make check`, which makes the Python environment first.

## Files

| Folder | Content |
|---|---|
| xschem/ | the leaf cells ladder, buffer, gainnet and bias, the break-before-make switch driver bbmdriver that the ladder places once a bit (.sch and .sym), and the xschemrc |
| spice/ | lirladder.spice, the hand-written top level |
| benches/ | one ngspice deck for each bench, the bench-side code drivers in stimulus.spice, and each block's own bench in block/ |
| lirladder/ | linearity.py, the endpoint-fit INL and DNL used by the dc bench, and wires.py, the share of the drawn ladder's wire resistance |
| layout/ | ladder.tcl, the Magic script that draws the ladder, and extblock.py, which adds EXTBlock to its GDS |
| signoff/ | lirladder.toml and ladder.toml, the locked lirladder.limits.toml and ladder.limits.toml, and pending |
| crossings/ | crossings.toml, the configuration of the crossings that CI leaves out |
| tests/ | pytest tests, their cases, and the planted faults in faults/ |
| doc/ | design_review.rst, design_notes.rst, and the picture of the drawn ladder with its script |
