# diasquare-correlator: user targets. Every simulation loads the kit through signoff's header
# (signoff sim / signoff run), never through the kit's .lib call.
SHELL := /bin/bash
CONFIG := signoff/diasquare.toml
LEAVES := bias gm squarer load trimdac cmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

# The project's Python is a virtual environment with pytest, numpy and matplotlib (make venv, or the
# README's set-up line). It stands first on PATH for every target, so signoff's benches and post
# scripts run in it too.
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)

.PHONY: venv decision-noise netlist typ corners mc trim crossings test layout pex model selfcal logic flow signoff-runs schematic-run datasheet clean
netlist: $(NETLISTS) build/netlist/core.spice

venv: $(VENV)/bin/python3

$(VENV)/bin/python3:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir pytest numpy matplotlib

# xschem netlists each leaf headless as a subcircuit; a netlist that does not end in .ends is refused.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@tail -n 1 $@ | grep -qx '.ends' || { echo "xschem: $@ is cut off"; rm -f $@; exit 1; }

SIM := signoff sim $(CONFIG)

# The whole multiplier at typical: the 9 x 9 grid, FS, k, nonlinearity, power, and a plot.
typ: netlist layout | venv
	$(SIM) dc --corner tt
	$(SIM) power --corner tt
	$(PYTHON) benches/typ_report.py

# Every corner bench at its five corners (no mismatch).
corners: netlist layout
	$(SIM) dc
	$(SIM) ac
	$(SIM) noise
	$(SIM) headroom

# The fixed-seed mismatch benches: the trim bench, 30 samples at each of the five corners.
mc: netlist layout
	$(SIM) trim

# The production trim at tt on two mismatch samples: sign, then the five magnitude bits from the top,
# through ngspice; writes the code and the offsets before and after (trim_result.json in each run).
trim: netlist layout
	$(SIM) trim --corner tt --samples 2
	@for f in build/signoff/diasquare.sim.trim/spec/trim/tt_sample_*/trim_result.json; do \
	  echo "== $$f"; $(PYTHON) -c 'import json,sys; r=json.load(open(sys.argv[1])); print("code = %d  bits t5..t0 = %s  offset before = %.3f mV  after = %.3f mV  FS = %.2f mV" % (r["code"], "".join(map(str, r["bits_t5_to_t0"])), r["offset_before_mv"], r["offset_after_mv"], r["fs_mv"]))' $$f; done

# Each block's short benches at the crossings of the supply, temperature and passive ranges (six
# corners outside the locked file, in a generated configuration); rewrites doc/crossings.md. Not for CI.
crossings: netlist layout
	$(PYTHON) benches/crossings.py

# The project's tests: the product's pytest tests, the sign-off of every configuration, the open items.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist layout | venv
	$(PYTHON) -m pytest -q tests
	commit="$$($(COMMIT))"; status=0; for config in $(CONFIGS); do signoff run $$config || status=1; \
	  echo "$$commit" >build/signoff/$$(basename $$config .toml)/commit.txt; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

# The drawn core: Magic runs layout/core.tcl, which places the kit's device generators and writes
# build/layout/core.gds; the script prints the core's size as its last line, or it has failed.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds build/netlist/core.spice

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null >build/layout/magic.log 2>&1 || true
	@grep '^core: ' build/layout/magic.log || { grep -i error build/layout/magic.log; rm -f $@; exit 1; }

# The core's schematic: the gm and squarer leaves and the core's wiring
build/netlist/core.spice: build/netlist/gm.spice build/netlist/squarer.spice spice/core.spice
	cat $^ >$@

# The layout picture (klayout's Python module, as PYTHON_EXE has it)
doc/plots/core_layout.png: build/layout/core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py

# The bias block's temperature plot (benches/blocks/bias_temp_plot.py)
doc/blocks/bias_temp.png: benches/blocks/bias_temp_plot.py benches/blocks/bias_probe.sp xschem/bias.sch netlist
	$(SIM) bias_probe
	$(PYTHON) benches/blocks/bias_temp_plot.py

# The core extracted by signoff (capacitance only), then its own bench and the macro's corner
# benches rerun on it at every corner.
pex: layout netlist
	signoff extract signoff/core.toml core
	signoff sim signoff/core.toml ac
	$(SIM) dc ac noise power headroom

# The trim logic: its Icarus bench with the reset test, and the stock OpenROAD flow (sky130hd,
# slow and fast corners, 8 ns clock, 5 % derate). The flow's work folder is build/signoff/.
logic:
	$(SIM) logic

flow:
	$(SIM) flow

# The self-calibration's decision noise: the macro's output noise at rest and the comparator's own,
# at the five corners, combined for trim_ctrl's integration window.
NOISE_RUN ?= build/signoff/diasquare.noise
decision-noise: netlist layout | venv
	$(call recorded,$(SIM) rest_noise cmp_noise -j $(JOBS) --out $(NOISE_RUN),$(NOISE_RUN))
	$(PYTHON) benches/decision_noise.py $(NOISE_RUN)

