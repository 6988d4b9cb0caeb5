# Design review table

Each finding of the plan's design review (R1 to R11), and the second review's case 1, with the
test or run that covers it and its result now. Figures are schematic (no layout yet), from the run
named in the row; `full run` is `signoff run signoff/diasquare.toml` (2026-12-24, commit fd410e8).

| finding | covered by | result now |
|---|---|---|
| R1 squarer stack has no room at 1.62 V cold | headroom bench (rows headroom at tt, ss_cold, sf_cold; load_swing at all corners): least Vds − Vdsat over every device held to saturation, at rest and at the grid's corners; pfet_01v8_lvt loads, squarer bodies on their source | full run: least margin 110.6 mV (tt), 70.2 mV (ss_cold), 57.3 mV (sf_cold); the squarer tails leave saturation at the cold corners by design (common source 0.135 / 0.132 V): met |
| R2 the skew corner pointed the wrong way | the locked corner sf_cold (sf: fast N, slow P); headroom bench prints the loads' Vsg | full run: load Vsg 0.911 V at sf_cold against 0.861 V at ss_cold (0.723 V at tt): sf_cold is the tighter corner, as the finding says |
| R3 the a/b pole is near the output pole | bandwidth row at all corners (ac bench), which also prints the a/b pole | full run: bandwidth 107.5 MHz at ss_hot (least), a/b pole 186 MHz there; met after raising the transconductor current to 140 uA a tail and RL to 2.72 kOhm (docs/failures.md 6) |
| R4 the common-mode tap for M3 is heavy or slow | ac bench prints peak_db beside bw_mhz; tap 2 x 20 kOhm res_high_po | the tap alone gave a notch (M3's gate capacitance ties cm to s; docs/failures.md 1); with a 4.2 pF MIM on cm the response steps up 2.6 to 3.9 dB above about 4 MHz (full run), bandwidth taken below the plateau; the model's step is not built yet (pending: model) |
| R5 the untrimmed offset budget | rows trim_range and untrimmed_sigma, 5 corners x 30 seeds (trim bench) | full run: range use at most 0.74 (sf_cold), met; untrimmed sigma 2.52 to 3.56 % FS, under the plan's 3.3 % target except at ss (3.48) and sf_cold (3.56); the 2 % stretch row is not met, as the plan expected (pending) |
| R6 a gain-tracking trim drifts out of offset_held | row offset_held, 5 corners x 30 seeds: the code held at 1.62/1.98 V x -20/100 C | full run: worst 1.26 % FS (sf_cold process), 1.07 on ss, 0.86 on ff, against 2: met; constant-overdrive squarer tails (bias block: Vov0 134 mV at tt, 134 to 170 mV over the corners) and a DAC unit from a replica squarer |
| R7 feedthrough misses; the pairs compress | row feedthrough (tt, 30 seeds, mean + 3 sigma); the dc bench prints the off-diagonal residual | full run: feedthrough 3.06 % FS against 4, met; off-diagonal residual 0.93 % FS at tt (dc bench); pairs not degenerated: square-law pairs into square-law loads cancel in the quarter-square difference (doc/design_review.rst) |
| R8 nonlinearity grows at -20 C | row nonlinearity at ss_cold and sf_cold (and every corner) | full run: 1.64 % FS (ss_cold), 1.53 % FS (sf_cold); worst 2.08 % FS at ff_hot; met |
| R9 noise over its stretch bound | noise bench (.noise, Sparse solver checked in the log) prints the parts | full run: 44.5 to 91.7 nV/rtHz; squarers 71 to 74 % of the output noise power, transconductors 11 to 17 %, loads 9 to 17 %; stretch row not met, as expected (pending) |
| R10 the trim bench's cost | every bench and the trim search load the models through the header; CI prints the run's time | full run: 7.5 minutes on 8 cores for every row, 150 trim samples included (about 11 short ngspice runs a sample) |
| R11 vbnc had no taker | vbnc feeds only the trim DAC's cascodes (its vref sink cascode, the unit cascodes) | read from the netlists: vbnc reaches only trimdac; the DAC's step rows are met (full run) |
| Second review, case 1: the transconductors could not carry the swing | project row load_swing (headroom bench, every corner); dc grid | full run: loads steered at most 72.5 % (sf_cold) against the row's 80 %; nonlinearity met at every corner; doc/design_review.rst |

## The headroom bench at ss_cold and sf_cold, read

From the full run's headroom bench (`build/signoff/diasquare/spec/headroom/<corner>/`, schematic):

- ss_cold (ss, 1.62 V, -20 C): the loads' Vsg is 0.861 V, which puts the squarer gates' common mode
  at 0.76 V and the squarers' common source at 0.135 V. The squarer tails (Vdsat about 0.18 V) are in
  triode there, as designed: dp - dn = K*v^2 does not depend on IT, and the tail current falls by
  about a tenth. The least margin among the devices held to saturation is 70 mV, in the trim DAC's
  vref amplifier feed (MPT); the transconductor tails keep about 100 mV. The loads are steered at
  most 72 % at the grid's corners.
- sf_cold (sf, 1.62 V, -20 C): the loads' Vsg is 0.911 V, 50 mV above ss_cold (fast N, slow P: the
  loads are the slow devices), so the squarer gates sit at 0.71 V and the common source at 0.132 V;
  the least margin is 57 mV (MPT again). Nothing else is within 60 mV of leaving saturation.
- tt: least margin 111 mV (a transconductor tail at rest), common source 0.50 V, load Vsg 0.723 V.
