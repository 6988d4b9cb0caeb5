# diasquare-correlator: user targets. Every simulation loads the kit through signoff's header
# (signoff sim / signoff run), never through the kit's .lib call.
SHELL := /bin/bash
CONFIG := signoff/diasquare.toml
LEAVES := bias gm squarer load trimdac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: netlist typ corners mc trim test clean
netlist: $(NETLISTS)

# xschem netlists each leaf headless as a subcircuit; a netlist that does not end in .ends is refused.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@tail -n 1 $@ | grep -qx '.ends' || { echo "xschem: $@ is cut off"; rm -f $@; exit 1; }