# The model from its block runs (figures at tt), its plot against the transistors, and the
# correlator's bias for each sample of a trim run that TRIM names
# (make model TRIM=build/signoff/diasquare/spec/trim). The bench runs at every corner, because each
# sample's bias takes the model of its own corner.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold
model: netlist layout
	@test -n "$(TRIM)" || { echo "make model: name a trim run folder: make model TRIM=build/signoff/diasquare/spec/trim"; exit 1; }
	$(call recorded,$(SIM) model --corner $(MODEL_CORNERS),$(MODEL_RUN))
	$(PYTHON) benches/model_report.py $(TRIM)

# The closed-loop self-calibration on 30 fixed seeds at tt and ff_hot, recorded with its commit, and
# the calibration plot of the tt run whose code moved furthest. Each run is a transient of tens of
# simulated microseconds (about 13 CPU minutes): hours on JOBS cores, not for CI.
SELFCAL_RUN ?= build/signoff/diasquare.selfcal
SELFCAL_CORNERS := tt,ff_hot
SELFCAL_SAMPLES := 30
selfcal: netlist layout | venv
	$(call recorded,$(SIM) selfcal --corner $(SELFCAL_CORNERS) --samples $(SELFCAL_SAMPLES) -j $(JOBS) --out $(SELFCAL_RUN),$(SELFCAL_RUN))
	$(PYTHON) datasheet/plot_selfcal.py --run $(SELFCAL_RUN) --out doc/plots/selfcal.png

# ---- Datasheet ----------------------------------------------------------------------------------
# The run folders it reads; point any of them elsewhere on the command line (make datasheet MODEL_RUN=...).
# signoff records no commit in its folders, so each run target writes commit.txt beside its run.
SIGNOFF_RUN ?= build/signoff/diasquare
CORE_RUN ?= build/signoff/core
SCHEMATIC_RUN ?= build/signoff/diasquare.schematic
MODEL_RUN ?= build/signoff/diasquare.sim.model
MODEL_BIAS ?= build/model/correlator_bias.json
CURVES_RUN ?= build/signoff/diasquare.curves
SWEEP_RUN ?= build/signoff/diasquare.sweep
SCHEMATIC_BENCHES := dc ac noise power headroom startup stability trim
JOBS ?= 3
COMMIT := $(PYTHON) datasheet/runs.py
SWEEP_AT = $(shell cd datasheet && $(PYTHON) -c 'import sweep; print(sweep.AT)')

# A run, then its commit: the commit is taken before the run, because a run takes tens of minutes.
define recorded
	commit="$$($(COMMIT))" && { $(1); status=$$?; echo "$$commit" >$(2)/commit.txt; exit $$status; }
endef

# The sign-off runs of both configurations (tens of minutes on 3 cores).
signoff-runs: netlist layout
	$(call recorded,signoff run $(CONFIG) -j $(JOBS),$(SIGNOFF_RUN))
	$(call recorded,signoff run signoff/core.toml -j $(JOBS),$(CORE_RUN))

# The benches with rows, every block schematic (tens of minutes on 3 cores).
schematic-run: netlist layout
	$(call recorded,$(SIM) $(SCHEMATIC_BENCHES) --schematic -j $(JOBS) --out $(SCHEMATIC_RUN),$(SCHEMATIC_RUN))

# The curves and the bandwidth sweep at ss_hot (a few minutes), the plots, then doc/datasheet.md.
# Sweep points under 100 MHz miss the bandwidth row and make signoff sim exit 1, so the sweep's status
# is dropped. A point that failed to run has no value, and the generator stops on it.
datasheet: netlist layout
	$(PYTHON) -m pytest -q tests/test_datasheet.py
	$(call recorded,$(SIM) ac_curves noise_curves -j $(JOBS) --out $(CURVES_RUN),$(CURVES_RUN))
	$(call recorded,$(SIM) ac ac_curves --corner ss_hot $(SWEEP_AT) -j $(JOBS) --out $(SWEEP_RUN) || true,$(SWEEP_RUN))
	$(PYTHON) datasheet/plot_transfer.py --run $(SIGNOFF_RUN) --out doc/plots/transfer.png
	$(PYTHON) datasheet/plot_nonlinearity.py --run $(SIGNOFF_RUN) --out doc/plots/nonlinearity.png
	$(PYTHON) datasheet/plot_ac.py --run $(CURVES_RUN) --out doc/plots/ac_response.png
	$(PYTHON) datasheet/plot_noise.py --run $(CURVES_RUN) --out doc/plots/noise_density.png
	$(PYTHON) datasheet/plot_trim_offset.py --run $(SIGNOFF_RUN) --out doc/plots/trim_offset.png
	$(PYTHON) datasheet/plot_dac.py --run $(SIGNOFF_RUN) --out doc/plots/dac_transfer.png
	$(PYTHON) datasheet/plot_bandwidth_sweep.py --run $(SWEEP_RUN) --out doc/plots/bandwidth_sweep.png
	$(PYTHON) datasheet/make_datasheet.py --signoff $(SIGNOFF_RUN) --core $(CORE_RUN) \
	  --schematic $(SCHEMATIC_RUN) --schematic-benches "$(SCHEMATIC_BENCHES)" --model $(MODEL_RUN) \
	  --model-bias $(MODEL_BIAS) --curves $(CURVES_RUN) --sweep $(SWEEP_RUN) \
	  --selfcal $(SELFCAL_RUN) --selfcal-samples $(SELFCAL_SAMPLES)

clean:
	rm -rf build
