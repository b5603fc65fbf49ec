XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl sim test pytest signoff pending crossings clean

all: netlist rtl

netlist: $(NETLISTS)

# leaves are written as .subckt with the pins of their ipin, opin and iopin symbols
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/tia_sequencer.vvp build/rtl/tia_sequencer_logic.spice

build/rtl/tia_sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# the transistor benches run the sequencer as XSPICE gates synthesised from the same RTL
build/rtl/tia_sequencer.json: $(RTL) spice/tia_sequencer_logic.ys
	@mkdir -p build/rtl
	yosys -q -s spice/tia_sequencer_logic.ys

build/rtl/tia_sequencer_logic.spice: build/rtl/tia_sequencer.json tupintegrator/xspice_logic.py
	$(PYTHON) -m tupintegrator.xspice_logic $< tia_sequencer $@

sim: all
	signoff sim signoff/tupintegrator.toml system --corner tt

# the crossings of the specification's ranges, outside CI; results go to doc/design_notes.rst
CROSSING_BENCHES := loop electrode_step bias division overload offset system highgain linearity startup range_change

crossings: all
	signoff sim signoff/crossings/tupintegrator.toml $(CROSSING_BENCHES) -j 8 --out build/crossings

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
