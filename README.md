# diasquare-correlator

A hard-macro four-quadrant analog multiplier on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 100 C):
the error-times-data correlator of the LMS equalizer loop in a 100BASE-TX PHY. It forms
Vout = k·x·y from two differential inputs of up to ±150 mV about 0.9 V by the quarter-square
technique: two transconductors make G·(x + y) and G·(x − y), two saturation-MOS squarers square
them, and a resistive load subtracts the squares. Its main figure is the residual output offset
after production trim, so it ships with a 6-bit sign-magnitude current trim DAC and with the
production procedure that sets the code (`make trim`). The DAC's unit is a fixed fraction of a
miniature of the signal path (a replica transconductor and a replica squarer, driven from a bandgap),
so the step is the same fraction of full scale at every corner and tracks it over temperature. A small synthesisable controller,
`rtl/trim_ctrl.sv`, drives the trim pins: from reset it passes the production code through, and on
request it runs the same search on chip with a clocked comparator ([doc/logic.md](doc/logic.md)).
A Python model of the macro's equations, fitted from block runs, serves records too long for
transistors ([doc/model.md](doc/model.md)).

The matched core (both transconductors and both squarers) is drawn in Magic Tcl
(`make layout`, [doc/layout.md](doc/layout.md)), passes DRC and LVS, and is simulated from its
extraction in every sign-off bench. The bias block, the load, the trim DAC and the comparator are
simulated as schematics.

```
 xp xn yp yn   (500 Ohm source a pin)
  |  |  |  |       a1,b1                     dp1 -> outn        VDD    VDD
  +--+--+--+--> [gm   x+y] -----> [squarer 1] --{                  RL     RL      (load)
  |  |  |  |                                   dn1 -> outp        |      |
  |  |  |  |       a2,b2                     dp2 -> outp     outp ---- outn ---> 200 fF each
  +--+--+--+--> [gm   x-y] -----> [squarer 2] --{                  ^      ^
                                               dn2 -> outn        |      |
 iref 20 uA -> [bias] -> vbn (gm tails), vbsq (squarer tails), vbnc   trim5..0 -> [trimdac]
 \_______________ drawn core ______________/
```

## Key parameters

Limits are the specification's. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C), ss_hot
(ss, 1.62 V, 100 C), ff_hot (ff, 1.98 V, 100 C), sf_cold (sf, 1.62 V, -20 C), each with a 500 Ohm
source on every input pin and 200 fF on each output. Trimmed figures are trimmed at 27 C and 1.8 V
on each corner's process and each of 30 fixed mismatch seeds.

