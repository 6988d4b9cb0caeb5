# bias: reference mirror, constant-overdrive squarer-tail line, DAC cascode line

Schematic: `xschem/bias.sch` (netlist: `make build/netlist/bias.spice`).
Bench: `benches/blocks/bias_probe.sp`, the bench `bias_probe` of signoff/diasquare.toml:
`make netlist && signoff sim signoff/diasquare.toml bias_probe -j 2` (the five corners), and
`signoff sim build/crossings/crossings.toml bias_probe --corner ss_cold_rclow,ff_hot_low,ff_cold_high,ss_hot_rclow,tt_low,tt_high -j 2`
in the configuration that `make crossings` writes.

Ports, in order: `VDD VSS iref vbn vbsq vbnc`.

| port | what it is |
|------|------------|
| iref | 20 uA input, sourced from VDD into the pin; the pin sits at about 0.8 V (tt) |
| vbn  | gate line for the transconductor tails: a W=8 L=1 nfet_01v8_lvt sinks 20 uA, a W=48 L=1 tail sinks 120 uA |
| vbsq | gate line for the squarer tails (W=48 L=3 lvt) and the DAC's replica tail: Vgs(MW) * (1 + RB/RX), about Vt + sqrt(2)*Vov0 |
| vbnc | cascode gate for the trim DAC's unit sinks: Vgs(lvt cascode, a few uA) + about 0.35 V |

## Circuit

```
            VDD ---------+-----------+-------------+------------+
                         |           |             |            |
                      MP1A/B =====  MP2 ========  MP3 (pg line: PMOS diode, 2 units)
                      (diode)        |  10 uA      |  2.5 uA
   iref (20 uA in)      pg          vbsq          vbnc
     |                   |           |             |    |
     +--RC--+ vbn       MC2     Vgs multiplier    MCD  C2
     |      |           g=iref   (MW, RB, RX and  (diode)
     |     MC (g=iref)   |        C1, drawn below) s
     |      |           x2           |             |
     |      xr           |           |            RNC
     |      |           MN2 (g=vbn)  |             |
     |     MR (g=vbn)    |           |             |
    VSS ----+------------+-----------+-------------+

   MP2 --- vbsq ---+-------------+
                   |             |
                RB || C1      MW drain
                   |             |
                   w --------- MW gate
                   |             |
                  RX          MW source
                   |             |
   VSS ------------+-------------+
```

Node voltages at tt (27 C, 1.8 V): iref 0.83 V, vbn 0.608 V, xr (Vds of MR) 0.241 V,
pg 0.88 V, vbsq 0.650 V, w 0.467 V, vbnc 0.915 V, s 0.396 V.

- **Reference (MR, MC, RC).** A low-voltage cascode that biases itself: iref enters at the
  cascode gate, RC (11.3 kOhm) drops Iref*RC = 0.23 V, and vbn is taken below RC at MC's
  drain, so the diode closes around both devices. Vds(MR) = Iref*RC - (Vgs_MC - Vgs_MR) =
  0.23 to 0.28 V over the corners, close to the tails' 0.2 to 0.35 V, which removes most of
  the channel-length error of an L=1 mirror. MR is the tails' own unit (W=8 L=1 lvt); MC is
  twice as wide so its Vgs, raised by body effect, stays near MR's. Costs no extra branch.
- **PMOS feed (MN2, MC2, MP1A/B).** An exact copy of MR/MC (same unit, same Vds) pulls
  20 uA out of a PMOS diode made of two W=8 L=4 pfet_01v8_lvt units; the outputs are
  single units (10 uA) or a quarter unit (2.5 uA), so no NMOS width ratio enters. L=4 keeps
  the output current within 1.3 % while the outputs' Vsd differ from the diode's by up to
  0.6 V (ff_hot, 1.98 V). pfet_01v8 was tried first and needs Vsg of 1.3 V at 10 uA; the lvt
  PMOS leaves 0.6 V or more of Vsd on every output at 1.62 V.
