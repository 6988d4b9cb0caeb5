# Model

`diasquare/model.py` is the macro written as the equations of its quarter-square form. Each block
has its own equation and its own parameters, and the parameters come from runs of that block at the
same corner on the same netlists as the sign-off (the core extracted). The macro's 9 x 9 grid is
only used to judge the model, never to fit it.

## Equations

Cell 1 of the core takes u = x + y and cell 2 takes u = x − y.

    a − b   = G·u + g3·u³ + o                  transconductor, each cell
    dp − dn = K·v² + K4·v⁴,   v = (a − b)/2      squarer, each cell
    Vout    = RL·[(dp1 − dn1) − (dp2 − dn2)]·H + c + D(code)

RL is the load resistor with the output conductance of the squarers and the DAC across it. c holds
what is left at rest: the squarers' rest imbalance, the DAC's output at code 0 and the load's
imbalance times its rest current. D(code) is `dac(code, weights)`, with the per-bit weights from
the DAC's run.

For small inputs the product expands to

    Vout = k·x·y + k3·x·y·(x² + y²) + fx·x + fy·y + c + ...
    k  = RL·K·G²
    k3 = RL·(4·K·G·g3 + K4·G⁴/2)
    fx = RL·K·G·(o1 − o2)/2,   fy = RL·K·G·(o1 + o2)/2

The figures k, k3, fx and fy are printed from these formulas with each cell's own G, g3, K and
K4, averaged over the two cells. The two halves of the core are drawn as mirror images, and their
extracted parameters agree to the last printed digit. The model itself evaluates the equations,
not the expansion.

The quartic term matters. At tt, K4·v⁴ is about −5 % of K·v² at v = 95 mV, the largest v on the
grid, where M2 keeps little overdrive. With K4 set to zero the same fit misses the tt grid by
4.58 % FS (the model bench's run below, recomputed without K4). We read g3 on the diagonals
because the two-pair error of a transconductor, −3(u + w)(u − w)²/32 in units of the pair
overdrive, is zero at x = y and x = −y. An x sweep with y = 0 puts that error into g3, although the
quarter-square difference cancels it.

H has four parts. Each input sees the input pole (rsrc on the pin) and the a/b pole before the
squarers. The product then sees the common-mode tap's shelf, (1 + step·s/ωt)/(1 + s/ωt), and the
output pole, RL on the output node's capacitance. Above the tap's corner M3's gate no longer
follows the common mode of a and b, so the product steps up. Because the shelf has unit gain at DC,
it leaves the correlator's mean alone. With the tap's 1.07 pF the squarer's rise is not quite one
shelf: M3's own gate capacitance pulls cm toward s above the corner, so the rise keeps climbing
slowly up to the a/b pole. The shelf is therefore fitted to the rise up to the a/b pole for the
least worst-case error in dB, not read from the rise's highest point.

The noise density is the sum, in power, of each block's output noise at 10 MHz divided by the
model's |Vout/x| at 10 MHz with y at +150 mV.

## Where each parameter comes from

The command bench `model` (`benches/model_bench.py`, decks in `benches/model/`) runs these blocks
through the sign-off's header and cells.

| Parameter | Run |
|---|---|
| G, g3, o of each cell | bias and core, squarer drains held at the output's rest level: a − b on the diagonal x = y (cell 1) and x = −y (cell 2), 31 points over ±150 mV |
| K, K4 of each squarer | the same sweeps: dp − dn from the drain ammeters against v = (a − b)/2 on the nets a1, b1, a2, b2 |
| RL | the load alone at the rest current, with the core's and the DAC's output conductance (their drains swung by ±5 mV) |
| c | the squarers' fitted rest value, the DAC's output at code 0, and the load's two resistors |
| D(code) weights | bias and DAC, outputs held: each magnitude bit alone |
| input and a/b poles | core ac, x driven through rsrc and y at +150 mV: −3 dB of (xp − xn)/x and of (a1 − b1)/(xp − xn) |
| tap step and corner | the same run: (dn − dp current)/(a1 − b1) from 10 kHz to the a/b pole, the first-order shelf with the least worst-case dB error (`model.fit_shelf`) |
| output pole | RL on the load's own capacitance with cload, the top level's wire load, and the drains' and DAC's capacitance driven differentially |
| noise | core with bias, load alone, and DAC with bias, each into noiseless copies of the load |

The output rest level that the drains are held at is found first: the core and DAC at rest give
the current, and the load gives the drop.

## Checks

The bench then runs the macro's own benches on the same cells: the 9 x 9 grid of `benches/dc.sp`
(FS and the fit as `diasquare/fit.py` defines them), an ac run of the x path as `benches/ac.sp`
drives it, and `benches/noise.sp`. Its rows are the locked model_error (err_pct) and three of the
project's own, all at tt.

| Row | Figure | Limit |
|---|---|---|
| model_error | err_pct, worst \|model − transistors\| on the grid | ≤ 1 % FS |
| model_offset | c_mv, the model's output at (0, 0) and code 0 | −1 to +1 mV |
| model_response | h_err_db, worst \|model − macro\| of \|Vout/x\| from 10 kHz to the macro's −3 dB bandwidth | ≤ 0.5 dB |
| model_noise | noise_err_pct, model density against the macro's .noise at 10 MHz | −5 to +5 % |

Without mismatch the macro is symmetric, so c should be close to zero. A slip in one block, such
as the narrowed load resistor of the planted fault `load_r2_narrow`, moves c by tens of mV. The
model follows such a slip, because it reads the same netlists, so model_error cannot catch it,
but model_offset can. The response row fails if the tap's step (2.4 dB) or the output pole is
left out, and the noise row fails if one block's noise is missed (the load alone is about 8 % of
the density).

