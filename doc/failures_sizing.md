# Design failures: transconductor and load sizing

Failures met while resizing the transconductors' input pairs and the output load for the 500 Ohm
source on every input pin. Figures are schematic.

## 1. Bandwidth short with the 500 Ohm sources

- Seen: 91.7 MHz at ss_hot and 102.2 MHz at tt against the 100 MHz row
  (`signoff sim signoff/diasquare.toml ac --corner ss_hot`, first-cut sizes).
- Cause: each input pin carries two pairs of W 47 / L 3. The ac bench reads 1.54 to 1.60 pF a pin
  over the corners (the estimate had been 2 pF), a pole near 200 MHz with the source, on top of the
  a/b and output poles.
- Fix: pairs W 32 / L 2.1 (half the gate area, 0.74 to 0.77 pF a pin) and RL 2.79 to 2.14 kOhm
  (failure 2). The bandwidth is 106.8 MHz at ss_hot (`signoff sim signoff/diasquare.toml ac`).

## 2. Halving the pairs alone left the bandwidth at 99 MHz

- Seen: W 33 / L 2.1 pairs with the first-cut load gave 99.2 MHz at ss_hot. Even with the pin
  capacitance gone the first cut reached only about 107 MHz (ac bench at ss_hot, rsrc set to
  1 Ohm in a scratch copy of the deck).
- Cause: the a/b pole (about 140 MHz at ss_hot through the source) and the output pole (about
  160 MHz) set the bandwidth. The a/b pole is the loads' own gm over their gate capacitance, which
  at a fixed Vsg - Vt goes as 1/L^2 whatever W, so it can only be raised by cutting load area,
  which the feedthrough budget does not allow. Current cannot buy it within the power row.
- Fix: RL lowered to 2.14 kOhm, which costs about a quarter of FS (46 to 36 mV at tt). The offset,
  trim step and trim range in % FS do not depend on RL.

## 3. The same W/L at a shorter L raised the gain and the grid error

- Seen: pairs W 33 / L 2.1 (W/L 15.7, as the first cut) gave a dc grid error of 1.99 % FS at tt
  and 2.24 % FS at ff_hot, against 1.83 and 2.08 with W 47 / L 3
  (`signoff sim signoff/diasquare.toml dc`).
- Cause: at L = 2.1 the same W/L gives about 1.5 % more gm, so G and the swing at a/b rise, and the
  grid's error grows with the swing. A larger G would also lower every trim step in % FS.
- Fix: W/L 15.2 (W 32 / L 2.1), which holds the first cut's G: 1.87 % FS at tt, 2.12 % FS at
  ff_hot.
