# Design failures: transconductor and load sizing

Failures met while resizing the transconductors' input pairs and the output load for the 500 Ohm
source on every input pin. Figures are schematic.

## 1. Bandwidth short with the 500 Ohm sources

- Seen: 91.7 MHz at ss_hot and 102.2 MHz at tt against the 100 MHz row
  (`signoff sim signoff/diasquare.toml ac --corner ss_hot`, first-cut sizes).
- Cause: each input pin carries two pairs of W 47 / L 3. The ac bench reads 1.54 to 1.60 pF a pin
  over the corners (the estimate had been 2 pF), a pole near 200 MHz with the source, on top of the
  a/b and output poles.
- Fix: pairs W 36 / L 2.35 (0.93 to 0.97 pF a pin) and RL 2.79 to 2.03 kOhm (failures 2 and 4).
  The bandwidth is 106.5 MHz at ss_hot (`signoff sim signoff/diasquare.toml ac`).

## 2. Halving the pairs alone left the bandwidth at 99 MHz

- Seen: W 33 / L 2.1 pairs with the first-cut load gave 99.2 MHz at ss_hot. Even with the pin
  capacitance gone the first cut reached only about 107 MHz (ac bench at ss_hot, rsrc set to
  1 Ohm in a scratch copy of the deck).
- Cause: the a/b pole (about 140 MHz at ss_hot through the source) and the output pole (about
  160 MHz) set the bandwidth. The a/b pole is the loads' own gm over their gate capacitance, which
  at a fixed Vsg - Vt goes as 1/L^2 whatever W, so it can only be raised by cutting load area,
  which the feedthrough budget does not allow. Current cannot buy it within the power row.
- Fix: RL lowered, which costs FS (46 to 34 mV at tt). The offset, trim step and trim range in
  % FS do not depend on RL.

## 3. The same W/L at a shorter L raised the gain and the grid error

- Seen: pairs W 33 / L 2.1 (W/L 15.7, as the first cut) gave a dc grid error of 1.99 % FS at tt
  and 2.24 % FS at ff_hot, against 1.83 and 2.08 with W 47 / L 3
  (`signoff sim signoff/diasquare.toml dc`).
- Cause: at L = 2.1 the same W/L gives about 1.5 % more gm, so G and the swing at a/b rise, and the
  grid's error grows with the swing.
- Fix: W/L trimmed to hold the first cut's G (15.2 at L = 2.1, 15.3 at L = 2.35).

## 4. Pairs cut by half put the feedthrough population near 3.7 % FS

- Seen: with W 32 / L 2.1 pairs (0.74 to 0.77 pF a pin, RL 2.14 kOhm) every row was met, and the
  locked 30-seed feedthrough row read 3.20 % FS, but the 100-seed trim run at tt gave a mean + 3
  sigma of 3.70 % FS, and the 30-seed windows of those seeds ranged from 3.20 to 4.42 % FS
  (`signoff sim signoff/diasquare.toml trim --corner tt --samples 100`).
- Cause: the pairs' share of the a/b offset doubles with half the area, and the statistic is
  carried by its tail (seed 43: 5.8 mV at a/b, mostly the squarer pair, 4.99 % FS alone). A new
  draw, such as the extracted core's, would miss 4 % about one time in five.
- Fix: pairs cut only to the 1.0 pF pin rule (W 36 / L 2.35, 85 um2) and RL lowered from 2.14 to
  2.03 kOhm for the bandwidth, at 5 % of FS. The same 100 seeds then give 3.59 % FS. The tail
  stays: with seed 43 (4.87 % FS) the 30-seed windows still run from 3.13 to 4.28 % FS, and even
  the first cut's pairs leave that seed at 4.66 % FS (scratch copy of the trim bench's sweep).
