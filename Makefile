PYTHON ?= python3
CELLS := ladder buffer gainnet bias
CONFIG := signoff/lirladder.toml
CORNER ?= tt_3v3_27c
BENCH ?= dc
BLOCK ?= ladder
SAMPLES ?= 0

export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist layout sim block test signoff check clean

all: netlist

netlist: $(NETLISTS)

# xschem fails now and then without a user folder, and when many start at once without undo in memory
build/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/spice build/xschem_home/.xschem
	HOME=$(abspath build/xschem_home) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile xschem/xschemrc -o build/spice --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

layout: build/layout/ladder.gds

# magic writes the cell and its wire table; its rppd units lack EXTBlock, which is added after.
# magic exits 0 after a script error, so the log and both outputs are checked
build/layout/ladder.gds: layout/ladder.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/ladder_wires.csv
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/ladder.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null
	@if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ] || [ ! -s build/layout/ladder_wires.csv ]; then \
	  tail -20 build/layout/magic.log; rm -f $@; exit 1; fi
	klayout -zz -r layout/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# one block's own bench at typical, as in benches/block/BLOCK.sp
block: netlist
	@mkdir -p build/block
	@{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for model in psp103 psp103_nqs r3_cmc; do echo "osdi $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi"; done; } > build/block/.spiceinit
	cd benches/block && SPICE_USERINIT_DIR=$(abspath build/block) ngspice -b $(BLOCK).sp > $(abspath build/block)/$(BLOCK).log 2>&1
	@grep -v '^[0-9]' build/block/$(BLOCK).log | grep -E '=|:' | tail -40

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

check: layout test signoff

clean:
	rm -rf build