- **Constant-overdrive line (MP2, MW, RB, RX, C1).** MW is a Vgs multiplier. Its gate sits on the
  tap w of the divider RB over RX, hung from its own drain, so vbsq = Vgs(MW) * (1 + RB/RX).
  MW is a copy of a squarer tail (W=48 L=3 nf=4 lvt) at 8 uA, about a twelfth of a tail's current,
  so the tails stand above their own threshold by

  Vov(tail) = vbsq - Vt = RB/RX * Vt + (1 + RB/RX) * Vov(MW)

  and M1/M2 at rest (IT/4 in a device half the tail's size) sit at Vov0 = Vov(tail)/sqrt(2),
  134 to 148 mV over the five corners and the six crossings. IT = 2*K*Vov0^2 follows K.
  No absolute resistance enters, only RB/RX, a ratio of like res_high_po (W 0.35, L 93 and
  L 240). MP2's 10 uA still comes from the fixed iref, but it only sets MW's own overdrive
  and the string's current. The string (RB + RX, about 330 kOhm at tt) takes about 2 uA of it,
  and with the resistors at their low corner it takes 2.6 uA, which moves MW's Vgs by a few mV.
  MW's width sets the temperature drift: at 8 uA in W=48 the rise of Vov(MW) with temperature
  about cancels the fall of RB/RX * Vt, and Vov0 moves by 3 % or less from -20 to 100 C at any
  process (W=24 gives +13 %, W=96 gives -8 %, at tt). RB/RX = 93/240 was set on the
  nonlinearity of the whole multiplier (see below). C1 (30x30 um MIM, about 1.9 pF) sits across
  RB. With MW's gate capacitance under RX it makes the divider flat in frequency, so the loop
  that MW closes from w to vbsq has one pole (next section). It also holds vbsq against the tails'
  Cgd kick, and the loop keeps vbsq's resistance at 7.5 to 9.6 kOhm.
- **DAC cascode line (MP3, MCD, RNC, C2).** 2.5 uA through a wide lvt diode (W=16 L=1,
  near Vt, its source at about 0.35 V so its body effect is that of the DAC cascode) over
  RNC (140 kOhm). vbnc = Vgs_cascode + 0.35 V. C2 (20x20 um, about 0.8 pF) holds the node
  against the DAC drains' swing.

Supply: 20 (iref) + 20 (PMOS diode) + 10 (MP2) + 2.5 (MP3) = 52.5 uA, every corner (budget 60 uA).

### Why a Vgs multiplier

The first cut made vbsq = Vgs(MW) + (Iref/2)*RB with MW as a diode. Its Vov0 went as RB, which the
crossings showed at ss, 1.62 V, -20 C with low passives: Vov0 105 mV and nonlinearity 3.48 % FS
against the specification's 3 % (see the crossings note). The multiplier is the smallest change that
makes Vov0 a ratio of like resistors times a device voltage. It reuses MP2, MW, RB and C1, adds
one resistor (RX), and adds no current and no self-biased node: MP2 is fed from the reference
branch that already starts, and the string gives vbsq a DC path to VSS from the first microvolt. A
current of Vgs/R fed into the old RB would do the same, but on paper it needs a loop of its own,
a start-up circuit and about five more devices.

The price is that Vov0 now carries RB/RX times the lvt threshold's process spread, which is why
ff_hot (136 mV) and sf_cold (134 mV) sit lowest. The multiplier's overdrive is high where the
threshold is high, so ss and cold are its strong side, and ss, cold and low passives is no longer a
corner of any concern.

## vbsq loop

MW, RB and RX form a shunt feedback loop around MW: w drives MW's gate, MW's drain current
moves vbsq, and the divider brings vbsq back to w. Its gain is gm(MW) * RX times the string's
share of the node's resistance, 27 to 30 dB. Two poles matter. One is at vbsq, with the gates of
the two squarer tails and of the DAC's replica tail (about 4 pF). The other is at w, with MW's
1 pF of gate capacitance behind RB || RX (about 68 kOhm). With C1 from vbsq to VSS, as in the
first cut, the w pole fell near the unity gain and the margin was 53 to 62 degrees at nine of the
corners (46.6 to 57.6 without C1). Across RB, C1 cancels the w pole, because RB * C1 is close to
RX * Cgs(MW).

The loop gain was taken in the whole macro at rest by the stability bench's method (double
injection at MW's gate, with the gate moved to its own net in a copy of the cells), schematic. That
copy is a working one and is not in the project yet. The bench `stability` opens only the DAC's
vref loop.

| corner | phase margin deg | unity gain MHz | loop gain at 1 kHz dB |
|---|---|---|---|
| tt | 89.9 | 4.51 | 28.9 |
| ss_cold | 89.9 | 3.58 | 29.7 |
| ss_hot | 89.8 | 4.22 | 29.2 |
| ff_hot | 90.0 | 4.12 | 27.7 |
| sf_cold | 89.3 | 3.65 | 30.1 |
| crossings (six) | 89.2 to 90.0 | 3.22 to 4.89 | 26.9 to 29.6 |

The probe shows the same in the time domain: a 0.2 uA step into vbsq moves it by 1.5 to 1.9 mV
(closed-loop resistance 7.5 to 9.6 kOhm), overshoots by 1.2 % at most (ss_cold_rclow) and
settles to 2 % in 105 to 222 ns at the eleven corners.

## Figures per corner (benches/blocks/bias_probe.sp)

Tail = W=48 L=1 lvt on vbn (target 120 uA). IT = W=48 L=3 nf=4 lvt on vbsq, drain at 0.30 V
(saturated); "IT at 0.15 V" is the same tail with its drain at 0.15 V; the replica tail is the DAC's
W=36 L=9 lvt. Vov0 = vgs - vth of a W=24 L=3 nf=2 lvt diode carrying IT/4. DAC unit Vds = vbnc minus
the Vgs of a W=4 L=1 cascode at 2 uA (lvt / nfet_01v8). Idd includes the 20 uA iref. Schematic,
from `signoff sim signoff/diasquare.toml bias_probe -j 2` and the crossings command above.

| corner | tail at 0.25 V (uA) | tail at 0.20 / 0.35 V (uA) | Vds MR (mV) | IT (uA) | IT at 0.15 V (uA) | replica tail (uA) | Vov0 (mV) | vbsq (mV) | w (mV) | MW / string (uA) | vbn (mV) | vbnc (mV) | DAC unit Vds lvt / reg cascode (mV) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 122.1 | 119.8 / 124.9 | 241 | 93.7 | 83.4 | 25.8 | 138.0 | 650 | 467 | 8.10 / 1.95 | 608 | 915 | 351 / 244 | 52.6 |
| ss_cold | 122.8 | 120.8 / 125.6 | 258 | 132.0 | 117.2 | 36.3 | 144.9 | 718 | 516 | 7.98 / 1.95 | 649 | 988 | 369 / 266 | 52.5 |
| ss_hot | 121.5 | 118.5 / 124.4 | 283 | 71.2 | 61.9 | 20.1 | 148.2 | 621 | 447 | 8.40 / 1.69 | 604 | 939 | 387 / 284 | 52.5 |
| ff_hot | 121.7 | 118.7 / 124.7 | 227 | 62.8 | 55.7 | 17.5 | 136.0 | 565 | 407 | 8.29 / 1.92 | 560 | 823 | 327 / 217 | 52.8 |
| sf_cold | 120.8 | 118.7 / 123.5 | 259 | 115.8 | 104.7 | 31.5 | 134.0 | 655 | 471 | 8.21 / 1.72 | 596 | 959 | 390 / 280 | 52.5 |
| ss_cold_rclow | 125.0 | 122.9 / 127.8 | 204 | 126.1 | 112.7 | 34.8 | 141.2 | 712 | 512 | 7.33 / 2.59 | 650 | 870 | 267 / 169 | 52.5 |
| ff_hot_low | 120.3 | 117.4 / 123.2 | 257 | 63.8 | 56.5 | 17.8 | 137.4 | 567 | 408 | 8.49 / 1.64 | 559 | 891 | 386 / 273 | 52.7 |
| ff_cold_high | 121.3 | 119.3 / 124.1 | 234 | 118.6 | 107.1 | 32.2 | 135.2 | 665 | 478 | 8.12 / 1.93 | 605 | 947 | 372 / 260 | 52.8 |
| ss_hot_rclow | 123.9 | 120.8 / 126.9 | 226 | 68.2 | 59.7 | 19.3 | 144.5 | 616 | 443 | 7.87 / 2.24 | 606 | 813 | 280 / 181 | 52.6 |
| tt_low | 122.1 | 119.8 / 124.9 | 241 | 93.4 | 83.2 | 25.8 | 137.8 | 649 | 467 | 8.06 / 1.95 | 608 | 913 | 349 / 242 | 52.6 |
| tt_high | 122.1 | 119.8 / 124.9 | 241 | 93.9 | 83.6 | 25.9 | 138.2 | 650 | 468 | 8.13 / 1.95 | 608 | 917 | 353 / 246 | 52.7 |

Vov0 over the eleven corners: 134.0 to 148.2 mV (1.11 : 1). The first cut spanned 105.3 to 170.0 mV
(1.61 : 1) over the same corners.

![Vov0, IT and the vbn tail against temperature](bias_temp.png)

The plot sweeps temperature at each locked corner's process, supply and passives (ss_cold also
stands for ss_hot), from the probe's `tempsweep.dat`. It is generated by
`benches/blocks/bias_temp_plot.py` (`make doc/blocks/bias_temp.png`).

