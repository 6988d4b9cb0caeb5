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

## 9. Bandwidth short with the 500 Ohm sources (transconductor and load sizing)

- Seen: 91.7 MHz at ss_hot and 102.2 MHz at tt against the 100 MHz row
  (`signoff sim signoff/diasquare.toml ac --corner ss_hot`, first-cut sizes).
- Cause: each input pin carries two pairs of W 47 / L 3. The ac bench reads 1.54 to 1.60 pF a pin
  over the corners (the estimate had been 2 pF), a pole near 200 MHz with the source, on top of the
  a/b and output poles.
- Fix: pairs W 36 / L 2.35 (0.93 to 0.97 pF a pin) and RL 2.79 to 2.03 kOhm (failures 10 and 12).
  The bandwidth is 106.5 MHz at ss_hot (`signoff sim signoff/diasquare.toml ac`).

## 10. Halving the pairs alone left the bandwidth at 99 MHz (transconductor and load sizing)

- Seen: W 33 / L 2.1 pairs with the first-cut load gave 99.2 MHz at ss_hot. Even with the pin
  capacitance gone the first cut reached only about 107 MHz (ac bench at ss_hot, rsrc set to
  1 Ohm in a scratch copy of the deck).
- Cause: the a/b pole (about 140 MHz at ss_hot through the source) and the output pole (about
  160 MHz) set the bandwidth. The a/b pole is the loads' own gm over their gate capacitance, which
  at a fixed Vsg - Vt goes as 1/L^2 whatever W, so it can only be raised by cutting load area,
  which the feedthrough budget does not allow. Current cannot buy it within the power row.
- Fix: RL lowered, which costs FS (46 to 34 mV at tt). The offset, trim step and trim range in
  % FS do not depend on RL.

## 11. The same W/L at a shorter L raised the gain and the grid error (transconductor and load sizing)

- Seen: pairs W 33 / L 2.1 (W/L 15.7, as the first cut) gave a dc grid error of 1.99 % FS at tt
  and 2.24 % FS at ff_hot, against 1.83 and 2.08 with W 47 / L 3
  (`signoff sim signoff/diasquare.toml dc`).
- Cause: at L = 2.1 the same W/L gives about 1.5 % more gm, so G and the swing at a/b rise, and the
  grid's error grows with the swing.
- Fix: W/L trimmed to hold the first cut's G (15.2 at L = 2.1, 15.3 at L = 2.35).

## 12. Pairs cut by half put the feedthrough population near 3.7 % FS (transconductor and load sizing)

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

## 13. The vref loop had too little phase margin (trim DAC vref loop)

- Seen: 43.0 degrees at tt, 38.9 at ff_hot, 44.2 at ss_hot (48.1 ss_cold, 49.3 sf_cold), unity gain
  at 3.6 to 5.1 MHz, against the 45 degrees of the row vref_loop_stable
  (`signoff sim signoff/diasquare.toml stability -j 2`, commit 6dbfb6e with the stability bench added).
  A 2 mV step on vt overshot by 20.6 to 27.8 % (`signoff sim signoff/diasquare.toml vref_step -j 2`).
- Cause: the OTA's own poles sit near 10 MHz (the load mirror and the tail node, at 2.3 uA a side in
  L 8 devices), which is only twice the loop's unity gain. CC (10 x 10 um, 0.2 pF) was sized by
  estimate and is only about a third of the capacitance on og, because MF's gate loads og as well.
- Fix: CC to 20 x 20 um (0.8 pF). With MF resized (failure 14) the margin is 59.4 (ff_hot) to
  64.5 degrees (sf_cold) at 1.5 to 2.1 MHz, and 60.0 to 62.0 at the six crossings. The OTA's
  devices were left alone, because their area sets vref's offset and so the LSB's sigma.

## 14. The OTA's input pair lost its saturation at ff, 1.62 V, 100 C (trim DAC vref loop)

- Seen: MIA with 31.7 mV of Vds - Vdsat at ff, 1.62 V, 100 C, the least of any device held to
  saturation there; every other one keeps 100 mV (headroom bench, `make crossings` configuration,
  `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_low`). The loop gain fell to
  21 dB there (36 dB at tt).
- Cause: MIA's drain is og = g + Vgs(MF) and its source ot = g + Vsg(MIA), so its margin is
  Vsg(MIA) - Vgs(MF) - Vdsat(MIA). At low supply the pair's body effect is smallest, and fast and hot
  lowers the lvt PMOS threshold more than it lowers MF's Vgs.
- Fix: MF from W 80 / L 1 to W 320 / L 0.5 (8 fingers, the same order of gate area). MF runs in weak
  inversion, so eight times the W/L lowers its Vgs by n Ut ln 8, about 70 mV at 100 C, without
  changing its gm or the loop's gain. MIA keeps 104 mV at that crossing and 158 mV or more at the
  locked corners; og stays 0.45 V or more above MLA's Vdsat.

## 15. Voltage injection alone read the margin 25 degrees high (trim DAC vref loop)

- Seen: while writing the stability bench, the series voltage injection at MF's gate alone gave
  68.5 degrees at tt where the double injection gave 43.4 (first cut).
