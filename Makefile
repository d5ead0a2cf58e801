XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS := jiabuf_bias jiabuf_mirrors jiabuf_control jiabuf_opamp jiabuf_divider jiabuf_core jiabuf
NETLISTS := $(CELLS:%=build/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

CROSSINGS := crossings/jiabuf.crossings.toml
CROSSING_CORNERS := fs_hot fs_cold sf_hot sf_cold ff_hot_low ff_passive_high ss_passive_low
CROSSING_BENCHES := openloop loop step offset acquire rz startup divider recovery psrr servo control gainchange
RAMP_CORNERS := ff_hot ss_cold
RAMP_BENCHES := startup_1us startup_10ms

.PHONY: all setup netlist lvs-netlist layout render plots datasheet test signoff acquire crossings clean

all: netlist lvs-netlist layout

netlist: $(NETLISTS)

lvs-netlist: $(LVS_NETLISTS)

# a parent's netlist holds its children, so every schematic is a prerequisite
# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: xschem/*.sch xschem/*.sym
	@mkdir -p build $(HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build -N $*.spice $*.sch
	@test -s $@

build/lvs/%.spice: xschem/*.sch xschem/*.sym
	@mkdir -p build/lvs $(HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o ../build/lvs -N $*.spice $*.sch
	@test -s $@

# the op-amp core's layout, drawn by its Magic script; the generated cells get new names on each run,
# so the folder is emptied first
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/jiabuf_opamp.gds

build/layout/jiabuf_opamp.gds: layout/jiabuf_opamp.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jiabuf_opamp.tcl </dev/null
	@test -s $@

# the picture of the drawn core in doc/
render: build/layout/jiabuf_opamp.gds
	sh layout/render.sh build/layout/jiabuf_opamp.gds doc/jiabuf_opamp_layout.png

# the datasheet's curves and its table of electrical characteristics, from the last sign-off run
SPEC := build/signoff/jiabuf/spec

plots:
	python3 doc/plots.py $(SPEC) doc

datasheet: plots
	python3 doc/characteristics.py $(SPEC) doc/datasheet.md

setup:
	python3 -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

test:
	python3 -m pytest -q tests

# every configuration in signoff/, the limits files aside; all run, and the target fails if any failed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

acquire: all
	signoff sim signoff/jiabuf.toml acquire --corner tt

# every run goes on after a miss, and the target fails at the end if any run missed or broke
crossings: all
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	for corner in $(RAMP_CORNERS); do \
	  for bench in $(RAMP_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --at fast=0,1 || status=1; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
