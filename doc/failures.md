# Design failures

Each failure met while designing, with its cause and its fix. Figures are schematic, from the run
named beside them.

## 1. The product response fell into a notch near 30 MHz (squarer common-mode tap)

- Seen: the core's first cut, a 20 kOhm tap a-cm-b and nothing else on cm, gave a product bandwidth
  of 28 MHz at tt, with the response 11 dB down at 100 MHz and rising again above (scratch
  prototype of the core, AC on x with y at +150 mV, ideal tails).
- Cause: M3's 0.7 pF of gate-source capacitance ties cm to the common source s above the tap's pole
  (1/(2*pi*10k*0.7p), about 23 MHz). s itself carries the signal (it moves with v^2 to keep IT),
  so above the pole M3's Vgs stops moving, its current freezes and, with an ideal tail,
  I(M1 + M2) = IT - I(M3) freezes too: the squarer's output vanishes. The plan's review (R4)
  expected cm to stand still above the pole and the response to step up; it missed the path
  through M3's own gate capacitance.
- Fix: a 4.2 pF cap_mim_m3_1 from cm to VSS in each squarer (it sits over the devices when
  drawn), so that cm stands still above 4 MHz. The response then steps up by about 3.5 dB as R4
  foresaw (the common-mode term of the diode loads, high-pass, no bias on the correlator's mean),
  and the -3 dB point (taken below the plateau) rose to 106 MHz at tt (ac bench, first cut with
  a stand-in bias). A smaller tap resistance would
  do the same only by loading the diode nodes: 2 kOhm cost 40 % of G.

## 2. The plan's load overdrive could not carry the signal (second review, case 1)

- Seen: with diode loads at Vov_p = 0.08 V, the x+y transconductor at x = y = 150 mV needs about
  324 uA of differential current against 200 uA of tails; square-law loads at 0.08 V are fully
  steered at 113 mV of a - b.
- Cause: the plan sized the loads for the a/b pole alone (gm_p 1.8 mS at 100 uA) and never bounded
  the swing a - b = G*(x + y) against the loads' own range.
- Fix: a load-swing rule, gm_p*G*0.3 V well below the tails' 2*I_t, met by square-law loads at
  Vov_p about 0.25 V (W 110 / L 1.4 at 140 uA), tails of 140 uA, G about 0.66 and Vov0 0.13 to
  0.17 V. The headroom this costs at 1.62 V is paid by the squarer tail, which may enter triode
  (dp - dn does not depend on IT). The dc grid at tt: 1.82 % FS (make typ).

## 3. A message on ngspice's stderr split a printed number (trim bench)

- Seen: every trim sample failed at tt with `vcode_m8 = '-0.0026Note:'`.
- Cause: ngspice's stdout, block-buffered into a file, and stderr interleave mid-line.
- Fix: the product's ngspice runner starts `stdbuf -oL ngspice -b`, so stdout is line-buffered.

## 4. alterparam re-evaluated the derived parameters only once (headroom bench)

- Seen: the headroom bench's four grid corners gave the same operating point.
- Cause: in ngspice 45, parameters derived from an altered one (xv from q) follow the first
  alterparam/reset only.
- Fix: the bench moves the input sources with alter, from a value read off a node, and each point
  was checked (the two squarer tails swap roles between x + y and x - y).

## 5. Bias block, three first tries (from the bias block's design, doc/blocks/bias.md)

- A regular pfet_01v8 mirror needed Vsg of 1.29 V at 10 uA, too much at 1.62 V: pfet_01v8_lvt at L = 4.
- A half-width NMOS copy gave 9.2 uA instead of 10 at ss_cold (-8 %): the same unit is copied at
  20 uA and the ratio is taken in PMOS units.
- The cascode's level-shift resistor at L = 37 held the reference unit's Vds at only 0.195 V, and
  the tails' channel-length error showed: lengthened to L = 49.

## 6. Bandwidth short at ss_hot (first cut)

- Seen: 94.6 MHz at ss_hot against the 100 MHz row (ac bench, `signoff sim ... ac --corner ss_hot`),
  with the a/b pole at 154 MHz and RL = 3.0 kOhm.
- Cause: two poles of similar size, the a/b nodes (gm_p about 0.9 mS on about 1.1 pF, mostly the
  loads' own gate area, held for matching) and the outputs (RL on about 275 fF), both slowed at
  ss_hot by lower mobility and high-corner resistors.
- Fix: RL to 2.72 kOhm (the offset and trim in % FS do not depend on it; FS falls to 46 mV), and the
  transconductor current from 120 to 140 uA a tail with the loads' and pairs' W/L raised with it,
  so the overdrives, G and the matching area stay as they were and gm_p rises with the current:
  a/b pole 186 MHz, bandwidth 107 MHz at ss_hot; power 1.48 mW at tt.

## 7. Trim DAC, first cut (from the trim DAC's design, doc/blocks/trimdac.md)

- pfet_01v8 replica loads: Vsg 1.3 V put the replica's drains at 0.5 V and the replica in triode:
  pfet_01v8_lvt loads.
- Minimum-length pfet_01v8 switches leaked 6.5 nA at ff_hot with Vsg = 0 (a step as low as 0.78 LSB);
  at L = 0.5 they turned off at sf_cold with the outputs at 1.0 V: nfet_01v8_lvt switches, gate to VDD.
- A single W 2 / L 1 copy of vbn moved 12 % over the corners with its Vds: four W 8 / L 1 copies in
  series under a cascode on vbnc.
- The first generated schematic put one device on another's pin: the generator now refuses two
  nets on one pin coordinate.

## 8. Trim step over 0.5 % FS (trim DAC, first cut)

- Seen: largest step 0.40 to 0.56 % FS at tt (3 of 30 seeds over) and 0.51 to 0.71 % FS on the ss
  process (all 30 over), trim bench (`signoff sim signoff/diasquare.toml trim --corner tt`, then
  `--corner ss_hot`), schematic.
- Cause: vref = Iref*R with a fixed Iref, so the LSB went as R^1.8 (res_high_po +/-14 % at its
  corners) while the full scale does not depend on R; and the LSB's own sigma was 8 to 10 % (vref's
  resistor and current copy, a small replica, a one-finger mirror output).
- Fix (second attempt): vref from a zero-tempco lvt diode voltage divided by like resistors and held
  by a small amplifier (R-independent), a replica of nine times the gate area, longer and larger
  subtraction mirrors: LSB sigma 3.3 %, largest step 0.446 % FS over 150 seeds. The DAC draws
  54 uA at tt (was 34).
- On the way: the amplifier's input pair sat in triode (R1's top 11 mV off at tt, 68 mV at ff_hot)
  because the lvt PMOS Vsg was below MF's Vgs plus the pair's Vdsat: a wider MF, lvt loads and the
  pair's bodies on VDD. Two other vref topologies were rejected on paper for headroom at 1.62 V cold.