The "extracted core" column is the sign-off run of both configurations at commit 9676c22 (`make
signoff-runs`; core at 55d5645, the same circuit), where the core is its extracted layout and the
other blocks, the comparator too, are schematics. It gave SIGNOFF OPEN for diasquare (the
comparator's offset at ss_cold, listed in signoff/pending) and SIGNOFF PASS for core, with the same
figures as CI on a clean clone at f9ab576. The "schematic" column is `make schematic-run` at 55d5645
(`signoff sim signoff/diasquare.toml dc ac noise power headroom startup stability trim
--schematic`), every block a schematic. Its mismatch rows differ from the extracted ones: the
schematic core's devices carry 2 to 12 fingers in one instance each, while the extraction gives
each of the core's 152 transistors its own instance and so its own mismatch draw. The "model"
column is the model bench at tt (`make model` at 55d5645), whose parameters come from block runs on
the extracted core. It has a figure only where the model computes the row's quantity, and it has
no mismatch. The margin is the extracted figure's distance from its limit.

| figure (specification row) | limit | model | schematic | extracted core | margin | where | met |
|---|---|---|---|---|---|---|---|
| offset after trim (offset_trimmed) | ≤ 0.75 % FS | no figure | 0.44 | 0.43 | 0.32 | worst at tt, 5 corners × 30 seeds | yes |
| offset, code held over 1.62/1.98 V × −20/100 C (offset_held) | ≤ 2 % FS | no figure | 0.82 | 0.69 | 1.31 | 5 corners × 30 seeds | yes |
| largest trim step (trim_step) | ≤ 0.5 % FS | no figure | 0.468 | 0.468 | 0.032 | worst on ss | yes |
| smallest trim step (trim_monotonic) | ≥ 0 | no figure | 0.373 | 0.396 | 0.396 | worst at sf_cold | yes |
| untrimmed offset over trim range (trim_range) | ≤ 1 | no figure | 0.73 | 0.67 | 0.33 | worst on ss | yes |
| feedthrough after trim, mean + 3σ (feedthrough) | ≤ 4 % FS | 0.00 at tt, no mismatch | 3.27 | 3.14 | 0.86 | tt, 30 seeds | yes |
| nonlinearity, 9 × 9 grid (nonlinearity) | ≤ 3 % FS | 1.75 at tt | 1.26 to 2.21 | 1.25 to 2.19 | 0.81 | worst at ff_hot | yes |
| product bandwidth (bandwidth) | ≥ 100 MHz | 120.0 at tt, x driven | 125.3 to 143.7 | 116.0 to 132.2 | 16.0 | least at ss_hot | yes |
| power (power) | ≤ 1.6 mW | no figure | 1.530 | 1.533 | 0.067 | tt | yes |
| model against transistors (model_error) | ≤ 1 % FS | 0.28 | not run | 0.28 (model against the extracted core) | 0.72 | tt | yes |
| input-referred noise at 10 MHz (noise, stretch) | ≤ 40 nV/√Hz | 89.7 at tt | 65.7 to 128.3 | 64.1 to 125.8 | −85.8 | worst at ss_hot | no |
| untrimmed offset σ (untrimmed_sigma, stretch) | ≤ 2 % FS | no figure | 3.38 to 4.12 | 2.82 to 3.43 | −1.43 | worst on ss | no |

The project's own rows hold in the same sign-off run. With the comparator's input (at most 9.9 fF a
side, row cmp_input_cap) and 30 fF of wire on each output the bandwidth is 116.0 MHz at ss_hot
against the 110 MHz of bandwidth_margin. The trim range covers
4.31 untrimmed σ at tt, 4.76 at ff_hot and 4.10 at sf_cold (trim_coverage: σ of the signed offset
over the range 0.235, 0.213 and 0.248 against 0.25). On ss it covers 3.92 σ (0.258), which
trim_coverage_ss prints and signoff/pending lists: four σ there needs a mean step of 0.443 % FS,
and the largest step already sits at 1.08 times the mean.

The trim logic's rows are met in the same sign-off run:

| figure (specification row) | limit | result |
|---|---|---|
| failed checks of the self-checking bench (logic_bench) | 0 | 0 |
| cases compared with the production trim search (logic_cases) | ≥ 500 | 600 |
| unknown outputs in the reset test (logic_reset) | 0 | 0 |
| cycles the reset test sampled (logic_reset_cycles) | ≥ 50 | 3 641 736 |
| routing DRC, antenna and unrouted nets (flow_violations) | 0 | 0 |
| worst setup slack, slow and fast corners (flow_setup_slack) | ≥ 0 ns | 1.333 ns |
| worst hold slack (flow_hold_slack) | ≥ 0 ns | 0.153 ns |
| clock period (flow_clock) | ≤ 8 ns | 8 ns |
| derate at both corners (flow_derate) | ≥ 5 % | 5 % |

The flow placed 299 cells in 2944 µm² of sky130hd. Every planted bug is caught in that run: the
circuit's `load_r2_narrow` moves the model's offset c to 22.4 mV (row model_offset), the logic's
`trim_ctrl_wait_short` gives 557 failures (row logic_bench) and the comparator's
`cmp_reset_wrong_phase` leaves 120 µV to 19.3 mV on the decision in progress (row cmp_progress).

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its model, schematic and
extracted figures, margin, worst corner and run, with the main curves, the bandwidth against the
output load and the source resistance, and the correlator bias (`make datasheet`).

The rows that show the whole circuit working are met in the sign-off run: the grid error at tt
(typical_multiplies) is 1.70 % FS, the macro reaches its operating point from a supply ramp at
every corner (startup, within 1.1e-5 mV), the trim DAC's bandgap loop has 56.5 to 63.9 degrees of
phase margin (vref_loop_stable) and the bias block's vbsq loop 91.1 to 94.7 degrees
(vbsq_loop_stable). The project's own rows hold too: the least Vds − Vdsat of the devices held in
saturation is 47.9 mV (sf_cold, a replica pair of the DAC, headroom), and the diode loads are
steered at most 72.7 % at the grid's corners (load_swing).

Other figures of the sign-off run, extracted core:

| figure | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| full scale FS (mV) | 34.3 | 47.8 | 25.9 | 22.2 | 46.7 |
| k (1/V) | 1.55 | 2.16 | 1.17 | 1.01 | 2.11 |
| a/b pole (MHz) | 137 | 146 | 130 | 126 | 151 |
| input capacitance per pin (fF) | 983 | 1000 | 966 | 964 | 1002 |
| response step above the tap's pole (dB) | 1.6 | 2.7 | 1.7 | 0.8 | 2.5 |
| mean trim step at the trim point (% FS) | 0.434 | 0.435 | 0.435 | 0.433 | 0.429 |
| trim range over untrimmed σ | 4.31 | 3.92 | 3.92 | 4.76 | 4.10 |

The step is the common-mode tap's high-pass term, which leaves the correlator's mean alone; the
bandwidth is taken 3 dB below its plateau. With the tap's 1.07 pF the step meets the pull of M3's
gate capacitance near the a/b pole, so the response stays nearly flat to it. Supply current at tt
is 851.6 uA: bias with the reference 52.7 uA, each transconductor 280.1 uA, each squarer 95.3 uA,
the trim DAC 48.1 uA.

The trim step is now the same fraction of FS at every corner (0.429 to 0.435 % FS on average,
0.396 to 0.468 over every step of every seed), because the DAC's unit is a fixed fraction of a
replica transconductor and squarer driven from a bandgap ([doc/blocks/trimdac.md](doc/blocks/trimdac.md)).
The range reaches four untrimmed σ everywhere but on ss. Per corner coverage comes from
`python3 benches/trim_coverage.py RUN/spec/trim`. The feedthrough population was read once on 100
seeds at tt outside CI (`signoff sim signoff/diasquare.toml trim --corner tt --samples 100` at
8c9e90a, extracted core): mean + 3σ 3.67 % FS, over the 3.5 % FS that the margin work aims at and
under the specification's 4, with an untrimmed σ of 3.23 % FS covered 4.16 times by the range. At the six crossings of supply,
temperature and passives outside the locked corners every row holds ([doc/crossings.md](doc/crossings.md),
`make crossings` at 87ec070), with the least headroom 6.2 mV at ss, 1.62 V, 100 C and low passives. Open
items, each with its reason, are in [signoff/pending](signoff/pending), which CI prints.

## Self-calibration

The macro's second mode is a start-up self-calibration: trim_ctrl runs the production search on
chip against the macro's own comparator, `cmp` ([doc/blocks/cmp.md](doc/blocks/cmp.md)). cal_en
powers the comparator, cmp_az and cmp_strobe drive it and cmp returns its decision; in operation
all three inputs are low, the comparator draws a few nA and loads each output with about 1 fF. Every
locked row is judged in that state. The comparator auto-zeroes and then integrates Vout for
5.12 µs before each of the six decisions, because the macro's own output noise at rest is larger
than a trim step, so a calibration takes 4593 cycles of the 125 MHz clock (36.7 µs). Its decision
noise is an estimate from .noise (`make decision-noise`): 0.083 to 0.116 of a trim step at tt and
the cold corners, 0.181 and 0.200 at ss_hot and ff_hot, against an aim of 0.1
([doc/logic.md](doc/logic.md), Decision noise). The closed loop runs in ngspice with trim_ctrl in
Icarus (bench `selfcal`, `make selfcal`).

The comparator's rows and the closed loop in the sign-off run at 9676c22, the same as in CI at
2e57751 and f9ab576 (schematic comparator, extracted core; the closed loop on the nominal circuit
with an offset of about one untrimmed σ forced at the outputs and the decision noise injected):

| figure (row) | limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | met |
|---|---|---|---|---|---|---|---|
| residual input offset, mean + 3σ of 30 seeds (cmp_offset) | ≤ 29 µV | 7.6 | 39.0 | 14.8 | 16.5 | 9.1 | no at ss_cold (signoff/pending) |
| wrong decisions on ±22 µV (cmp_decides) | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| dec valid after the strobe (cmp_speed) | ≤ 4 ns | 0.96 | 1.89 | 1.56 | 0.72 | 1.71 | yes |
| decision in progress (cmp_progress) | ≤ 29 µV | 6.1 | 8.1 | 9.5 | 9.3 | 7.0 | yes |
| supply current off (cmp_idle) | ≤ 100 nA | 0.18 | 0.14 | 0.76 | 3.86 | 0.14 | yes |
| input capacitance a side (cmp_input_cap) | ≤ 10 fF | 9.60 | 9.66 | 9.88 | 9.57 | 9.74 | yes |
| residual Vout after self-calibration (selfcal_offset) | ≤ 0.75 % FS | 0.019 | 0.333 | not run | 0.070 | not run | yes |
| code against the production search's (selfcal_code) | ≤ 1 | 0 | 0 | not run | 0 | not run | yes |

Each closed-loop run is 36.9 µs of transient, about 700 CPU seconds. Over 30 mismatch seeds at tt
and at ff_hot (`make selfcal` at 9676c22, extracted core), mean / σ / worst of the residual Vout in
% FS, against the production search's on the same samples in the same bench:

| corner | after self-calibration | after the production search | code equal / one apart |
|---|---|---|---|
| tt | 0.179 / 0.134 / 0.466 | 0.172 / 0.129 / 0.430 | 26 / 4 |
| ff_hot | 0.215 / 0.160 / 0.503 | 0.132 / 0.111 / 0.381 | 23 / 7 |

Every calibration took 36.76 µs and ended within one code of the search and under the 0.75 % FS of
selfcal_offset. At ff_hot, where the decision noise is 0.200 of a step, one seed in four ends a
code away and the mean residual is 0.08 % FS above the search's. The datasheet gives the
comparator's rows at each corner and this table ([doc/datasheet.md](doc/datasheet.md),
Self-calibration).