- Cause: voltage injection is only right where the load's impedance is far above the source's.
  MF is a source follower with about 1 pF on its source, so its gate is a capacitive load with a
  negative real part at a few MHz, comparable with og's own impedance.
- Fix: the bench takes both injections and combines them (Middlebrook), which holds for any
  impedance ratio. Opening the loop at MIA's gate instead gives the same figure within 0.3 degrees.

## 16. The squarers compressed at ss, 1.62 V, -20 C with low passives (bias block)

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

## 17. The first ratio left Vov0 low everywhere (bias block)

- Seen: with RB/RX = 80/240, Vov0 was 115 to 130 mV and nonlinearity 2.50 % at tt and 3.54 % at
  ff_cold_high (`signoff sim build/crossings/crossings.toml dc -j 2`, a working netlist).
- Cause: the ratio was taken from the first cut's vbsq/w at tt (1.345) and rounded down to 1/3.
  MW then ran at 8 uA instead of 10, because the string takes 2 uA, which lowered its Vgs as well.
- Fix: RB/RX from the nonlinearity of the whole multiplier at ff_cold_high, the corner that needs
  the most Vov0 (about 131 mV for 2.7 %): 93/240 gives 135 mV there and 138 mV at tt.

## 18. The vbsq loop had 53 degrees with C1 to VSS (bias block)

- Seen: the loop that MW closes through the divider had 53.0 (ff_cold_high) to 62.3 degrees with
  C1 from vbsq to VSS, and 46.6 to 57.6 without C1, by double injection at MW's gate in the whole
  macro (a working copy of the stability bench with MW's gate on its own net, nine corners).
- Cause: MW's gate capacitance (about 1 pF) behind RB || RX (68 kOhm) makes a pole at w near
  2 MHz, close to the loop's unity gain of 2.2 to 2.7 MHz.
- Fix: C1 moved across RB. RB * C1 is close to RX * Cgs(MW), so the divider is flat in frequency
  and the loop has one pole: 89.2 to 90.0 degrees at the eleven corners, unity gain 3.2 to 4.9 MHz.
  A 0.2 uA step into vbsq overshoots by 1.2 % at most (bias_probe, every corner).

## 19. Load fingers 27 µm wide instead of 27.5 µm (drawn core)

- Seen: the script stopped with "cell ... is 2.34 x 27.81, expected 2.34 x 27.665" (`make layout`).
- Cause: Tcl's `expr` divided the integers W = 110 and nf = 4 to 27. The size check in `place`
  caught it, and it also showed that the pfet cell carries its n-well, 0.31 µm below and 0.5 µm
  above the diffusion.
- Fix: finger width as `double(W) / nf`, and each kind's cell margins written down beside its
  generator.

## 20. Tap resistors 176 µm long instead of 178 µm (drawn core)

- Seen: LVS "xs1/XRA is res_high_po W=2.85 L=178 in the schematic and W=2.85 L=176 in the layout"
  (`signoff extract`).
- Cause: the same integer division, 178 / 4 = 44 µm per segment.
- Fix: `double(L) / segments`, rounded to the 5 nm grid.

## 21. One MIM top plate of each squarer left floating (drawn core)

- Seen: LVS "cap_mim_m3_1: 4 in the layout, 2 in the schematic", with two unmatched top-plate nets.
- Cause: a cell placed with Magic's `getcell ... h` (mirrored) lands offset by its own origin, here
  1.46 µm, so the m4 joint between the two top plates missed one of them and the bottom-plate
  contact faced the wrong way.
- Fix: `place` reads the bounding box it got and moves the cell back onto the intended corner.

## 22. Metal4 notches at the MIM joint (drawn core)

- Seen: DRC met4.2, met4.5b (Magic) and m4.5ab (KLayout) at the lower edge of the MIM caps.
- Cause: the m4 joint and the cm strap were narrower than the gap between the top plates and
  ended 5 nm short of them, because the MIM centre was off the grid.
- Fix: the joint fills the gap over the top plates' full height, the strap is as wide as the
  joint, and the MIM centre is on a 10 nm grid.

## 23. Latch-up distance in the 39 µm rows (drawn core)

- Seen: DRC LU.2 and LU.2.1 (Magic), "N-diff distance to P-tap must be < 15.0um", in the pair rows
  and the pockets.
- Cause: taps only at the row ends left the middle fingers about 20 µm from a tap.
- Fix: a body tap at the centre of the pair and pocket rows, which keeps both rows symmetric.

## 24. The core's bandwidth row was missed on the extracted core (drawn core)

- Seen: core_bandwidth 87.2 MHz at ss_hot and 94.0 to 98.3 MHz at the other corners, against 100
  (`signoff run signoff/core.toml -j 2`, extracted). The schematic gives 92.6 MHz at ss_hot and
  103.2 MHz at tt with the same bench.
- Cause: the row was already missed on the schematic at ss_hot, because of the input pins'
  capacitance through rsrc (second review, R12). The first draw added about 72 fF to each a/b
  net: 12 fF of a-to-b coupling from adjacent tracks and trunks, and 14 fF from the MIM's bottom
  plate, which lay over the gm rows.
- Fix so far: the a and b tracks are 1 µm apart with a quiet track between them, the trunks are
  interleaved, and the MIM sits below the pocket, over the squarer tail and tap resistors. That
  took the a/b nets to about 57 fF and the ss_hot figure from 85.9 to 87.2 MHz. With the smaller
  input pairs and the lower RL (failures 9 and 10) the core was drawn again (21 276 um2) and the
  row holds: 101.5 MHz at ss_hot, 110.3 to 115.3 MHz elsewhere (CI run at commit 22c59fc, extracted).

## 25. The headroom, power and noise benches could not read the extracted core

- Seen: with the core's layout key in the sign-off, headroom stopped on `v(xdut.xcore.xs1.s)`, the
  power split found no `@m.xdut.xcore.xgp.xmtx...` vectors and the noise parts added to a third of the
  total (`signoff sim signoff/diasquare.toml headroom power noise --corner tt`). Once devices were
  found, the extracted core read -1195 mV of headroom.
- Cause: the extraction is flat and renumbers its devices (x0, x1, ...), so names chosen in the
  schematic no longer exist; ngspice's `show` cuts device names to 21 characters; and Magic names a
  device's drain and source either way round, so an nfet can report a negative Vds.
- Fix: the posts map every device to its nets from the netlist that the run simulated
  (diasquare/devices.py) and classify it by nets, which read the same in the hierarchy and in the
  extraction; the margin is |Vds| - |Vdsat|. Both netlists now give the same figures within 0.2 mV
  and 0.2 % (headroom and power at tt, schematic against extracted).

## 26. The load's noise read zero and the model's density came out 9.5 % low (model bench)

- Seen: model.in_nv 54.2 nV/rtHz against 59.9 from the macro's .noise at tt, extracted core. The
  load's own run gave an output density of exactly 0.
- Cause: the load's noise run asked for v(op, on), the node names of the core's and the DAC's
  runs, while the load deck names its outputs outp and outn. ngspice reports zero noise for a node
  that is not in the deck, with no error.
- Fix: each block's noise run names its own outputs, and the bench refuses a density that is not
  above zero. The model now reads 59.0 against 59.9 (−1.5 %).

## 27. One output driven read the drains' capacitance 14 fF low (model bench)

- Seen: the model's output pole at 229.7 MHz and h_err_db 0.32 at 100 MHz (tt, extracted core).
- Cause: the core's and the DAC's output capacitance was read with outn driven and outp held at
  AC ground, which counts the capacitance between the two outputs once. In the differential mode
  each output sees it twice.
- Fix: the capacitance runs drive the outputs in antiphase. The drains read 73.6 fF in place of
  59.6, the pole moved to 220.7 MHz and h_err_db fell to 0.26 dB.

## 28. Differences taken across two operating points were refused by ngspice (model bench)

- Seen: the DAC's block run stopped with `RHS "i(vop) - i(von) - dac0" invalid`.
- Cause: each op starts a new plot, and vectors made with let in the old plot are not seen from
  the new one. Also, echo prints six significant digits.
- Fix: each op prints its own currents with `set numdgt=12`, and the bench takes the differences.
  Swept curves are differenced inside one plot before they are echoed.

## 29. The datasheet could not tell the extracted core from the schematic in the macro's runs

- Seen: spec/values.csv of the macro's sign-off run (`signoff run signoff/diasquare.toml` at
  c1047da) marks every value "schematic", exactly as the `--schematic` run does.
