export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

REQUEST := fc=1k q=4 budget=1u -list slow_cold,fast_wcs
export WL_RECORD := sizing/fc1k_q4_1u.tcl
TOOL := $(wildcard tcl/*.tcl)
CELLS := wl_quad wl_cap wl_lpf1
SCHEMATICS := wl_bias wl_mirror wl_section wl_section_q4 wl_section_q1 wl_channel wl_top  # no layout yet
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LPF1_LOOP := --cell wl_lpf1 --nodes layout/wl_lpf1.loop.toml --gds build/gds/wl_lpf1.gds --netlist build/signoff/channel/netlists/wl_lpf1.spice
LOAD_RECORD := lappend auto_path [file normalize tcl]; package require weakloop; weakloop::record::publish $(WL_RECORD)

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist layout record char size predict signoff loop-phase nodes areas test unit lock clean

all: signoff

netlist: $(NETLISTS)
layout: $(LAYOUTS) $(GDS)
record: build/record/params.spice

# SIZING RECORD
# A broken record stops every build that reads it, with a message naming the number.
build/record/params.spice: $(WL_RECORD) $(TOOL)
	@mkdir -p $(@D)
	tclsh tcl/write_record.tcl $(WL_RECORD) $@

# NETLISTS
# xschem writes a broken value as '?', so a netlist holding one is refused.
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(WL_RECORD) $(TOOL) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	tclsh tcl/write_record.tcl $(WL_RECORD) /dev/null
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory; $(LOAD_RECORD)' -o $(@D) -N $*.spice $< > build/netlist/$*.xschem.log 2>&1
	@if grep -n '?' $@; then echo "$@: a value did not resolve"; rm -f $@; exit 1; fi

build/netlist/wl_lpf1.spice: xschem/wl_quad.sym xschem/wl_cap.sym xschem/wl_quad.sch xschem/wl_cap.sch
SECTION := xschem/wl_section.sch xschem/wl_section.sym xschem/wl_cap.sch xschem/wl_cap.sym
build/netlist/wl_section.spice: xschem/wl_cap.sch xschem/wl_cap.sym
build/netlist/wl_section_q4.spice build/netlist/wl_section_q1.spice: $(SECTION)
CHANNEL := $(SECTION) xschem/wl_mirror.sch xschem/wl_mirror.sym \
	$(foreach section,wl_section_q4 wl_section_q1,xschem/$(section).sch xschem/$(section).sym)
build/netlist/wl_channel.spice: $(CHANNEL)
build/netlist/wl_top.spice: $(CHANNEL) xschem/wl_channel.sch xschem/wl_channel.sym xschem/wl_bias.sch xschem/wl_bias.sym

# LAYOUTS
build/mag/%.mag: layout/%.tcl $(WL_RECORD) $(TOOL)
	@mkdir -p $(@D)
	tclsh tcl/write_record.tcl $(WL_RECORD) /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/mag/$*.log 2>&1 || { tail -20 build/mag/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/mag/$*.log; echo "$@ was not written"; exit 1; }

build/mag/wl_lpf1.mag: build/mag/wl_quad.mag build/mag/wl_cap.mag

# GDS for the project's own layout checks, which read wells and labels with KLayout
build/gds/%.gds: build/mag/%.mag layout/gds.tcl
	@mkdir -p $(@D)
	WL_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/gds.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "$@ was not written"; exit 1; }

# SIGN-OFF
signoff: netlist layout record
	signoff run signoff/channel.toml

# LOOP NODES
# The loop-phase check's table for wl_lpf1 on signoff's extracted netlist: tt, the bcs capacitor, and
# the two hot corners that set the leakage into z
loop-phase:
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner tt --table build/loop/wl_lpf1.nodes.tsv
	@diff build/loop/wl_lpf1.nodes.tsv layout/wl_lpf1.nodes.tsv || { echo "layout/wl_lpf1.nodes.tsv is stale: run make nodes size predict"; exit 1; }
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner fast
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner slow
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner fast_hot_bcs

# The drawn cells' areas that the sizing reads
areas: $(GDS)
	python3 rules/areas.py --out layout/areas.tsv $(CELLS)

# The node table that the sizing reads, from the last signoff run's extraction
nodes:
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner tt --table layout/wl_lpf1.nodes.tsv > /dev/null

# TESTS
# A run must leave the tree outside build/ as it found it, ignored files included.
unit: record netlist
	tclsh tests/tcl/all.tcl
	python3 -m pytest -q -p no:cacheprovider --basetemp=build/pytest tests/python

test:
	@mkdir -p build
	bash tests/tree/state.sh > build/tree_before.txt
	$(MAKE) unit
	$(MAKE) layout
	python3 rules/areas.py --out build/areas.tsv $(CELLS)
	@diff build/areas.tsv layout/areas.tsv || { echo "layout/areas.tsv is stale: run make areas size predict"; exit 1; }
	$(MAKE) signoff
	$(MAKE) loop-phase
	bash tests/tree/state.sh > build/tree_after.txt
	@diff build/tree_before.txt build/tree_after.txt || { echo "make test: the run added or changed the files above outside build/"; exit 1; }

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# CHARACTERISATION AND SIZING
# The tables in char/ and the record in sizing/ are committed; the unit tests hold them against fresh runs.
char:
	bin/weakloop characterise

size:
	bin/weakloop size $(REQUEST)

predict:
	bin/weakloop predict $(WL_RECORD)