## In the multiplier

Nonlinearity (dc bench, `dc.nonlin_pct`, % FS) and Vov0 (bias_probe), first cut (commit 45f4f4f)
against the Vgs multiplier, all schematic:
`signoff sim build/crossings/crossings.toml dc --corner C -j 2` for each of the eleven corners.
That configuration simulates the core as its schematic.

| corner | Vov0 first cut (mV) | Vov0 now (mV) | nonlinearity first cut | nonlinearity now | FS now (mV) |
|---|---|---|---|---|---|
| tt | 134.1 | 138.0 | 1.82 | 1.66 | 46.5 |
| ss_cold | 138.6 | 144.9 | 1.64 | 1.45 | 65.0 |
| ss_hot | 170.0 | 148.2 | 0.62 | 1.23 | 35.5 |
| ff_hot | 138.2 | 136.0 | 2.08 | 2.16 | 30.2 |
| sf_cold | 140.3 | 134.0 | 1.53 | 1.72 | 63.4 |
| ss_cold_rclow | 105.3 | 141.2 | 3.48 | 1.83 | 47.3 |
| ff_hot_low | 155.8 | 137.4 | 1.38 | 2.10 | 35.9 |
| ff_cold_high | 126.3 | 135.2 | 2.94 | 2.49 | 68.3 |
| ss_hot_rclow | 135.1 | 144.5 | 1.82 | 1.46 | 25.7 |
| tt_low | 133.5 | 137.8 | 1.87 | 1.68 | 46.3 |
| tt_high | 134.6 | 138.2 | 1.79 | 1.63 | 46.6 |