- Cause: in a configuration of kind models a value is marked schematic as soon as any block of its
  bench is, and the bias block, the load and the DAC are schematics in every bench.
- Fix: the datasheet generator reads how each run simulated the core from that run's own
  cells.spice (the line "core, extracted by Magic"), and stops when a column's runs used the other
  netlist.

## 30. No run folder records the commit it ran at

- Seen: report.json of the sign-off run holds the verdict, the figures and a hash of each input, but
  no commit, and `signoff sim` writes no report.json at all.
- Fix: `make signoff-runs`, `make schematic-run` and `make datasheet` take the commit before each
  run (marked "with local changes" when tracked files differ from it) and write it to commit.txt in
  the run folder, which signoff empties at its next run. The generator stops on a folder without one.

## 31. The datasheet missed figures that a post script prints

- Seen: the generator stopped on "no line 'fs_mv = number'" in spec/dc/tt/run.log.
- Cause: the output of a deck's post script goes to post.log beside run.log.
- Fix: the generator reads run.log, post.log and command.log of a run, in that order, and names all
  of them when a figure is in none.

## 32. The datasheet asked for the feedthrough row at every corner

- Seen: the generator stopped on "row feedthrough has no value at ss_cold, 3sigma of 30 samples".
- Cause: a row with samples and no corners of its own runs at the typical corner alone, and the
  generator gave it the five corners of its limits file.
- Fix: such a row is expected at tt only.

## 33. The trim logic's wait was first sized at ss_cold, which is not the slowest corner

- Seen: dac_settle at ss_cold gave 19.6 ns for the 31 to 0 step (500 ns a step), and NS was set to
  11 cycles from it. The same bench at every corner then gave 33.2 ns at ss_hot and 29.4 ns at
  ff_hot (`signoff sim signoff/diasquare.toml dac_settle -j 2`, extracted core).
