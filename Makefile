# diasquare-correlator: user targets. Every simulation loads the kit through signoff's header
# (signoff sim / signoff run), never through the kit's .lib call.
SHELL := /bin/bash
CONFIG := signoff/diasquare.toml
LEAVES := bias gm squarer load trimdac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: netlist typ corners mc trim crossings test clean
netlist: $(NETLISTS)

# xschem netlists each leaf headless as a subcircuit; a netlist that does not end in .ends is refused.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@tail -n 1 $@ | grep -qx '.ends' || { echo "xschem: $@ is cut off"; rm -f $@; exit 1; }

SIM := signoff sim $(CONFIG)

# The whole multiplier at typical: the 9 x 9 grid, FS, k, nonlinearity, power, and a plot.
typ: netlist
	$(SIM) dc --corner tt
	$(SIM) power --corner tt
	$(PYTHON) benches/typ_report.py

# Every corner bench at its five corners (no mismatch).
corners: netlist
	$(SIM) dc
	$(SIM) ac
	$(SIM) noise
	$(SIM) headroom

# The fixed-seed mismatch benches: the trim bench, 30 samples at each of the five corners.
mc: netlist
	$(SIM) trim

# The production trim at tt on two mismatch samples: sign, then the five magnitude bits from the top,
# through ngspice; writes the code and the offsets before and after (trim_result.json in each run).
trim: netlist
	$(SIM) trim --corner tt --samples 2
	@for f in build/signoff/diasquare.sim.trim/spec/trim/tt_sample_*/trim_result.json; do \
	  echo "== $$f"; $(PYTHON) -c 'import json,sys; r=json.load(open(sys.argv[1])); print("code = %d  bits t5..t0 = %s  offset before = %.3f mV  after = %.3f mV  FS = %.2f mV" % (r["code"], "".join(map(str, r["bits_t5_to_t0"])), r["offset_before_mv"], r["offset_after_mv"], r["fs_mv"]))' $$f; done

# Each block's short benches at the crossings of the supply, temperature and passive ranges (six
# corners outside the locked file, in a generated configuration); rewrites doc/crossings.md. Not for CI.
crossings: netlist
	$(PYTHON) benches/crossings.py

# The project's tests: the product's pytest tests, then the sign-off, then the open items.
test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

# Not built yet (later issues): layout, pex, model.
layout pex model:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
