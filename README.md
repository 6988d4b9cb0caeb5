# diasquare-correlator

A hard-macro four-quadrant analog multiplier on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 100 C):
the error-times-data correlator of the LMS equalizer loop in a 100BASE-TX PHY. It forms
Vout = k·x·y from two differential inputs of up to ±150 mV about 0.9 V, by the quarter-square
technique: two transconductors make G·(x + y) and G·(x − y), two saturation-MOS squarers square
them, and a resistive load subtracts the squares. Its main figure is the residual output offset
after production trim, so it ships with a 6-bit sign-magnitude current trim DAC, whose unit comes
from a replica squarer so that the trim tracks gain over temperature, and with the production
procedure that sets the code (`make trim`). This is the first cut: every block in transistors and
kit passives, simulated on the schematic; the matched core is not drawn yet.

```
 xp xn yp yn
  |  |  |  |       a1,b1                     dp1 -> outn        VDD    VDD
  +--+--+--+--> [gm   x+y] -----> [squarer 1] --{                  RL     RL      (load)
  |  |  |  |                                   dn1 -> outp        |      |
  |  |  |  |       a2,b2                     dp2 -> outp     outp ---- outn ---> 200 fF each
  +--+--+--+--> [gm   x-y] -----> [squarer 2] --{                  ^      ^
                                               dn2 -> outn        |      |
 iref 20 uA -> [bias] -> vbn (gm tails), vbsq (squarer tails), vbnc   trim5..0 -> [trimdac]
```

## Results (first cut)

Every figure below is **schematic** (no layout yet), from one run of `signoff run signoff/diasquare.toml`
on 2026-12-24 at commit fd410e8 (7.5 minutes on 8 cores; verdict: every binding row met on the schematic,
model_error not built; CI on a clean clone at commit 6e90e7c, whose circuit is the same, gave the same verdict, SIGNOFF OPEN, in 491 s). Limits are the specification's; "tt" is 1.8 V and 27 C,
the other corners are ss_cold (ss, 1.62 V, -20 C), ss_hot (ss, 1.62 V, 100 C), ff_hot (ff, 1.98 V,
100 C) and sf_cold (sf, 1.62 V, -20 C). Trimmed figures are trimmed at 27 C and 1.8 V on each
corner's process and each of 30 fixed mismatch seeds.

| figure (specification row) | limit | result, schematic | where | met |
|---|---|---|---|---|
| offset after trim (offset_trimmed) | ≤ 0.75 % FS | worst 0.42 % FS | ss (27 C, 1.8 V), 5 corners × 30 seeds | yes |
| offset with the code held over 1.62/1.98 V × −20/100 C (offset_held) | ≤ 2 % FS | worst 1.26 % FS | sf_cold seeds, 5 corners × 30 seeds | yes |
| largest trim step (trim_step) | ≤ 0.5 % FS | 0.32 to 0.45 % FS | worst on ss, 5 corners × 30 seeds | yes |
| smallest trim step, monotonic (trim_monotonic) | ≥ 0 | 0.28 % FS least | ff_hot, 5 corners × 30 seeds | yes |
| untrimmed offset / trim range (trim_range) | ≤ 1 | worst 0.74 | sf_cold, 5 corners × 30 seeds | yes |
| feedthrough after trim, mean + 3σ (feedthrough) | ≤ 4 % FS | 3.06 % FS | tt, 30 seeds | yes |
| nonlinearity, 9 × 9 grid (nonlinearity) | ≤ 3 % FS | 0.62 (ss_hot) to 2.08 (ff_hot) % FS; 1.82 at tt | 5 corners | yes |
| product bandwidth, −3 dB below the plateau (bandwidth) | ≥ 100 MHz | 107.5 (ss_hot) to 125.2 (tt) MHz | 5 corners | yes |
| power (power) | ≤ 1.6 mW | 1.52 mW | tt | yes |
| model against transistors (model_error) | ≤ 1 % FS | not built yet | tt | open |
| input-referred noise at 10 MHz (noise, stretch) | ≤ 40 nV/√Hz | 44.5 (ss_cold) to 91.7 (ss_hot); 59.7 at tt | 5 corners | no (stretch) |
| untrimmed offset σ (untrimmed_sigma, stretch) | ≤ 2 % FS | 2.52 (ff_hot) to 3.56 (sf_cold) % FS; 2.98 at tt | 5 corners × 30 seeds | no (stretch) |