The worst case is now ff, 1.98 V, -20 C with nominal passives (2.49 % FS), where the
transconductors' gain is highest. Interpolated between the first cut and a trial ratio (RB/RX =
80/240), it needs about 131 mV of Vov0 for 2.7 % and about 133 mV for 2.6 %, while ss needs 116
to 121 mV and tt about 118 mV. RB/RX = 93/240 gives 135 mV there and keeps 0.2 % FS in hand.

With the drawn core extracted (`signoff sim signoff/diasquare.toml dc ac -j 2`):

| corner | nonlinearity first cut | nonlinearity now | bandwidth first cut (MHz) | bandwidth now (MHz) |
|---|---|---|---|---|
| tt | 1.80 | 1.63 | 97.4 | 97.1 |
| ss_cold | 1.61 | 1.42 | 94.0 | 93.3 |
| ss_hot | 0.61 | 1.22 | 87.2 | 88.6 |
| ff_hot | 2.05 | 2.13 | 98.3 | 98.5 |
| sf_cold | 1.48 | 1.67 | 96.2 | 96.9 |

The bandwidth row misses at every corner with the extracted core, with either bias line. The new
line moves it by 1.5 MHz at most. The headroom, power and noise benches do not run on the
extracted core (they read nodes and devices inside it), so their figures here are schematic.

