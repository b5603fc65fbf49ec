XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl layout picture plots sim test pytest signoff pending crossings clean

all: netlist rtl layout

netlist: $(NETLISTS)

# leaves are written as .subckt with the pins of their ipin, opin and iopin symbols
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn channel's schematic: its leaves and the level that joins them, as one file
LEAVES := tia_input tia_mirror tia_offset tia_integrator tia_readout tia_inverter
netlist: build/netlist/tia_channel.spice

build/netlist/tia_channel.spice: $(patsubst %,build/xschem/%.spice,$(LEAVES)) spice/tia_channel.spice
	@mkdir -p build/netlist
	cat $^ > $@

# layout: one Magic script a block, then the channel that stacks and wires them
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := tia_inverter tia_offset tia_input tia_readout tia_integrator tia_mirror
BLOCK_MAGS := $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).mag)

layout: build/layout/tia_channel/tia_channel.mag

$(BLOCK_MAGS): build/layout/%.mag: layout/shapes.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/$(notdir $*).tcl > build/layout/$(notdir $*).log 2>&1 || true
	@test -f $@ || { tail -20 build/layout/$(notdir $*).log; echo "no $@"; exit 1; }

$(foreach block,$(BLOCKS),$(eval build/layout/$(block)/$(block).mag: layout/$(block).tcl))

build/layout/tia_channel/tia_channel.mag: layout/tia_channel.tcl $(BLOCK_MAGS)
	@rm -f $@
	$(MAGIC) layout/tia_channel.tcl > build/layout/tia_channel.log 2>&1 || true
	@test -f $@ || { tail -20 build/layout/tia_channel.log; echo "no $@"; exit 1; }
	@grep '^tia_channel:' build/layout/tia_channel.log

# the layout picture in doc/, drawn from the channel's GDS with KLayout's Python module
PYTHON_EXE ?= python3
picture: build/layout/tia_channel/tia_channel.mag
	$(PYTHON_EXE) -m tupintegrator.layout_picture build/layout/tia_channel/tia_channel.gds doc/layout.png --height 640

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

# the sequencer's self-checking bench around the channel model, then its reset test; compiled at
# every run, so that a patched copy never runs an older build
.PHONY: sequencer-bench
sequencer-bench:
	@mkdir -p build/sequencer
	iverilog -g2012 -o build/sequencer/sequencer_tb.vvp $(RTL) model/tia_channel.sv benches/sequencer_tb.sv
	iverilog -g2012 -o build/sequencer/sequencer_reset_tb.vvp $(RTL) benches/sequencer_reset_tb.sv
	vvp -n build/sequencer/sequencer_tb.vvp
	vvp -n build/sequencer/sequencer_reset_tb.vvp

sim: all
	signoff sim signoff/tupintegrator.toml system --corner tt

# the crossings of the specification's ranges, outside CI; results go to doc/design_notes.rst
CROSSING_BENCHES := loop electrode_step bias division overload offset system highgain linearity startup range_change

crossings: all
	signoff sim signoff/crossings/tupintegrator.toml $(CROSSING_BENCHES) -j 8 --out build/crossings

# records too long for CI, on the real-number model with the model bench's fit at tt; the fit is
# made again at every run and the records are written to build/model/
MODEL_FIT := build/model/fit/spec/model/tt/channel_parameters.json

.PHONY: model-fit model-linearity model-noise
model-fit: all
	rm -rf build/model/fit
	signoff sim signoff/tupintegrator.toml model --corner tt --out build/model/fit
	@test -f $(MODEL_FIT) || { echo "no $(MODEL_FIT)"; exit 1; }

model-linearity: model-fit
	$(PYTHON) -m tupintegrator.model_records linearity $(MODEL_FIT) build/model

model-noise: model-fit
	$(PYTHON) -m tupintegrator.model_records noise $(MODEL_FIT) build/model

# the datasheet's curves in doc/, drawn from the run folders of the last signoff run
plots:
	$(PYTHON) -m tupintegrator.datasheet_plots build/signoff/tupintegrator/spec doc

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