- Cause: the hot corners have the smaller LSB in volts (111 and 76 µV against 183 µV at ss_cold),
  so the quarter-LSB band falls into the slow tail of the step. With 11 cycles the strobe would come
  at 2.6 times the ss_hot settling, not 4.
- Fix: NS is sized on ss_hot, 19 cycles (152 ns against 4 × 34.1 ns plus 8 ns), and the logic
  bench's comparator waits 34.1 ns after every code step (doc/logic.md).

## 34. The settling figures moved with the length of each step in the bench

- Seen: for the 31 to 0 step at ss_cold the first decks gave 13.9 ns with 100 ns a step and 17.5 ns
  with 200 ns, then 19.6 ns with 500 ns and 19.9 ns with 1 µs. At ss_hot 1 µs gives 34.1 ns and a
  2 µs run of that step alone 34.5 ns.
- Cause: the step keeps a slow tail of a few tenths of an LSB for about 100 ns, so a final level
  read early sits off the true one and the band is crossed too soon.
- Fix: dac_settle holds every step for 1 µs, and NS is chosen so that it also covers the 2 µs
  figure.

## 35. trim_ctrl did not compile for a one-cycle wait

- Seen: with NS = 1 (a trial of short waits against the logic bench) Icarus stopped on a
  zero-width counter.
- Cause: the counter width was $clog2 of the longest wait, which is 0 for a wait of one cycle.
- Fix: the width is $clog2 of the longest wait plus one.

## 36. Bandwidth had no room for the comparator and the top level's wiring (40 fF a side)

- Seen: with the output wire load raised from 25 to 40 fF a side, before any size changed, the
  ac bench gave 100.2 MHz at ss_hot, 108.8 at ss_cold, 110.1 at ff_hot, 111.4 at tt and 113.7 at
  sf_cold (`signoff sim signoff/diasquare.toml ac`, extracted core at 94717a6 with the new wire
  load). The project's row bandwidth_margin asks for 110 MHz at every corner.
- Attempt 1, RL 10 % lower at the same area (W 10.01 / L 55.0 um): 103.2 MHz at ss_hot, 112.2 to
  117.4 elsewhere. Attempt 2, RL 15 % lower (W 10.3 / L 53.5 um): 104.7 MHz at ss_hot. Neither
  was kept.
- Cause: RL only sets the output pole (about 210 MHz at ss_hot), which costs about 0.9 dB at
  100 MHz. The rest is the a/b path (2.1 dB at 100 MHz) and the tap's shelf. With 4.2 pF on cm
  the shelf was complete by 14 MHz, so the response peaked there and had already fallen 0.7 dB by
  50 MHz, and the -3 dB point was taken from that early peak.
- Attempt 3, kept: the tap capacitor from 4.2 to 1.07 pF (2 x 16 x 16 um in place of 2 x 32 x
  32 um, schematic and core layout). The tap's pole moves to about 10 MHz, where the loads'
  common-mode step and M3's gate capacitance toward s nearly cancel, so the step falls to 0.8 to
  2.7 dB and the response stays flat to the a/b pole. Bandwidth 115.0 MHz at ss_hot, 118.7 at
  ss_cold, 125.4 at sf_cold, 128.4 at tt and 131.4 at ff_hot (same bench, core redrawn; core
  signoff PASS, DRC 0, LVS match). A sweep of the plate on the extracted core gave 120.1 MHz at
  ss_hot for 14 um, 111.3 for 18 um and 108.5 for 20 um. 16 um keeps 4.6 % over the row.
- Cost: the tap's noise is filtered above about 10 MHz in place of 4 MHz, so the input-referred
  density at 10 MHz (stretch row noise, already unmet) rises from 59 to 90 nV/rtHz at tt and from
  91 to 126 at ss_hot (noise bench, same run). Below 4 MHz, where the correlator integrates,
  nothing changes.

## 37. The model's response row came within 0.03 dB of its limit after the tap change

- Seen: model_response 0.470 dB at tt (limit 0.5) with the 1.07 pF tap, against 0.29 before
  (`signoff sim signoff/diasquare.toml model --corner tt`).
- Cause: the model took the tap's step from the highest point of the squarer's rise within three
  a/b poles. With the smaller capacitor the rise reaches 1.9 dB by 30 MHz and then climbs slowly to
  2.5 dB near the a/b pole, because M3's gate capacitance pulls cm toward s. The shelf that reaches
  2.5 dB overstates the product by about 0.3 dB from 20 to 50 MHz.
- Fix: the shelf is fitted to the rise from 10 kHz to the a/b pole for the least worst-case error
  in dB (`model.fit_shelf`, tested on known shelves). model_response is 0.34 dB at tt. A
  least-squares fit over the same band gave 0.42 dB, because the flat decades below the corner
  outweigh the band where the error sits.

## 38. A replica transconductor behind the old vref left the step with Vz's spread

