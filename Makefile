CELLS := ladder buffer gainnet bias
CONFIG := signoff/lirladder.toml
CORNER ?= tt_3v3_27c
BENCH ?= dc
BLOCK ?= ladder
SAMPLES ?= 0

export PDK := ihp-sg13g2

# one thread a Python run, since the model bench runs one for every corner and sample at once
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

# the project's own Python, which the tests, post scripts and command benches use
VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3

# KLayout's Python, for the layout pictures
PYTHON_EXE ?= python3

NETLISTS := $(CELLS:%=build/spice/%.spice)
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models

.PHONY: all venv netlist layout layout-figures sim block crossings test signoff check clean datasheet

all: netlist

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem fails now and then without a user folder, and when many start at once without undo in memory
build/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/spice build/xschem_home/.xschem
	HOME=$(abspath build/xschem_home) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile xschem/xschemrc -o build/spice --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the ladder's netlist carries the driver's .subckt
build/spice/ladder.spice: xschem/bbmdriver.sch xschem/bbmdriver.sym

# drawn blocks besides the ladder, each by layout/BLOCK.tcl
DRAWN := buffer gainnet bias

layout: build/layout/ladder.gds build/layout/ladder_wires.txt $(DRAWN:%=build/layout/%.gds) build/layout/gainnet_cover.txt build/layout/block_wires.txt

# magic writes the cell, its wire table and its placement; its rppd units lack EXTBlock, which is added after.
# magic exits 0 after a script error, so the log and every output are checked. The cell is kept only when
# every unit has the same metal cover, and, as for every drawn cell, when no part of its N+Activ outside NWell lies
# more than 20 um from a p-tap (LU.b, which the kit's deck flags only for a diffusion that no tap reaches at all)
build/layout/ladder.gds: layout/ladder.tcl layout/shapes.tcl layout/extblock.py layout/cuts.py layout/ties.py layout/cover.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/ladder_wires.csv build/layout/ladder_placement.csv build/layout/ladder_cover.txt
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/ladder.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null
	@if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ] || [ ! -s build/layout/ladder_wires.csv ] \
	  || [ ! -s build/layout/ladder_placement.csv ]; then tail -20 build/layout/magic.log; rm -f $@; exit 1; fi
	klayout -zz -r layout/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }
	klayout -zz -r layout/cuts.py -rd gds=$@ || { rm -f $@; exit 1; }
	klayout -zz -r layout/ties.py -rd gds=$@ || { rm -f $@; exit 1; }
	klayout -zz -r layout/cover.py -rd gds=$@ -rd report=build/layout/ladder_cover.txt || { rm -f $@; exit 1; }

build/layout/ladder_wires.csv build/layout/ladder_placement.csv: build/layout/ladder.gds

# a block script writes its cell and the wire table of the connections whose resistance is judged. Every cell is
# kept only when each layer change that its script draws is an array of cuts, and when every part of its N+Activ
# outside NWell lies within 20 um of a p-tap
$(DRAWN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/extblock.py layout/cuts.py layout/ties.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*_wires.csv
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$*.tcl \
	  > build/layout/$*.log 2>&1 < /dev/null
	@if grep -q '^Error' build/layout/$*.log || [ ! -s $@ ] || [ ! -s build/layout/$*_wires.csv ]; then \
	  tail -20 build/layout/$*.log; rm -f $@; exit 1; fi
	klayout -zz -r layout/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }
	klayout -zz -r layout/cuts.py -rd gds=$@ || { rm -f $@; exit 1; }
	klayout -zz -r layout/ties.py -rd gds=$@ || { rm -f $@; exit 1; }

sim: netlist layout venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# one block's own bench at typical, as in benches/block/BLOCK.sp, with the kit from PDK_ROOT
block: netlist
	@test -n "$(PDK_ROOT)" || { echo 'PDK_ROOT is not set'; exit 1; }
	@mkdir -p build/block
	@{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for model in psp103 psp103_nqs r3_cmc; do echo "osdi $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi"; done; } > build/block/.spiceinit
	@{ echo '* kit models at typical'; echo '.lib $(MODELS)/cornerMOShv.lib mos_tt'; \
	  echo '.lib $(MODELS)/cornerRES.lib res_typ'; echo '.lib $(MODELS)/cornerCAP.lib cap_typ'; } > build/block/models.spice
	cd benches/block && SPICE_USERINIT_DIR=$(abspath build/block) ngspice -b $(BLOCK).sp > $(abspath build/block)/$(BLOCK).log 2>&1
	@grep -v '^[0-9]' build/block/$(BLOCK).log | grep -E '=|:' | tail -40

# each block's shortest bench at the crossings that CI leaves out, recorded in the design notes
CROSSINGS := ff_3v0_125c,ss_3v0_125c_bcs,ff_3v6_m40c_wcs,sf_3v0_125c,fs_3v0_125c,sf_3v6_m40c,fs_3v6_m40c
CROSSING_BENCHES := function dc step loop startup glitch supply

crossings: netlist venv
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	    --out build/signoff/crossings.$$bench > build/crossings/$$bench.log 2>&1 || exit 1; \
	  grep -E '^(row|$$bench) ' build/crossings/$$bench.log; done
	signoff sim crossings/crossings.toml offset --corner $(CROSSINGS) --samples 10 -j 4 \
	  --out build/signoff/crossings.offset > build/crossings/offset.log 2>&1
	@grep -E '^row ' build/crossings/offset.log

# resistance of every ladder branch and bus, from the wire table of the layout build
build/layout/ladder_wires.txt: build/layout/ladder_wires.csv lirladder/wires.py venv
	$(PYTHON) -m lirladder.wires $< > $@.part
	@mv $@.part $@

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and a failure of one still lets the rest run
CONFIGS := signoff/ladder.toml signoff/buffer.toml signoff/gainnet.toml signoff/bias.toml $(CONFIG)

signoff: netlist layout venv
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# the feedback pair's units must be covered alike, as the ladder's are
build/layout/gainnet_cover.txt: build/layout/gainnet.gds layout/cover.py
	klayout -zz -r layout/cover.py -rd gds=$< -rd report=$@.part
	@mv $@.part $@

# resistance of the drawn blocks' judged connections and their shares, from the wire tables of the layout build
build/layout/block_wires.txt: $(DRAWN:%=build/layout/%.gds) lirladder/blockwires.py lirladder/wires.py venv
	$(PYTHON) -m lirladder.blockwires build/layout/buffer_wires.csv build/layout/gainnet_wires.csv \
	  build/layout/bias_wires.csv > $@.part
	@mv $@.part $@

# a small picture of every drawn cell for the datasheet, with KLayout's Python
layout-figures: layout
	for cell in ladder $(DRAWN); do \
	  $(PYTHON_EXE) doc/plot_layout.py build/layout/$$cell.gds --output doc/$${cell}_layout.png || exit 1; done

# the datasheet's table and figures from the signoff folders of one run, RUN=build/signoff/lirladder unless given
datasheet: venv
	PYTHONPATH=. $(PYTHON) doc/results.py $(or $(RUN),build/signoff/lirladder) $(if $(RUN_NAME),--run-name '$(RUN_NAME)')
	PYTHONPATH=. $(PYTHON) doc/plots.py $(or $(RUN),build/signoff/lirladder) $(if $(RUN_NAME),--run-name '$(RUN_NAME)')

clean:
	rm -rf build