## Figures at tt

Run `make model` (the model bench at every corner, these figures at tt) at commit ae4a317, core extracted,
bias, load and DAC schematic. Every figure below is the model's, except those marked extracted,
which come from the macro's transistors in the same run.

| Figure | Value | Source |
|---|---|---|
| err_pct | 0.275 % FS | model against extracted |
| fs_mv (grid_fs_mv) | 34.32 mV (34.27 mV) | model (extracted) |
| k | 1.629 /V | model |
| k3 | −2.379 /V³ | model |
| fx_pct, fy_pct | 0.000, 0.000 % FS | model |
| c_mv | 0.000 mV | model |
| nonlin_pct | 1.75 % FS | model |
| pole_in_mhz, pole_ab_mhz, pole_out_mhz | 325.4, 165.7, 210.6 MHz | model |
| step (dB), step_mhz | 2.39 dB above 13.4 MHz | model |
| bw_mhz (macro_bw_mhz) | 119.0 MHz (128.6 MHz) | model (extracted) |
| in_nv (macro_in_nv) | 89.7 nV/rtHz (89.7) | model (extracted) |
| h_err_db | 0.34 dB at 31.6 MHz | model against extracted |
| noise_err_pct | 0.0 % | model against extracted |

The grid error is largest at x = 150 mV, y = 75 mV and its mirror images. What the model leaves
out is a term of the form x·y·(x − y)²·(x + y)², which the transconductors' two-pair error leaves at second order. It is
zero on both diagonals, so the diagonal fits cannot see it. It also makes the model's slope
∂Vout/∂x at (0, +150 mV) about 1 % high, which is the 0.1 dB offset of h_err_db at low frequency.

## Held-out corners

The model's equations and the bench were settled at tt. The bench was then run once at each of the
other four corners, with nothing changed after it: `signoff sim signoff/diasquare.toml model
--corner NAME` at commit 50ebc9c, core extracted, and again after the tap capacitor and the DAC
changed (`make model` at ae4a317, the figures below). All four are held out. The project's rows are
judged at tt only, so these figures gate nothing.

| Corner | err_pct (% FS) | h_err_db (dB) | noise_err_pct (%) | bw_mhz, model (extracted) |
|---|---|---|---|---|
| ss_hot | 0.122 | 0.29 | 0.0 | 107.7 (115.3) |
| ff_hot | 0.103 | 0.24 | 1.3 | 125.3 (131.7) |
| ss_cold | 0.621 | 0.39 | −3.6 | 114.2 (118.7) |
| sf_cold | 0.616 | 0.36 | −3.4 | 118.3 (125.8) |

At the cold corners the grid error is about twice that of tt, and it is largest at the same
points, (150, 75) mV and its mirror images. It is the same term that the model leaves out.

## Correlator bias

`make model TRIM=<trim run folder>` runs the bench at every corner (its figures are printed at tt, and each sample of the trim run takes the model of its own corner), writes `doc/plots/model_vs_transistors.png`
and estimates, for every sample of the trim run, where the equalizer's LMS loop would settle. The
record is 2^16 symbols of MLT-3 data at 125 Mbaud and full scale as x (fixed seed 20, 16 samples a
symbol), and an error y = share·x + w, where w is an MLT-3 stream of its own at half full scale made
orthogonal to x. Each sample's model takes the trimmed offset and both transconductor offsets of
that trim run (so both feedthroughs) and passes x and y through the input and a/b poles. The loop
drives the share until the correlator reads zero. The runs at share 0 and at share 0.25 give the
correlator's slope, and the settled correlation k·E[x·y] where the line crosses zero is stated in
% FS of that sample. For an ideal multiplier with an offset c, the answer is exactly −c.

For the trim run `signoff sim signoff/diasquare.toml trim --corner tt --samples 3` (commit c1047da,
core extracted) it gives the figures below (model). The settled correlation is the trimmed offset
with its sign turned, scaled by the correlator's slope, plus what the feedthroughs add with the
record's small mean.

| Sample | Offset after trim, extracted (% FS) | Bias, model (% FS) |
|---|---|---|
| tt 1 | 0.119 | −0.128 |
| tt 2 | −0.340 | +0.389 |
| tt 3 | −0.202 | +0.239 |

![model against transistors](plots/model_vs_transistors.png)