- Seen: with the replica transconductor driven by the old vref (a zero-tempco lvt Vgs times a
  resistor ratio, 170 mV at tt), the step was 0.574 % FS at tt, 0.601 on ss, 0.545 at ff_hot and
  0.534 at sf_cold (operating points of the macro at 27 C, 1.8 V on each corner's process, scratch
  deck, extracted core).
- Cause: the replica takes G out of the ratio, so what is left is (V0/vfs)^2, and V0 carried the
  lvt Vgs's process spread (165 to 175 mV). The residual after V0 was within 1 %.
- Fix: V0 comes from a current-mode bandgap whose branch current runs down the replica's input
  string, so V0 is a ratio of like segments times VBE and VT*ln 24 (doc/blocks/trimdac.md).

## 39. The bandgap settled in a low state with both PNPs nearly off

- Seen: the first bandgap, with a start-up that let go once a copy of the branch current exceeded
  a 0.17 uA sink, came up at tt with 0.97 uA a branch, na at 0.47 V and V0 at 59 mV, and at ff_hot
  with V0 at 34 mV (same scratch deck).
- Cause: below about 0.6 V the PNPs carry nA, R2A and R2B carry equal currents, and na = nb holds
  at any current. The loop has no gain there, and a few hundred uV of the OTA's own offset keep it.
- Fix: the start-up compares a copy of half the branch current, turned into a voltage by RK,
  with an nfet_01v8's threshold, so it lets go only near 2 uA a branch, above the low state's
  reach. MSTU, which pulls pg, is a regular-Vt device so that its leakage at 100 C is pA.

## 40. A pfet_01v8 of W 0.42 / L 20 stopped ngspice on the ss corner

- Seen: the start-up's first weak pull-up (pfet_01v8 W 0.42 / L 20, gate on VSS) ended every run
  on ss with "Fatal: Pclm = -0.00102272 is not positive" in BSIM4 parameter checking.
- Cause: the kit's bin for that size gives a negative Pclm at the ss corner.
- Fix: the pull-up is now MSTP, a pfet_01v8_lvt W 1 / L 4 mirror of a 0.17 uA copy of vbn.

## 41. The replica squarer near M2's cut-off spread the step over the corners

- Seen: with V0 at 172 mV the replica squarer saw v = 111 mV against the squarer's 94 mV at full
  scale, and the step spread from 0.444 (ff_hot) to 0.456 % FS (ss), where the transconductor
  replica alone tracked within 0.3 % (scratch deck). At V0 = 129 mV tt, ss and ff_hot agreed within
  0.2 %.
- Cause: at v/Vov0 near 0.75 M2 of the replica is almost off and its output falls below K*v^2 by
  7 %, by an amount that follows Vov0 and so the corner.
- Fix: V0 = 147 mV, so the replica squares the same v as the squarer at full scale (96 against
  94 mV) and both sit equally close to cut-off. The step is set by the replica squarer's W/L.

## 42. A cascode shared by a bit put 6 % into the 15 to 16 carry

- Seen: with longer unit stacks (sigma(I) 0.3 %) the carry step still had a sigma of 2.7 % of a
  step and one seed 6.2 % (scratch mismatch run at tt, 12 seeds); the bits' weights were off by up
  to 0.46 %, far above 0.3 %/sqrt(16) for bit 4.
- Cause: each bit's cascode was m copies of W 0.42 / L 1, which share one mismatch draw (8.5 mV),
  and the stack's output conductance carries that into the whole bit.
- Fix: one cascode device a bit at the bit's full width (W 2 / L 0.5 a unit), which averages it:
  carry sigma 1.5 to 1.9 % with six-device stacks and 2.6 to 2.8 % with the four-device stacks
  that were kept (30 seeds each).

## 43. The bandgap loop's first compensation gave 37 degrees

- Seen: `signoff sim signoff/diasquare.toml stability -j 4` first stopped on "T at 1 kHz is 42.29 dB
  at -18.4 deg: not a negative loop with gain", then, read from 1 Hz, gave 36.8 (sf_cold) to 50.1
  degrees with CC 10 x 10 um and the OTA pair at W 40 / L 10.
- Cause: the gates of four large PMOS on pg put the dominant pole below 1 kHz, and the OTA's
  mirror and its input gates at nb (about 90 kOhm) put the next poles near 1 MHz, only twice the
  unity gain.
- Fix: the bench sweeps from 1 Hz and reads its low-frequency figures there; CC is 60 x 60 um and
  the pair W 80 / L 5 (the same area, a lower Vgs that also keeps MTO saturated at 100 C):
  56.5 to 63.9 degrees.

## 44. The power and headroom posts could not name the DAC's longer devices

- Seen: both posts stopped on "m.xdut.xdac.xmub4_15_ names 5 devices of the netlist".
- Cause: ngspice's show cuts a device's name after 21 characters, so MUB4_15_0 to MUB4_15_4 read
  alike.
- Fix: the stacks' lower devices are named MUB4150 and MURB270, unique within the cut.

## 45. The start-up let go inside the low state at 1.62 V, -20 C on two seeds

