# bias: reference mirror, constant-overdrive squarer-tail line, DAC cascode line

Schematic: `xschem/bias.sch` (netlist: `make build/netlist/bias.spice`).
Bench: `benches/blocks/bias_probe.sp`, the bench `bias_probe` of signoff/diasquare.toml:
`make netlist && signoff sim signoff/diasquare.toml bias_probe --corner tt,ss_cold,ss_hot,ff_hot,sf_cold`.
(The figures below were first made with the same deck under a scratch configuration that listed no
cells and included the netlist itself; the deck now takes the cell from the project's configuration.)

Ports, in order: `VDD VSS iref vbn vbsq vbnc`.

| port | what it is |
|------|------------|
| iref | 20 uA input, sourced from VDD into the pin; the pin sits at about 0.8 V (tt) |
| vbn  | gate line for the transconductor tails: a W=8 L=1 nfet_01v8_lvt sinks 20 uA, a W=48 L=1 tail sinks 120 uA |
| vbsq | gate line for the squarer tails (W=48 L=3 lvt): Vt + sqrt(2)*Vov0, with Vov0 about Iref/2*RB |
| vbnc | cascode gate for the trim DAC's unit sinks: Vgs(lvt cascode, a few uA) + about 0.35 V |

## Circuit

```
            VDD ---------+-----------+-----------+------------+
                         |           |           |            |
                      MP1A/B =====  MP2 ======  MP3 (pg line: PMOS diode, 2 units)
                      (diode)        |  10 uA    |  2.5 uA
   iref (20 uA in)      pg            vbsq        vbnc
     |                   |            |   |        |    |
     +--RC--+ vbn       MC2          RB  C1       MCD  C2
     |      |           g=iref        |          (diode)
     |     MC (g=iref)   |            w            s
     |      |           x2            |            |
     |      xr           |          MW (W=48 L=3 diode, the tail replica)
     |      |           MN2 (g=vbn)   |           RNC
     |     MR (g=vbn)    |            |            |
    VSS ----+------------+------------+------------+
```

Node voltages at tt (27 C, 1.8 V): iref 0.83 V, vbn 0.608 V, xr (Vds of MR) 0.241 V,
pg 0.88 V, vbsq 0.644 V, w 0.479 V, vbnc 0.915 V, s 0.396 V.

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
- **Constant-overdrive line (MP2, RB, MW, C1).** MW is a replica of a squarer tail (W=48 L=3
  lvt) run at Ia = Iref/2 = 10 uA, about a tenth of a tail, so its Vgs is Vt + about 40 mV.
  RB (16.0 kOhm) lifts it by Ia*RB = 0.16 V. vbsq = Vgs_MW + Ia*RB puts the tails at an
  overdrive of about 0.2 V, so M1/M2 at rest (IT/4 in a device half the tail's size) sit at
  Vov0 = 0.13 to 0.17 V, and IT = 2*K*Vov0^2 follows K. MW's width trades two errors: a
  narrower MW (higher overdrive of its own) dilutes the resistor's process spread but adds
  temperature drift; wider MW does the opposite (Vov0 spread over the five corners:
  1.21x at W=32, 1.27x at W=48, 1.41x at W=400). W=48 also makes MW a layout copy of a tail.
  RB was sized to centre the five-corner spread on 0.15 V, which leaves tt at 0.134 V.
  C1 (30x30 um MIM, about 1.9 pF) filters RB's noise and the squarer tails' Cgd kick.
- **DAC cascode line (MP3, MCD, RNC, C2).** 2.5 uA through a wide lvt diode (W=16 L=1,
  near Vt, its source at about 0.35 V so its body effect is that of the DAC cascode) over
  RNC (140 kOhm). vbnc = Vgs_cascode + 0.35 V. C2 (20x20 um, about 0.8 pF) holds the node
  against the DAC drains' swing.

Supply: 20 (iref) + 20 (PMOS diode) + 10 (MP2) + 2.5 (MP3) = 52.5 uA, every corner (budget 60 uA).

## Figures per corner (benches/blocks/bias_probe.sp)

Tail = W=48 L=1 lvt on vbn (target 120 uA). IT = W=48 L=3 lvt on vbsq, drain at 0.30 V
(saturated); "IT at 0.15 V" is the same tail with its drain at 0.15 V. Vov0 = vgs - vth of a
W=24 L=3 lvt diode carrying IT/4. DAC unit Vds = vbnc minus the Vgs of a W=4 L=1 cascode at 2 uA
(lvt / nfet_01v8). Idd includes the 20 uA iref.

| corner | tail at 0.25 V (uA) | tail at 0.20 / 0.35 V (uA) | Vds MR (mV) | IT (uA) | IT at 0.15 V (uA) | Vov0 (mV) | vbn (mV) | vbsq (mV) | vbnc (mV) | DAC unit Vds lvt / reg cascode (mV) | Idd (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 122.1 | 119.8 / 124.9 | 241 |  89.5 |  80.2 | 134.1 | 608 | 644 | 915 | 351 / 244 | 52.7 |
| ss_cold | 122.8 | 120.8 / 125.6 | 258 | 122.7 | 110.2 | 138.6 | 649 | 708 | 988 | 369 / 266 | 52.5 |
| ss_hot  | 121.5 | 118.5 / 124.4 | 283 |  90.9 |  75.7 | 170.0 | 604 | 651 | 939 | 387 / 284 | 52.5 |
| ff_hot  | 121.7 | 118.7 / 124.7 | 227 |  64.5 |  57.0 | 138.2 | 560 | 568 | 823 | 327 / 217 | 52.8 |
| sf_cold | 120.8 | 118.7 / 123.5 | 259 | 125.4 | 112.3 | 140.3 | 596 | 663 | 959 | 390 / 280 | 52.5 |

Vov0 over the five corners: 134 to 170 mV, -10.6 % / +13.3 % about 150 mV. At tt the supply
moves it by 0.4 % and IT by 0.6 % over 1.62 to 1.98 V.

![Vov0, IT and the vbn tail against temperature](bias_temp.png)

The plot sweeps temperature at each corner's process and supply (ss covers ss_cold and ss_hot).

## Operating point (read from the bench's device table)

- MR: Vds 0.23 to 0.28 V against Vdsat 0.11 to 0.16 V (BSIM), saturated with 70 mV or more
  to spare (ff_hot is the tightest). MC: Vds 0.33 to 0.39 V against Vdsat 0.09 to 0.12 V.
- MN2/MC2: MN2's Vds is within 6 mV of MR's; MC2 Vds 0.33 V (ss_cold) to 0.97 V against
  Vdsat 0.09 to 0.12 V.
- PMOS units: Vsg 0.78 (ff_hot) to 1.03 V (ss_cold), Vdsat 0.31 to 0.46 V; the worst output is
  MP3 at ss_cold with Vsd 0.63 V against Vdsat 0.32 V; MP2 has 0.91 V against 0.31 V there.
- MW and MCD are diodes (saturated); MCD sits below its Vth (weak inversion), as intended.
- Tails on vbn (stand-ins): Vds 0.25 V against Vdsat 0.11 to 0.16 V. Squarer tails on vbsq:
  Vdsat 0.18 to 0.19 V, so the tail with its drain at 0.15 V is in triode at every corner and
  carries 10 to 17 % less than IT (the squarer's common-source voltage decides this).
- Currents: three branches plus iref, 52.5 to 52.8 uA.

## Known limits

- Vov0 rises with temperature, about +25 % from -20 C to 100 C at a fixed process (tt: 124.5 mV
  at -20 C, 155 mV at 100 C). Causes: RB's tc (+0.51e-3/K, +6 % over the range), and MW's own
  vgs - vth at 10 uA rising by about 30 mV over the range. The five locked corners stay inside
  +/-15 % only because the cold corners are all slow with high resistance; a fast part at
  -20 C (not a locked corner) gives 109 mV (-27 %).
- vbnc is set for an nfet_01v8_lvt cascode: it leaves 0.33 to 0.39 V for the unit sinks. An
  nfet_01v8 cascode would leave only 0.22 to 0.28 V, under the 0.25 V the units need.
- The squarer tail with its drain at 0.15 V is in triode (see above).
