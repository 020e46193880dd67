SHELL := /bin/bash
PDK := ihp-sg13g2
export PDK
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
LEAVES := cim_cell tgate sample_switch ota_ab sc_cmfb bias_gen
TGATES := tgate_4 tgate_20
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES) $(TGATES)))

.PHONY: all netlists clean
.DELETE_ON_ERROR:

all: netlists build/cosca_seq.vvp build/cosca_seq_core.vvp build/cosca_seq_core_cells.spice build/cosca_seq_aon_cells.spice

netlists: $(NETLISTS)

# several xschem runs may start together, so undo is kept in memory
build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@# xschem leaves a top subcircuit's parameters off its .subckt line, so the symbol's defaults are appended
	@if [ -f xschem/$*.sym ]; then \
	  sed -i "/^\.subckt $* /s/$$/ $$(sed -n 's/^template=\"name=x1 \(.*\)\"$$/\1/p' xschem/$*.sym)/" $@; fi

build/netlist:
	mkdir -p $@

# each size of tgate in use is a cell of its own, written from the leaf's netlist
build/netlist/tgate_%.spice: build/netlist/tgate.spice spice/tgate_size.py
	python3 spice/tgate_size.py $< $* $@

# the flow's own synthesis (flow/run.sh), so that the column simulates the cells that are routed
RTL := $(filter-out %_cosim.sv,$(wildcard rtl/*.sv))
FLOW_SYNTH := build/flow/results/ihp-sg13g2/cosca_seq/base/1_2_yosys.v

$(FLOW_SYNTH): $(RTL) flow/config.mk flow/constraint.sdc
	flow/run.sh synth

# the core and the always-on part sit on different supplies, so each is cut out as a top of its own;
# supplies become the last two ports of every module and cell, the kit's spice pin order
# (add skips blackboxes, so the cells are opened for it and closed again)
CELLS_SCRIPT = read_verilog -lib build/sg13g2_stdcell_ports.v; read_verilog $(FLOW_SYNTH); \
  hierarchy -check -top cosca_seq_$*; splitnets -ports -format _; opt_clean -purge; check -assert; \
  rename cosca_seq_$* cosca_seq_$*_cells; write_verilog -noattr build/cosca_seq_$*_cells.v; \
  setattr -mod -unset blackbox =sg13g2_*; add -global_input vdd 1 =*; add -global_input vss 1 =*; \
  setattr -mod -set blackbox 1 =sg13g2_*; setattr -mod -unset top; write_spice -neg vss -pos vdd build/cosca_seq_$*_cells.spice
build/cosca_seq_%_cells.spice build/cosca_seq_%_cells.v &: $(FLOW_SYNTH) | build/sg13g2_stdcell_ports.v
	TMPDIR=/tmp yosys -q -l build/cosca_seq_$*_cells.log -p '$(CELLS_SCRIPT)'
	@pins="$$(sed -n 's/^\.SUBCKT //p' build/cosca_seq_$*_cells.spice)"; grep -qxF "*pins $$pins" spice/sequencer.spice || \
	  { echo "spice/sequencer.spice expects other ports of cosca_seq_$*: $$pins"; rm -f build/cosca_seq_$*_cells.spice; exit 1; }

# yosys scripts do not expand variables, so the kit is linked into build
build/sg13g2_stdcell_ports.v:
	@mkdir -p build
	ln -sfn $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell build/sg13g2_stdcell
	sed -n -e '/^module /p' -e '/^\s*\(input\|output\|inout\)\s/p' -e '/^endmodule/p' \
	  build/sg13g2_stdcell/verilog/sg13g2_stdcell.v >$@

clean:
	rm -rf build

build/cosca_seq.vvp: rtl/cosca_seq.sv rtl/cosca_seq_core.sv rtl/cosca_seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the core alone, for the testbench whose sequencer has its always-on part as kit cells
build/cosca_seq_core.vvp: rtl/cosca_seq_core.sv rtl/cosca_seq_core_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

.PHONY: test mac stimulus
test:
	python3 -m pytest -q tests

stimulus:
	python3 benches/stimulus.py
	python3 spice/cap_bank.py
	python3 spice/cim_array.py
	python3 spice/cap_array.py

# the stimuli follow the conversions in cosca/cases.py
STIMULI := $(wildcard benches/stimulus/*.inc)
$(STIMULI) &: benches/stimulus.py cosca/cases.py
	python3 benches/stimulus.py

# the main job, and a conversion of one's own weights and activations (row 0 first), at one corner
CORNER ?= tt
WEIGHTS ?= 0xA5C3
X ?= 15 0 7 8 1 14 3 12 5 10 9 6 11 4 13 2
PLANES ?= 4
.PHONY: convert
mac: all layout benches/stimulus/mac.inc
	signoff sim signoff/cosca.toml mac --corner $(CORNER) --samples 0 --out build/mac
	python3 -m cosca.table mac build/mac/spec/mac/$(CORNER)/post.log

# the inputs and the corner are checked before anything is built or the previous run's folder is emptied
CONVERT_INPUTS = --weights $(WEIGHTS) --activations "$(X)" --planes $(PLANES) --corner $(CORNER)
convert:
	python3 -m cosca.convert $(CONVERT_INPUTS) --check
	$(MAKE) all layout
	python3 -m cosca.convert $(CONVERT_INPUTS)
	signoff sim runs/convert.toml convert --corner $(CORNER) --samples 0 --out build/convert/run
	python3 -m cosca.table convert build/convert/run/spec/convert/$(CORNER)/post.log

# the sequencer's logic testbench and reset test in Icarus, as the logic bench runs them
.PHONY: logic
logic:
	python3 -m cosca.logic

# outside CI: the sum after the first halving against R, at slow and fast
.PHONY: halving
halving: all
	for corner in slow fast; do \
	  signoff sim runs/halving.toml halving --corner $$corner --samples 0 --out build/halving_$$corner || exit 1; done

# drawn core: Magic draws it, a KLayout step adds EXTBlock, make joins its schematic for LVS
PYTHON_EXE ?= python3
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
SWITCHES := $(TGATES) sample_switch
SWITCH_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(SWITCHES)))
layout: build/layout/ota_core_open.gds build/layout/ota_core_open.spice build/layout/cim_array.gds build/layout/cim_array.spice \
  build/layout/cap_array.gds $(SWITCH_GDS)

build/layout/ota_core_open.gds: layout/ota_core_open.tcl layout/draw.tcl layout/finish_gds.py
	@rm -rf build/layout/magic $@ && mkdir -p build/layout/magic
	cd build/layout/magic && LAYOUT_GDS=../ota_core_open.magic.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota_core_open.tcl >../magic.log 2>&1 </dev/null
	@grep -q '^layout: ota_core_open' build/layout/magic.log || { grep '^layout:' build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/ota_core_open.magic.gds $@

build/layout/ota_core_open.spice: spice/ota_core.spice build/netlist/ota_ab.spice build/netlist/sc_cmfb.spice build/netlist/bias_gen.spice
	@mkdir -p build/layout
	{ echo "* generated by make: ota_core_open with its three leaves, the drawn core's schematic for LVS"; \
	  cat build/netlist/ota_ab.spice build/netlist/sc_cmfb.spice build/netlist/bias_gen.spice; \
	  sed -n '/^\.subckt ota_core_open /,/^\.ends/p' spice/ota_core.spice; } >$@
	@grep -q '^\.subckt ota_core_open ' $@ || { echo "no ota_core_open in spice/ota_core.spice"; exit 1; }

# the cell array: Magic draws one row and steps it; no resistor, so its GDS needs no finishing step
build/layout/cim_array.gds: layout/cim_array.tcl layout/draw.tcl
	@rm -rf build/layout/cim_magic $@ && mkdir -p build/layout/cim_magic
	cd build/layout/cim_magic && LAYOUT_GDS=../cim_array.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cim_array.tcl >../cim_magic.log 2>&1 </dev/null
	@grep -q '^layout: cim_array' build/layout/cim_magic.log || { grep '^layout:' build/layout/cim_magic.log; rm -f $@; exit 1; }

build/layout/cim_array.spice: spice/cim_array.spice build/netlist/cim_cell.spice
	@mkdir -p build/layout
	{ echo "* generated by make: cim_array with its leaf, the cell array's schematic for LVS"; \
	  cat build/netlist/cim_cell.spice spice/cim_array.spice; } >$@

# the array of Cint and Ch holds no resistor, so Magic's GDS is kept as it is
build/layout/cap_array.gds: layout/cap_array.tcl layout/draw.tcl
	@rm -rf build/layout/cap_array $@ && mkdir -p build/layout/cap_array
	cd build/layout/cap_array && LAYOUT_GDS=../cap_array.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cap_array.tcl >../cap_array.log 2>&1 </dev/null
	@grep -q '^layout: cap_array' build/layout/cap_array.log || { grep '^layout:' build/layout/cap_array.log; rm -f $@; exit 1; }

# the switch leaves hold no resistor either
$(SWITCH_GDS): build/layout/%.gds: layout/switch.tcl layout/draw.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && SWITCH_CELL=$* LAYOUT_GDS=../$*.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/switch.tcl >../$*.log 2>&1 </dev/null
	@grep -q '^layout: $* ' build/layout/$*.log || { grep '^layout:' build/layout/$*.log; rm -f $@; exit 1; }

# the project's own check of LU.b and the wide-metal spacing rules on every drawn cell
.PHONY: layout-rules
layout-rules: build/layout/ota_core_open.gds build/layout/cim_array.gds build/layout/cap_array.gds $(SWITCH_GDS)
	for gds in $^; do echo "$$gds:"; $(PYTHON_EXE) -m cosca.layout_rules $$gds || exit 1; done

# outside CI: each block's own testbench at the crossings of the corners
CROSSINGS := "ss 1.14 85 typ" "ff 1.14 85 typ" "ss 1.14 0 bcs" "ff 1.26 85 wcs"
BLOCK_BENCHES := ota_ab bias_gen sc_cmfb tgate cim_cell
.PHONY: crossings
crossings: all
	status=0; for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	  python3 benches/blocks/corner.py benches/blocks/$${bench}_tb.sp $$corner \
	    build/crossings/$$(echo $$corner | tr ' ' _) || status=1; done; done; exit $$status