- Seen: the trim bench on 30 seeds (`signoff sim signoff/diasquare.toml trim -j 4`) gave an
  offset held of 2.94 % FS on sf_cold sample 13 at 1.62 V, -20 C, where every other held figure was
  at most 0.69. Its bandgap sat at na = 0.53 V with st at 0.50 V: the start-up half on. A rerun of
  every held deck of the 150 samples flagged sample 29 of sf_cold too (st at 0.09 V).
- Cause: at -20 C the PNPs need a higher VBE, so the low state reaches about 1.3 uA a branch, and
  with RK at 1 MOhm the start-up let go at about that current on the slow nfet's threshold.
- Fix: RK 0.75 MOhm (two W 0.35 / L 360), so the start-up holds on to about 1.7 uA a branch and
  sk still sits 0.15 V above the threshold when the bandgap runs. All 750 held and code-0 decks of
  that run then came up with st under 4 mV, and with -4 to +6 mV of offset forced on the OTA at
  every corner and at -20, 27 and 100 C the bandgap still came up (scratch decks).

## 46. The integration's 10-bit count took trim_ctrl's setup slack from 2.458 to 0.446 ns

- Seen: with NI = 640 the counter grew from 5 to 10 bits, and `signoff sim
  signoff/diasquare.toml flow` at 0f105cf gave 0.446 ns of setup slack at the slow corner
  (0.066 ns at global routing), on count_q[0] to code[5].
- Cause: synthesis took the count's zero test from the borrow out of its decrement, a ripple of
  nine half adders (4.0 ns), and that test then steered the state and code logic in the same cycle.
  One more count bit would have cost about another 0.44 ns.
- Fix: the end of a count is a flop of its own (expired_q, set from count_d == 0), so the ripple ends
  in one flop and the code logic starts from a register: 0.828 ns at 65e6b3d.

## 47. Hold slack after routing stayed under the flow's own hold margin

- Seen: with HOLD_SLACK_MARGIN = 0.1 the flow's last repair (global routing) reported no hold
  violation, 0.112 ns worst, but after detailed routing the reset's removal check on pin_meta_q gave
  0.092 ns (`signoff sim signoff/diasquare.toml flow` at 0f105cf; 0.086 ns in the CI run at 8c9e90a).
- Cause: hold is last repaired on global routing's estimated parasitics, and the routed parasitics
  took about 20 ps off the worst hold path.
- Fix: HOLD_SLACK_MARGIN = 0.15 in flow/config.mk, so repair aims above 0.1 ns: 0.149 ns after
  routing at 65e6b3d (start_sync_q to start_last_q, fast corner).

## 48. The integrator's stage collapsed at the slow corners with pfet switches on its nodes

- Seen: the comparator's first cut decided correctly at tt but its integrator outputs sat at 0.02 V
  at ss_cold and sf_cold, with the pair's tail in triode (scratch bench of the acquisition and three
  decisions).
- Cause: the current copiers' gate switches were pfet_01v8 alone, and the nodes they pass sit near
  0.5 V at 1.62 V, where a pfet with its gate at 0 V is off. The storage's reset switches were nfet
  alone on the same ground: they could not pass the 1.05 V reference.
- Fix: transmission gates on the copiers and the integrator's reset, pfet switches on the storage.

## 49. The integrator's stored current drifted from decision to decision and diverged

- Seen: six decisions at 0 V in a row gave +0.2, -4.4, +11.7, -44.6, +152 and -511 mV at the
  integrator at ss_hot: an alternating growth of about 3.5 a decision.
- Cause: the copiers re-took their currents in every 152 ns auto-zero window, so their gates shared
  charge with integrator nodes that still held the last decision's swing, and the copier could not
  settle back (250 ns) before the window closed. Each decision's result became the next one's
  offset with a negative gain.
- Fix: the copiers take the integrator's offset current once, in the first auto-zero after en (a
  small latch marks it), and hold it for the whole calibration; every later window resets the
  integrator's difference instead. Leakage on their 1 pF gates over a calibration is a few uV, and
  enters the input divided by the copiers' gm over the pair's and by the first stages' gain.

## 50. The latch decided against 4 mV at ff_hot

- Seen: with 3.9 mV across the integrator at the strobe, dec came out 0 at ff_hot and tt; it came
  right at 16 mV.
- Cause: the StrongARM's outputs drove the NAND set-reset's gates directly, so the set-reset's last
  state pulled one output harder than the other while they regenerated.
- Fix: an inverter on each StrongARM output into a NOR set-reset, so both see the same load whatever
  the last decision was.

## 51. The first decision carried the copiers' mismatch as an offset

- Seen: offset of 15.5 uV on one seed at ff_hot (cmp_offset, 30 seeds, sigma 7.5 uV); the
  integrator's difference was 13.4 mV when the first integration began.
- Cause: in the first auto-zero the copiers hold each node at its own diode voltage, and the reset
  that levels the nodes ran only in later windows.
- Fix: the reset also runs in the 15 ns between the copiers letting go and the inputs returning. The
  offset's sigma fell to 6.9 uV; the rest was the next entry.

## 52. The copiers' output resistance turned their mismatch into offset

- Seen: after entry 51 the integrator still ramped at a constant 2.4 mV/us with 0 V in, 12 uV of
  offset on that seed.
