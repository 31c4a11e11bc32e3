export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

# Another kit's PDK given on the command line would leave every cell unresolved in the netlists.
ifneq ($(PDK),ihp-sg13g2)
$(error PDK is '$(PDK)'; the project needs PDK=ihp-sg13g2)
endif

# REQUEST AND TREE
# The default request is the one signed off: its record and predictions are committed in sizing/
# and it builds into build/. Any other request is sized into a tree of its own, build/requests/NAME,
# named from the parsed request.
DEFAULT_REQUEST := fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0
REQUEST := $(DEFAULT_REQUEST)
NAME := $(shell bin/weakloop name $(REQUEST) 2>/dev/null)
ifeq ($(NAME),)
$(error $(shell bin/weakloop name $(REQUEST) 2>&1 >/dev/null))
endif
ifeq ($(REQUEST),$(DEFAULT_REQUEST))
TREE := build
export WL_RECORD := sizing/$(NAME).tcl
else
TREE := build/requests/$(NAME)
export WL_RECORD := $(TREE)/$(NAME).tcl
endif
export WL_TREE := $(TREE)
PREDICTIONS := $(WL_RECORD:.tcl=.predict.tsv)

TOOL := $(wildcard tcl/*.tcl)
CELLS := wl_quad wl_cap wl_lpf1
SCHEMATICS := wl_bias wl_mirror wl_section wl_section_q4 wl_section_q1 wl_channel wl_top  # no layout yet
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LPF1_LOOP := --cell wl_lpf1 --nodes layout/wl_lpf1.loop.toml --gds build/gds/wl_lpf1.gds --netlist build/signoff/channel/netlists/wl_lpf1.spice
SECTION_LOOP := --cell wl_section --nodes layout/wl_section.loop.toml --schematic --netlist build/netlist/wl_section.spice
LOAD_RECORD := lappend auto_path [file normalize tcl]; package require weakloop; weakloop::record::publish $(WL_RECORD)
DEFAULT_ONLY = @test "$(TREE)" = build || { echo "make $@ serves the default request; a request of its own has make and make sim"; exit 2; }

PARAMS := $(TREE)/record/params.spice
NETLISTS := $(CELLS:%=$(TREE)/netlist/%.spice) $(SCHEMATICS:%=$(TREE)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(TREE)/mag/%.mag)
GDS := $(CELLS:%=$(TREE)/gds/%.gds)

.PHONY: all request netlist layout record sim char size predict signoff loop-phase nodes areas test unit lock clean

ifeq ($(TREE),build)
all: signoff
else
all: request
endif

request: $(PREDICTIONS) netlist layout
netlist: $(NETLISTS)
layout: $(LAYOUTS) $(GDS)
record: $(PARAMS)

# SIZING RECORD
# A broken record stops every build that reads it, with a message naming the number. Beside the
# benches' parameters lies the JSON copy that the Python benches and checks read.
$(PARAMS): $(WL_RECORD) $(TOOL)
	tclsh tcl/write_record.tcl $(WL_RECORD) $(@D)

ifneq ($(TREE),build)
$(WL_RECORD): $(TOOL)
	bin/weakloop size $(REQUEST) -out $(TREE) -force

$(PREDICTIONS): $(WL_RECORD)
	bin/weakloop predict $(WL_RECORD)
endif

# NETLISTS
# xschem writes a broken value as '?', so a netlist holding one is refused.
$(TREE)/netlist/%.spice: xschem/%.sch xschem/%.sym $(PARAMS) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory; $(LOAD_RECORD)' -o $(@D) -N $*.spice $< > $(@D)/$*.xschem.log 2>&1 || { cat $(@D)/$*.xschem.log; exit 1; }
	@if grep -n '?' $@; then echo "$@: a value did not resolve"; rm -f $@; exit 1; fi

$(TREE)/netlist/wl_lpf1.spice: xschem/wl_quad.sym xschem/wl_cap.sym xschem/wl_quad.sch xschem/wl_cap.sch
SECTION := xschem/wl_section.sch xschem/wl_section.sym xschem/wl_cap.sch xschem/wl_cap.sym
$(TREE)/netlist/wl_section.spice: xschem/wl_cap.sch xschem/wl_cap.sym
$(TREE)/netlist/wl_section_q4.spice $(TREE)/netlist/wl_section_q1.spice: $(SECTION)
CHANNEL := $(SECTION) xschem/wl_mirror.sch xschem/wl_mirror.sym \
	$(foreach section,wl_section_q4 wl_section_q1,xschem/$(section).sch xschem/$(section).sym)
$(TREE)/netlist/wl_channel.spice: $(CHANNEL)
$(TREE)/netlist/wl_top.spice: $(CHANNEL) xschem/wl_channel.sch xschem/wl_channel.sym xschem/wl_bias.sch xschem/wl_bias.sym

# LAYOUTS
$(TREE)/mag/%.mag: layout/%.tcl $(PARAMS)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$@ was not written"; exit 1; }

$(TREE)/mag/wl_lpf1.mag: $(TREE)/mag/wl_quad.mag $(TREE)/mag/wl_cap.mag

# GDS for the project's own layout checks, which read wells and labels with KLayout
$(TREE)/gds/%.gds: $(TREE)/mag/%.mag layout/gds.tcl
	@mkdir -p $(@D)
	WL_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/gds.tcl < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$@ was not written"; exit 1; }

# A BENCH BY HAND
# One bench deck of signoff/channel.toml and its post script on the tree's schematic netlists, at
# a corner of the specification or a crossing: make sim BENCH=ac CORNER=tt
BENCH := ac
CORNER := tt
sim: netlist record $(PREDICTIONS)
	python3 benches/by_hand.py $(BENCH) $(CORNER)

# SIGN-OFF
signoff: netlist layout record
	$(DEFAULT_ONLY)
	signoff run signoff/channel.toml

# LOOP NODES
# The loop-phase check's table for wl_lpf1 on signoff's extracted netlist: tt, the bcs capacitor, and
# the two hot corners that set the leakage into z. The section's table comes from its schematic
# until it is drawn.
loop-phase: netlist record
	$(DEFAULT_ONLY)
	python3 rules/loop_phase.py $(SECTION_LOOP) --corner tt --table build/loop/wl_section.nodes.tsv
	@diff build/loop/wl_section.nodes.tsv layout/wl_section.nodes.tsv || { echo "layout/wl_section.nodes.tsv is stale: run make nodes size predict"; exit 1; }
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner tt --table build/loop/wl_lpf1.nodes.tsv
	@diff build/loop/wl_lpf1.nodes.tsv layout/wl_lpf1.nodes.tsv || { echo "layout/wl_lpf1.nodes.tsv is stale: run make nodes size predict"; exit 1; }
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner fast
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner slow
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner fast_hot_bcs

# The drawn cells' areas that the sizing reads
areas: $(GDS)
	$(DEFAULT_ONLY)
	python3 rules/areas.py --out layout/areas.tsv $(CELLS)

# The node tables that the sizing reads, from the last signoff run's extraction and the section's schematic
nodes: netlist record
	$(DEFAULT_ONLY)
	python3 rules/loop_phase.py $(LPF1_LOOP) --corner tt --table layout/wl_lpf1.nodes.tsv > /dev/null
	python3 rules/loop_phase.py $(SECTION_LOOP) --corner tt --table layout/wl_section.nodes.tsv > /dev/null

# TESTS
# A run must leave the tree outside build/ as it found it, ignored files included.
unit: record netlist
	$(DEFAULT_ONLY)
	tclsh tests/tcl/all.tcl
	python3 -m pytest -q -p no:cacheprovider --basetemp=build/pytest tests/python

test:
	$(DEFAULT_ONLY)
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
# The tables in char/ and the default record in sizing/ are committed; the unit tests hold them
# against fresh runs.
char:
	bin/weakloop characterise

size:
	$(DEFAULT_ONLY)
	bin/weakloop size $(DEFAULT_REQUEST) -force

predict:
	bin/weakloop predict $(WL_RECORD)