Power at tt (`signoff sim build/crossings/crossings.toml power --corner tt -j 1`, schematic):
1.539 mW, 855.1 uA with iref, against 1.520 mW and 844.4 uA for the first cut. The squarers draw
95.2 uA each (90.4 before) and the DAC 52.4 uA (51.2), since the tails follow Vov0^2 and tt's Vov0
rose 3 %. The bias block itself draws the same 52.5 uA. The power bench's bias share (50.7 uA)
counts MW's drain current and not the string's 1.95 uA, which leaves through RX, so its shares sum
to 853.2 uA, 0.23 % under idd.

The trim rows (`signoff sim signoff/diasquare.toml trim --corner ss_hot,sf_cold --samples 30 -j 2`,
extracted core) depend on how Vov0 moves with temperature. With Vov0 flat, the code held over
supply and temperature leaves 0.49 % FS at worst (ss_hot), against 0.76 % with the first cut's line
on the same netlist. The other rows are met (largest step 0.463 % FS, smallest 0.317 % FS, range use
0.83 at worst). Note that adding RX changes which mismatch draw each seed gives, so the untrimmed
offsets of the two runs are different samples: sigma 4.2 to 4.4 % FS now against 2.2 % before. Over
100 seeds at the trim point (a working deck, not in the project, that reads the same offset as the
trim bench seed for seed), its sigma is 1.83 mV with the new line and 1.86 mV with the old one on
the sf process (1.97 and 1.82 mV on ss), so the population has not moved.

## Operating point (read from the bench's device table)

- MR: Vds 0.20 to 0.28 V against Vdsat 0.11 to 0.16 V (BSIM), saturated with 70 mV or more
  to spare at the five corners (ff_hot is the tightest). MC: Vds 0.33 to 0.39 V against Vdsat 0.09 to 0.12 V.
- MN2/MC2: MN2's Vds is within 6 mV of MR's; MC2 Vds 0.33 V (ss_cold) to 0.97 V against
  Vdsat 0.09 to 0.12 V.
- PMOS units: Vsg 0.78 (ff_hot) to 1.03 V (ss_cold), Vdsat 0.31 to 0.46 V; the worst output is
  MP3 at ss_cold with Vsd 0.63 V against Vdsat 0.32 V; MP2 has 0.90 V against 0.31 V there.
- MW: Vds = vbsq, 0.16 to 0.20 V above its own Vgs = w, so it is saturated at every corner.
  MCD sits below its Vth (weak inversion), as intended.
- Tails on vbn (stand-ins): Vds 0.25 V against Vdsat 0.11 to 0.16 V. Squarer tails on vbsq:
  the tail with its drain at 0.15 V is in triode at every corner and carries 10 to 13 % less than
  IT (the squarer's common-source voltage decides this).
- Currents: three branches plus iref, 52.5 to 52.8 uA.

## Known limits

- Vov0 follows the lvt threshold's process spread through RB/RX: sf_cold and ff_hot sit 3 %
  below tt, ss 5 to 7 % above it.
- MW's current still comes from the fixed iref. A resistor corner moves the string's share of it
  (1.6 to 2.6 uA), and so MW's Vgs, by a few mV: Vov0 is 141.2 mV at ss_cold_rclow against
  144.9 mV at ss_cold.
- vbnc is set for an nfet_01v8_lvt cascode: it leaves 0.27 to 0.39 V for the unit sinks. An
  nfet_01v8 cascode would leave only 0.17 to 0.28 V, under the 0.25 V the units need.
- The reference's Vds(MR) falls to 204 mV with low passives (RC), and the vbn tail then carries
  125 uA (ss_cold_rclow), against 120 to 123 uA elsewhere.
- The squarer tail with its drain at 0.15 V is in triode (see above).