- Cause: the reset levels the two nodes, which sat 13 mV apart while the copiers took their
  currents, so each copier and pair device then runs at a Vds 6.7 mV away from the one it was
  copied at. With 25 and 8 MOhm that is about 1 nA of difference.
- Fix: copiers W 2 / L 8 and pair W 4 / L 8: half the mismatch and twice the output resistance. The
  integrator's offset sigma fell to 3.4 uV at ff_hot.

## 53. The comparator drew 15 uA when off

- Seen: cmp_idle read 14.6 uA at tt and 73 uA at ff_hot.
- Cause: the set-reset latch started metastable (no strobe while off) and drew crowbar current; the
  common-mode amplifier's tail gate floated down when its bias diode had no current; and at ff_hot,
  100 C the regular pfet W 2 / L 0.15 enable switches leaked 0.6 uA each.
- Fix: the set-reset is cleared while en is low, MBQ holds the tail's gate at VDD, and the enable
  switches are pfet_01v8_hvt W 4 / L 0.5: 3.7 nA at ff_hot.

## 54. The input switches set the comparator's noise

- Seen: 18.5 nV/rtHz at the input at 1 MHz (cmp_noise at tt), three quarters of it from the
  pfet input switches (W 0.84) in series with the gates.
- Cause: a W 0.84 / L 0.15 pfet at 1.6 V of Vsg is about 4 kOhm, 8 nV/rtHz a side.
- Fix: MSP and MSN W 1.5, MSA (only on in az, where its noise is stored and averaged) W 0.42, and the
  first pair W 3.6 to keep the inputs under 10 fF: 14.9 nV/rtHz.

## 55. The storage's reset could not pass its reference at 1.62 V, -20 C

- Seen: cmp_offset on 30 seeds gave up to 3 mV on a third of the seeds at ss_cold, ss_hot and
  sf_cold, with negative gains, while tt and ff_hot were under 8 uV. The storage's difference at
  q was still 47 mV half a microsecond after the direct reset.
- Cause: vref was 0.65 VDD (1.05 V at 1.62 V), and the pfet reset switches have about 1 V of
  threshold at ss, -20 C: the direct reset never closed and the slow one was ten times slower.
- Fix: vref 0.75 VDD, and the integrator's output common mode from a copier's twin (MCR at 2 uA) in
  place of 0.40 VDD, so that the pair under it keeps 0.2 V over Vdsat at ss_cold.

## 56. Decision noise, first attempt: 0.120 to 0.229 of a step

- Seen: `benches/decision_noise.py` on the rest_noise and cmp_noise runs of the comparator's second
  cut (storage reset through 158 kOhm, 0.41 us; NAZ = 384) gave 0.120 of a step at tt, 0.085 at the
  cold corners, 0.197 at ss_hot and 0.229 at ff_hot, against the aim of 0.1.
- Cause: the stored correction averaged the first stage's noise (15 to 20 nV/rtHz) over only
  0.41 us, 12 to 15 uV on its own, more than the macro's noise averaged over the 5.12 us window
  (6 to 9 uV).
- Fix tried: the next entry.

## 57. Decision noise, second attempt: a slower storage

- Seen: with the storage reset through 474 kOhm (1.2 us) and NAZ = 640 so that the first az still
  converges, 0.097 at tt, 0.070 at the cold corners, 0.155 at ss_hot and 0.176 at ff_hot (M3, M4 at
  W 16 / L 1, after the second stage's headroom at ff_hot was mended).
- Cause: the stored correction's share fell to 10 to 15 uV; at the hot corners the first stage is
  noisier (20 nV/rtHz) and its gain to the storage lower (10 against 14), so the storage's kT/C
  (6 uV) and the correction still lead.
- Fix tried: the next entry.

## 58. Decision noise, third attempt: a longer window

- Seen: the same estimate with NI = 960 and 1280 (7.7 and 10.2 us) gave 0.140 and 0.132 at ss_hot,
  0.176 and 0.168 at ff_hot, on the first attempt's storage.
- Cause: the window averages only the macro's part and the comparator's own noise inside it; the
  stored correction and its kT/C do not fall with the window.
- Outcome: NI stays 640, and the aim of a tenth of a step stays open at ss_hot and ff_hot
  (signoff/pending, decision_noise). What would close it: a first stage with less noise than 10 fF
  of input capacitance allows with these devices, more gain ahead of the storage, or a larger
  storage capacitor with a slower reset and a longer first az.

## 59. The input pair's offset drove the second stage out of its range on a sixth of the seeds

- Seen: cmp_offset on 30 seeds a corner, after entry 55: met at tt, ss_hot and sf_cold, but 5 seeds
  at ss_cold and 4 at ff_hot gave 40 uV to 3 mV, some with a negative gain. On ff_hot sample 4 b1's
  difference was 114 mV with one side of the second pair carrying the whole tail.
- Cause: the lvt input pair (W 3.6 / L 0.15, held there by the 10 fF input capacitance) has 7.5 mV
  of sigma a device, and the 10 to 15 of gain to b1 turns a 3-sigma pair into 0.3 to 0.45 V. The
  storage takes any difference, but the second stage has to stay linear under it.
- Fix: a coarse offset loop, an aux pair on a1 whose gates follow b1 while the storage is reset
  directly and are then held for the calibration. Its first cut held the gates behind an lvt switch
  that also toggled in every auto-zero, on 0.5 pF: 44 uV of difference in a window at ff_hot and a
  kick at every release, which spoiled 8 seeds at ss_hot and ff_hot. Behind an hvt W 0.42 / L 0.5
  switch that only opens once, on 2 pF, the row holds at four corners (7.7 to 16.5 uV mean + 3
  sigma). The aux pair's noise costs about 13 % on the comparator's density (16.8 against
  14.9 nV/rtHz at tt), which moves the decision noise to 0.116, 0.085, 0.181, 0.200 and 0.083 of a
  step.

## 60. Two seeds at ss_cold still miss cmp_offset

- Seen: ss_cold samples 21 and 26 at 39 and 43 uV (mean + 3 sigma 39.0 against 29; the other 28 seeds
  at most 16 uV). Sample 26's integrator gain is 407 where its corner's others are 1500 to 2700, and
  sample 21's second decision moves against its input.
- Cause: not found in this step. At ss_cold the storage's slow reset is at its slowest (about
  1.8 us with the high-corner resistor), and b1's difference still moves by 0.4 mV over a microsecond
  after each release; smaller storage switches (W 0.42) did not change either seed.
