# Trim DAC: design failures

Failures met on the trim DAC's vref loop after the first cut, each with its cause, its fix and the run
that showed it. Figures are schematic.

## 1. The vref loop had too little phase margin

- Seen: 43.0 degrees at tt, 38.9 at ff_hot, 44.2 at ss_hot (48.1 ss_cold, 49.3 sf_cold), unity gain
  at 3.6 to 5.1 MHz, against the 45 degrees of the row vref_loop_stable
  (`signoff sim signoff/diasquare.toml stability -j 2`, commit 6dbfb6e with the stability bench added).
  A 2 mV step on vt overshot by 20.6 to 27.8 % (`signoff sim signoff/diasquare.toml vref_step -j 2`).
- Cause: the OTA's own poles sit near 10 MHz (the load mirror and the tail node, at 2.3 uA a side in
  L 8 devices), which is only twice the loop's unity gain. CC (10 x 10 um, 0.2 pF) was sized by
  estimate and is only about a third of the capacitance on og, because MF's gate loads og as well.
- Fix: CC to 20 x 20 um (0.8 pF). With MF resized (entry 2) the margin is 59.4 (ff_hot) to
  64.5 degrees (sf_cold) at 1.5 to 2.1 MHz, and 60.0 to 62.0 at the six crossings. The OTA's
  devices were left alone, because their area sets vref's offset and so the LSB's sigma.

## 2. The OTA's input pair lost its saturation at ff, 1.62 V, 100 C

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

## 3. Voltage injection alone read the margin 25 degrees high

- Seen: while writing the stability bench, the series voltage injection at MF's gate alone gave
  68.5 degrees at tt where the double injection gave 43.4 (first cut).
- Cause: voltage injection is only right where the load's impedance is far above the source's.
  MF is a source follower with about 1 pF on its source, so its gate is a capacitive load with a
  negative real part at a few MHz, comparable with og's own impedance.
- Fix: the bench takes both injections and combines them (Middlebrook), which holds for any
  impedance ratio. Opening the loop at MIA's gate instead gives the same figure within 0.3 degrees.