## Signal interface

| signal | direction | supply domain | description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| xp, xn | input | VDD | x = xp − xn, ±150 mV about 0.9 V (data); about 1 pF a pin |
| yp, yn | input | VDD | y = yp − yn, ±150 mV about 0.9 V (error); about 1 pF a pin |
| outp, outn | output | VDD | Vout = outp − outn = k·x·y; each drives the next stage's 200 fF integrator input; about VDD − 0.19 V at rest (tt) |
| iref | input | VDD | 20 µA reference current, sourced into the pin (the macro sinks it) |
| trim5 | input | VDD, digital | sign of the trim code (1: negative) |
| trim4..trim0 | input | VDD, digital | magnitude of the trim code; code −31..+31, a positive code raises Vout |
| cal_en | input | VDD, digital | powers the self-calibration comparator (trim_ctrl's cal_busy); low in operation |
| cmp_az | input | VDD, digital | the comparator's auto-zero (trim_ctrl's cmp_az); low in operation |
| cmp_strobe | input | VDD, digital | the comparator decides on its rising edge (trim_ctrl's cmp_strobe); low in operation |
| cmp | output | VDD, digital | the comparator's decision, 1 when outp > outn, held until the next strobe; 0 while cal_en is low |

## Quick start

Needs, on the machine: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130A kit under `$PDK_ROOT`, Python 3 and the sign-off command **`signoff`**, the project's sign-off. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

```
python3 -m venv .venv && .venv/bin/pip install pytest numpy matplotlib && make typ   # set up, run at typical
make test                                                      # the tests: pytest, then the sign-off
```

`.ci/run` (the set-up, then `make test`) took 1969 s on 8 cores on a clean clone at 675d9ba, over the
30 minutes aimed at (signoff/pending, ci_time). `make typ` netlists the schematics, draws the core, runs the 9 × 9 DC grid and the idle power at tt,
prints the grid, FS, k, the nonlinearity and the power, and writes
[doc/plots/typ_vout_vs_x.png](doc/plots/typ_vout_vs_x.png) (generated by `benches/typ_report.py`).

| make target | what it does |
|---|---|
| `venv` | the virtual environment `.venv` with pytest, numpy and matplotlib, which every target puts first on PATH |
| `typ` | the whole multiplier at tt, both inputs swept over ±150 mV (grid, FS, k, nonlinearity, power, plot) |
| `corners` | the dc, ac, noise and headroom benches at the five corners |
| `mc` | the trim bench at the five corners, 30 fixed mismatch seeds each |
| `trim` | the production trim at tt on two mismatch seeds: sign at code 0, then the five magnitude bits from the top; prints the code and the offsets before and after (`trim_result.json` in each run folder) |
| `layout` | draws the core with Magic (`layout/core.tcl`) into build/layout/core.gds |
| `pex` | extracts the core (signoff's extraction, capacitance only) and reruns its ac bench and the macro's corner benches on it |
| `crossings` | the short benches at six crossings outside the locked corners; rewrites doc/crossings.md (not in CI) |
| `test` | pytest on the product code, then `signoff run` on every configuration in signoff/, then the open items |
| `model` | the model bench at tt (figures, [doc/plots/model_vs_transistors.png](doc/plots/model_vs_transistors.png)) and the correlator bias over 2^16 MLT-3 symbols for each sample of a trim run: `make model TRIM=build/signoff/diasquare/spec/trim` |
| `logic` | the trim logic's self-checking Icarus bench and its reset test |
| `decision-noise` | the macro's output noise at rest and the comparator's own noise at the five corners, then the self-calibration's decision noise against a tenth of a step (`benches/decision_noise.py`) |
| `flow` | the stock OpenROAD flow on trim_ctrl (sky130hd, slow and fast corners, 8 ns clock, 5 % derate) |
| `signoff-runs` | `signoff run` on both configurations, each run's commit written beside it (tens of minutes on 3 cores) |
| `schematic-run` | the benches with rows, every block schematic, into build/signoff/diasquare.schematic (tens of minutes on 3 cores) |
| `datasheet` | the curve benches and the bandwidth sweep at ss_hot, the plots in doc/plots/, then doc/datasheet.md from the sign-off, schematic and model runs; stops on a missing or partial run folder |

## Files

- `xschem/` the leaf cells as xschem schematics: `bias`, `gm`, `squarer`, `load`, `trimdac`, `cmp`
  (`trimdac.sch` and `cmp.sch` are generated by `xschem/trimdac_sch.py` and `xschem/cmp_sch.py`, which
  share `xschem/schematic.py`). Sizes and their reasons are beside the devices.
- `spice/core.spice` (both transconductors and both squarers, the drawn core) and
  `spice/diasquare.spice` (the macro).
- `layout/core.tcl` draws the core; `layout/plot_core.py` makes [doc/plots/core_layout.png](doc/plots/core_layout.png).
- `rtl/trim_ctrl.sv` the trim logic; `flow/` its OpenROAD flow (script, config, SDC and the
  flow bench).
- `benches/` one ngspice deck per measured figure group (`dc`, `ac`, `power`, `noise`, `headroom`,
  `startup`, `stability`), the trim command bench `trim_bench.py`, the model bench
  `model_bench.py` with its block decks (`benches/model/`), the logic bench (`benches/logic/`), the
  common fixture `force.spice`, the crossings run, block benches (`benches/blocks/`, the
  comparator's among them), the decision-noise estimate (`decision_noise.py`), the closed-loop
  self-calibration (`selfcal.py`, `benches/selfcal/`) and the datasheet's curve decks
  (`benches/datasheet/`).
- `datasheet/` the datasheet generator and its plot scripts (`make datasheet`).
- `diasquare/` the product code: the model (`model.py`), the grid fit (`fit.py`), the production trim search (`trim.py`), the decision-noise kernels (`decision.py`),
  the ngspice runner and log reader (`ngspice.py`), the device map that the benches' post scripts use
  on schematic and extracted netlists alike (`devices.py`) and the trim coverage (`coverage.py`);
  tests in `tests/`, inputs in `tests/cases/`, planted bugs in `tests/faults/`.
- `signoff/` the two sign-off configurations (`diasquare.toml`, kind models, and `core.toml`, kind
  analog), their locked limits and the pending list.
- `doc/` the datasheet (`datasheet.md`, generated), the model (`model.md`), the trim logic
  (`logic.md`), block notes (`doc/blocks/`), the drawn core (`layout.md`), the crossings (`crossings.md`),
  the design-review table (`design_review.rst`), design failures (`failures.md`) and plots.