- Outcome: the third attempt after entries 55 and 59; cmp_offset stays in signoff/pending at
  ss_cold with its best figure.
- Later look (benches/blocks/cmp_offset.sp at ss_cold with seeds 1, 21 and 26 run alone, the
  comparator's inner nodes saved; no change made): at the end of the first integration op - on is
  -2.1 mV on seed 1, -18.4 mV on seed 26 and +42.7 mV on seed 21. Seed 26 ramps through the window
  (-10.1 mV 2.6 us before its end) on a storage difference qp - qn of +29 uV, against -7 uV on seed
  1. Seed 21 does not ramp: on sits 43 mV under op from the start of the window, with both copier
  gates (gcn, gcp) at 0.82 V against 0.78 V on seed 1 and the integrator's tail gate cb at 0.687 V
  against 0.716 V. Through seed 21's acquisition b1 keeps 44 mV after the coarse offset loop has
  driven gap - gan to -41 mV (3.1 and -3.6 mV on seed 1), and the copier gates are still settling
  at its end (gcn falls 10 mV/us at 4 us; seed 1's are flat from 2 us). So the two misses differ:
  the storage's residual on one; on the other the coarse loop's reach at ss_cold and the copiers'
  settling within the 640-cycle acquisition. Neither is fixed yet. With the coarse loop's gain near
  5 (xschem/cmp_sch.py), seed 21's 44 mV is the rest of about 0.26 V at b1 (an estimate, not run);
  a loop gain several times higher, or the copiers' settling checked at the end of the acquisition,
  is the next thing to try.

## 61. The core's bandwidth bench lost its comparator

- Seen: CI at 2e57751: signoff/core.toml's core_bandwidth gave no value at any corner, ngspice
  stopping on "unknown subckt: xdut.xcmp".
- Cause: the macro deck now instantiates cmp, and core's sign-off configuration includes the
  schematic netlists of the blocks it keeps schematic one by one; cmp was missing from that list.
  The block and macro benches include through diasquare.toml's library, so they ran.
- Fix: build/netlist/cmp.spice added to core's include list (fa4846e).

## 62. CI over 30 minutes

- Seen: `.ci/run` took 3192 s at 2e57751 and 2721 s at f9ab576, against the 30 minutes that the
  self-calibration's issue sets. signoff submits a spec check's runs to one pool in the order of the
  rows, so the trim bench's 150 sample runs go first (24 minutes alone), and the three closed-loop
  runs of about 12 minutes each start only after them.
- Cause: the trim bench's cost a sample, 67 and 97 s on two tt seeds: eleven ngspice runs, each
  loading the models, and about 90 operating points, each from scratch through gmin stepping (and
  source stepping on seeds where gmin stepping fails).
- Attempts: (1) the self-calibration's bench and rows listed first (f9ab576): its runs then
  overlapped the comparator's, not the trim's; 3192 to 2721 s. (2) The production search reads its
  measurements from a table of the 63 codes made in one run, and the runs at the trim point start
  from a nodeset that a run from scratch writes (wrnodev), each checked against it within 2 uV
  (9676c22): 45 and 44 s on the same seeds, the rows' figures the same to the fourth digit. A dc
  sweep of the code through B-sources was tried and dropped: under the kit's HSPICE compatibility
  (ngbehavior=hsa) every point of a dc sweep is a full operating point, and its points fell back to
  source stepping. (3) The code held over supply and temperature in one run (option temp, alter)
  in place of four (46c6a4c), the same figures.
- Outcome: CI on a clean clone at 675d9ba took 1969 s (spec check 1654 s,
  faults 279 s), still over 30 minutes: the trim bench's runs take 15 minutes at 48 s a sample with
  eight runs at once, and the closed loop's 13 minutes follow them. ci_time stays in
  signoff/pending.
