export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

HAND := sizing/lpf1_hand.tcl
TOOL := $(wildcard tcl/*.tcl)
CELLS := wl_quad wl_cap wl_lpf1
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LOAD_HAND := lappend auto_path [file normalize tcl]; package require weakloop; weakloop::hand::publish $(HAND)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)

.PHONY: all netlist layout hand char signoff test unit lock clean

all: signoff

netlist: $(NETLISTS)
layout: $(LAYOUTS)
hand: build/hand/lpf1.spice

# HAND NUMBERS
build/hand/lpf1.spice: $(HAND) $(TOOL)
	@mkdir -p $(@D)
	tclsh tcl/write_hand.tcl $(HAND) $@

# NETLISTS
# xschem writes a broken value as '?', so a netlist holding one is refused.
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(HAND) $(TOOL) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	tclsh tcl/write_hand.tcl $(HAND) /dev/null
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory; $(LOAD_HAND)' -o $(@D) -N $*.spice $< > build/netlist/$*.xschem.log 2>&1
	@if grep -n '?' $@; then echo "$@: a value did not resolve"; rm -f $@; exit 1; fi

build/netlist/wl_lpf1.spice: xschem/wl_quad.sym xschem/wl_cap.sym xschem/wl_quad.sch xschem/wl_cap.sch

# LAYOUTS
build/mag/%.mag: layout/%.tcl $(HAND) $(TOOL)
	@mkdir -p $(@D)
	tclsh tcl/write_hand.tcl $(HAND) /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/mag/$*.log 2>&1 || { tail -20 build/mag/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/mag/$*.log; echo "$@ was not written"; exit 1; }

build/mag/wl_lpf1.mag: build/mag/wl_quad.mag build/mag/wl_cap.mag

# SIGN-OFF
signoff: netlist layout hand
	signoff run signoff/channel.toml

# TESTS
unit: hand
	tclsh tests/tcl/all.tcl
	python3 -m pytest -q tests/python

test: unit
	$(MAKE) signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# CHARACTERISATION
# The tables in char/ are committed; CI checks them against fresh runs at two corners.
char:
	bin/weakloop characterise