Other figures of the same run: full scale 46.2 mV and k = 2.09 V⁻¹ at tt, 30.4 mV (ff_hot) to
64.6 mV (ss_cold) over the corners (dc bench); the product response steps up by 2.6 to 3.9 dB above
about 4 MHz (the common-mode tap's high-pass term, which does not bias the correlator's mean) and
is 175 to 210 MHz wide against its 10 kHz gain; the a/b pole is 176 MHz (ff_hot) to 233 MHz (sf_cold); the least Vds − Vdsat of the devices held to saturation is 57 mV
(sf_cold), while the squarer tails run in triode at the cold low-supply corners by design; the
diode loads are steered at most 72.5 % at the grid's corners (load_swing); the macro reaches its
operating point from power-up at every corner (startup). The project's own rows (typical_multiplies,
headroom, load_swing, startup) are met.

Open items, each with its reason, are in [signoff/pending](signoff/pending), which CI prints.

## Signal interface

| signal | direction | supply domain | description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| xp, xn | input | VDD | x = xp − xn, ±150 mV about 0.9 V (data) |
| yp, yn | input | VDD | y = yp − yn, ±150 mV about 0.9 V (error) |
| outp, outn | output | VDD | Vout = outp − outn = k·x·y; each drives the next stage's 200 fF integrator input; about VDD − 0.33 V at rest |
| iref | input | VDD | 20 µA reference current, sourced into the pin (the macro sinks it) |
| trim5 | input | VDD, digital | sign of the trim code (1: negative) |
| trim4..trim0 | input | VDD, digital | magnitude of the trim code; code −31..+31, a positive code raises Vout |

## Quick start

Needs, on the machine: ngspice, xschem, the SKY130A kit under `$PDK_ROOT`, Python 3 and the
sign-off command **`signoff`**, the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
python3 -m pip install pytest numpy matplotlib && make typ     # set up, run the multiplier at typical
make test                                                      # the tests: pytest, then the sign-off
```

`make typ` netlists the schematics, runs the 9 × 9 DC grid and the idle power at tt, prints the grid,
FS, k, the nonlinearity and the power, and writes [doc/plots/typ_vout_vs_x.png](docs/plots/typ_vout_vs_x.png)
(generated by `benches/typ_report.py`).

| make target | what it does |
|---|---|
| `typ` | the whole multiplier at tt, both inputs swept over ±150 mV (grid, FS, k, nonlinearity, power, plot) |
| `corners` | the dc, ac, noise and headroom benches at the five corners |
| `mc` | the trim bench at the five corners, 30 fixed mismatch seeds each |
| `trim` | the production trim at tt on two mismatch seeds: sign at code 0, then the five magnitude bits from the top; prints the code and the offsets before and after (`trim_result.json` in each run folder) |
| `test` | pytest on the product code, then `signoff run signoff/diasquare.toml`, then the open items |
| `layout`, `pex`, `model` | not built yet (listed in signoff/pending) |

## Files

- `xschem/` the leaf cells as xschem schematics: `bias`, `gm`, `squarer`, `load`, `trimdac`
  (`trimdac.sch` is generated by `xschem/trimdac_sch.py`). Sizes and their reasons are beside the devices.
- `spice/core.spice` (both transconductors and both squarers) and `spice/diasquare.spice` (the macro).
- `benches/` one ngspice deck per measured figure group (`dc`, `ac`, `power`, `noise`, `headroom`),
  the trim command bench `trim_bench.py`, and the common fixture `force.spice`; `benches/blocks/` block benches.
- `diasquare/` the product code: the grid fit (`fit.py`), the production trim search (`trim.py`) and
  the ngspice runner and log reader (`ngspice.py`); tests in `tests/`, inputs in `tests/cases/`,
  planted bugs in `tests/faults/`.
- `signoff/` the sign-off configuration, the locked limits and the pending list.
- `docs/` block notes (`docs/blocks/`), the design-review table (`docs/review.md`), design failures
  (`docs/failures.md`), plots; `doc/design_review.rst` the second review's cases.
