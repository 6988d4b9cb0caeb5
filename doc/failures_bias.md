# Bias: design failures

Failures met on the bias block's constant-overdrive line after the first cut, each with its cause,
its fix and the run that showed it. Figures are schematic, with the drawn core extracted.

## 1. The squarers compressed at ss, 1.62 V, -20 C with low passives

- Seen: nonlinearity 3.48 % FS against the specification's 3 % at the crossing ss_cold_rclow, and
  2.94 % at ff_cold_high (`signoff sim build/crossings/crossings.toml dc --corner ss_cold_rclow,ff_cold_high -j 2`,
  commit 45f4f4f). The probe gave Vov0 = 105 mV there, against 134 to 170 mV at the five corners
  (`signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow -j 1`).
- Cause: vbsq = Vgs(MW) + (Iref/2)*RB with a fixed external Iref, so most of Vov0 went as the
  res_high_po sheet resistance. The five corners pair ss and sf with high passives, which hid it.
  RB's temperature coefficient and MW's own overdrive also made Vov0 rise by 25 % from -20 to 100 C.
- Fix: MW became a Vgs multiplier. Its gate moved to the tap w of RB (W 0.35 / L 93) over a new RX
  (W 0.35 / L 240), its drain to vbsq, so vbsq = Vgs(MW) * (1 + RB/RX) and Vov0 is a ratio of like
  resistors times the tail's own Vgs. Vov0 is 134.0 to 148.2 mV at the eleven corners and moves by
  3 % or less over temperature. Nonlinearity is 1.23 to 2.49 % FS (1.83 at ss_cold_rclow, 2.49 at
  ff_cold_high). Power at tt rose by 10.8 uA (1.539 mW), because tt's Vov0 rose by 3 %.

## 2. The first ratio left Vov0 low everywhere

- Seen: with RB/RX = 80/240, Vov0 was 115 to 130 mV and nonlinearity 2.50 % at tt and 3.54 % at
  ff_cold_high (`signoff sim build/crossings/crossings.toml dc -j 2`, a working netlist).
- Cause: the ratio was taken from the first cut's vbsq/w at tt (1.345) and rounded down to 1/3.
  MW then ran at 8 uA instead of 10, because the string takes 2 uA, which lowered its Vgs as well.
- Fix: RB/RX from the nonlinearity of the whole multiplier at ff_cold_high, the corner that needs
  the most Vov0 (about 131 mV for 2.7 %): 93/240 gives 135 mV there and 138 mV at tt.

## 3. The vbsq loop had 53 degrees with C1 to VSS

- Seen: the loop that MW closes through the divider had 53.0 (ff_cold_high) to 62.3 degrees with
  C1 from vbsq to VSS, and 46.6 to 57.6 without C1, by double injection at MW's gate in the whole
  macro (a working copy of the stability bench with MW's gate on its own net, nine corners).
- Cause: MW's gate capacitance (about 1 pF) behind RB || RX (68 kOhm) makes a pole at w near
  2 MHz, close to the loop's unity gain of 2.2 to 2.7 MHz.
- Fix: C1 moved across RB. RB * C1 is close to RX * Cgs(MW), so the divider is flat in frequency
  and the loop has one pole: 89.2 to 90.0 degrees at the eleven corners, unity gain 3.2 to 4.9 MHz.
  A 0.2 uA step into vbsq overshoots by 1.2 % at most (bias_probe, every corner).
