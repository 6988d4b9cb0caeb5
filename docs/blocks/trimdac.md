# trimdac: 6-bit sign-magnitude offset trim DAC

Schematic: `xschem/trimdac.sch` (137 devices, kit transistors and res_high_po only).
Ports, in order: `VDD VSS vbn vbsq vbnc outp outn trim5 trim4 trim3 trim2 trim1 trim0`.

Code value = (-1)^trim5 * trim4..0, from -31 to +31 (pins at 0 / VDD). A positive code sinks
code * ILSB from `outn` and so raises Vout = outp - outn; a negative code sinks from `outp`. Bits
that are off dump their current to VDD, so the DAC always draws the same 31 ILSB: the supply
current does not move with the code. The output that sinks carries up to 31 ILSB, 0.2 mV per
code on 3 kOhm, at most 6.4 mV at code 31 at tt (about 2 % of that output's 0.33 V drop).

## How it works

```
 VDD ──MPG(diode)──ra──RA──rcm──RB──rb──MNC(vbnc)──MNR0..3(vbn, 4 in series)── VSS      vref = ra - rb
             │           │       │
         M1R(ra)  M2R(rb)  M3RA,M3RB(rcm)        replica squarer, lvt W 6 / L 3, bodies on sr
             └──dpr──┘         └──dnr                   tail MTR lvt W 12 / L 3 on vbsq
  MPN(diode on dnr) ─ MPNC copies I(dnr) into dpr ─ MPD(diode on dpr) takes I(dpr) - I(dnr)
  MPDC (1/7 of MPD) ── gu ── MCR(vbnc) ── 8 unit stacks (reference diode: 8 ILSB)
  bit k: 2^k unit stacks on gu ── MCk(vbnc) ── dk ──MSPk(tk)── sn ──MSN(tb5)── outn
                                               └──MSDk(tbk)── VDD       └─MSPO(t5)── outp
  trimK ── inverter ── tbK ── inverter ── tK          (six pins, twelve static inverters)
```

The unit is a scaled copy of a replica squarer's output. The replica has the squarer's device
(nfet_01v8_lvt, L 3, bodies on the source) at a quarter of its width, and a quarter of its tail
on the same vbsq line, so it runs at the squarer's Vov0. Its gates see a fixed differential
voltage vref = Iref/4 * (RA + RB) about the replica's common mode rcm, so
I(dpr) - I(dnr) = K_r * (vref/2)^2 with K_r = K/4. That difference, scaled by 1/56 (MPDC/MPD
= 1/7, then 8 units in the reference diode), is ILSB. The squarer's full scale is
FS_I = K * vmax^2, so ILSB/FS_I = (1/4)(1/56)(vref/2 / vmax)^2 and holds as K moves with
process and temperature. With vref/2 = 89 mV against vmax = 100 mV, the replica sits near the
point where the squarer makes its full scale, so it also follows the squarer's departure from the
square law there (K_r measured at the replica is 0.28 K instead of 0.25 K).

## Sizes and why

| devices | size | reason |
|---|---|---|
| M1R, M2R, M3RA, M3RB | nfet_01v8_lvt W 6 / L 3, bodies on sr | the squarer's L and device, quarter width: K_r = K/4; sigma(Vt) 1.3 mV each, 4.4 % sigma on the difference current (common to all codes) |
| MTR | nfet_01v8_lvt W 12 / L 3 on vbsq | quarter of the squarer's tail, same Vov0; 27.2 uA at tt, most of the budget |
| MPG | pfet_01v8_lvt W 4 / L 1, diode | rcm = VDD - Vsg - vref/2: 1.07 V tt, 0.72 V ss_cold, 0.67 V sf_cold, close to the squarer's gate level (1.0 / 0.7 V) |
| RA, RB | res_high_po W 0.69 / L 41.8, 19.8 kOhm each | vref/2 each; rcm is the M3 gate, as the squarer's divider |
| MNR0..3 | nfet_01v8_lvt W 8 / L 1, four in series on vbn | the bias block's 20 uA unit, stacked: about a quarter, 4.4 uA at tt; the same finger as the reference so the ratio holds over the corners |
| MNC | nfet_01v8_lvt W 8 / L 1 on vbnc | holds the stack's top drain at 0.30 V whatever rb does (a single W 2 / L 1 copy without it moved 12 % over corners from its Vds) |
| MPN, MPNC | pfet_01v8_lvt 21 fingers W 2 / L 6 | MPNC returns I(dnr) into dpr; 252 um2, sigma(Vt) 0.69 mV |
| MPD | pfet_01v8_lvt 7 fingers W 2 / L 6 | diode for the difference; 7/21 = I(diff)/I(dnr) at tt, so MPN and MPD sit at one Vsg and MPNC copies at MPN's Vds |
| MPDC | pfet_01v8_lvt 1 finger W 2 / L 6 | 1/7 of MPD: 8 ILSB into the reference diode |
| unit stack MUT/MUB | two nfet_01v8 W 0.5 / L 20 in series | 69 nA at tt, Vgs - Vt 0.19 V at the top device, 20 um2: sigma(Vt) 0.76 mV, sigma(I) 0.8 to 1.0 % (below); L 20 is the kit's longest bin; separate instances, 1-2-4-8-16 |
| reference diode | 8 unit stacks under MCR | the same stacks at the same Vds as the DAC units |
| MCR, MC0..4 | nfet_01v8_lvt W 0.42 / L 1 per unit (mult 8, 1..16) on vbnc | weak inversion at 69 nA per unit, Vgs 0.52 V: the stack's top at 0.43 V, Vds of the top unit device 0.37 V against Vdsat 0.16 V |
| MSPk, MSDk | nfet_01v8_lvt W 1 / L 0.5 | pass to sn / dump to VDD; on: source follows to 0.8 V or more at 1.62 V; off: Vgs below -0.8 V, pA |
| MSN, MSPO | nfet_01v8_lvt W 2 / L 0.5 | sign switches shared by all bits (up to 31 ILSB) |
| inverters | nfet_01v8 W 0.42, pfet_01v8 W 0.84, L 0.15 | two per pin: tbK and a buffered tK, full swing, no static current |

## Bench and results

Bench: `benches/blocks/trimdac_probe.sp`, run through signoff's header with a scratch configuration
(`include = "signoff/diasquare.limits.toml"` and a `[[bench]]` `dac_probe` on that deck):
`signoff sim CONFIG dac_probe --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0`
(and `--samples 30` with a `samples = 30` row for mismatch). Stand-ins for the bias block:
vbn from an lvt W 8 / L 1 diode fed iref (20 uA), vbnc = vbn + 0.35 V, vbsq from an lvt W 48 / L 3
diode fed 110 uA. outp and outn held at VDD - 0.35 V; all 63 codes in one DC sweep; again with
both outputs at 1.0 V. K = gm^2/(2 Id) of an lvt W 24 / L 3 device at 27.5 uA (M1 at IT/4), and
FS_I = K * (0.1 V)^2 (17.2 uA at tt, as the squarer's full scale).

Assumed: the squarer's FS_I = K * vmax^2 with vmax = 0.1 V, so 0.40 to 0.43 % FS is 69 to 74 nA at tt.
The figures below are in % of this FS_I; the macro's own FS also moves with the transconductor's
gain, which this bench does not see.

Nominal (no mismatch):

| corner | K mA/V2 | vref mV | ILSB nA | LSB % FS_I | LSB/K V2 | largest / smallest step nA | range uA | Idd total uA |
|---|---|---|---|---|---|---|---|---|
| tt      | 1.717 | 177.4 |  69.07 | 0.402 | 4.02e-5 |  69.09 /  69.06 | +/-2.141 | 34.3 |
| ss_cold | 2.185 | 196.1 |  99.23 | 0.454 | 4.54e-5 |  99.25 /  99.21 | +/-3.076 | 30.9 |
| ss_hot  | 1.263 | 204.0 |  64.16 | 0.508 | 5.08e-5 |  64.22 /  64.14 | +/-1.989 | 33.6 |
| ff_hot  | 1.291 | 158.5 |  44.43 | 0.344 | 3.44e-5 |  44.50 /  44.41 | +/-1.377 | 34.3 |
| sf_cold | 2.208 | 200.3 | 103.38 | 0.468 | 4.68e-5 | 103.40 / 103.36 | +/-3.205 | 31.0 |

Code 0 leaves 0.01 to 0.03 nA. With the outputs at 1.0 V instead of VDD - 0.35 V the LSB moves by
less than 0.006 % at every corner and every step is positive. Idd total is the cell's current from
VDD and the outputs together, constant over the codes (budget 40 uA at tt).

Mismatch, 30 samples per corner:

| corner | sigma(ILSB) | sigma of the 15 -> 16 step, % LSB | unit sigma (that / sqrt 31) | largest step, worst sample, % FS_I | smallest step, worst sample |
|---|---|---|---|---|---|
| tt      |  9.7 % | 5.1 | 0.91 % | 0.501 | 0.87 LSB |
| ss_cold |  8.6 % | 4.5 | 0.81 % | 0.554 | 0.89 LSB |
| ss_hot  |  8.8 % | 4.5 | 0.80 % | 0.621 | 0.89 LSB |
| ff_hot  | 10.2 % | 5.6 | 1.0 %  | 0.426 | 0.86 LSB |
| sf_cold |  8.4 % | 4.7 | 0.84 % | 0.569 | 0.88 LSB |

All 150 samples are monotonic. Most of sigma(ILSB) is common to every code: vref (about 3 %, from
the vbn reference and the MNR stack, raised to the power 1.8), the replica quad (4.4 %) and the
MPN/MPNC copy (about 2 %, multiplied by I(dnr)/I(diff) = 3).

![Transfer and adjacent steps at the five corners](trimdac_transfer.png)

## Operating point (tt unless said)

- Replica: MTR Vds 0.48 V against Vdsat 0.20 V; M1R/M3R saturated (Vds 0.59 V, Vdsat 0.20 / 0.14 V);
  M2R at Vgs - Vt 0.05 V, near the edge of conduction as the squarer's M2 is at full scale.
  At ss_cold and sf_cold the replica's tail is in triode (Vds 0.12 V, Vdsat 0.17 V) and M2R is at
  Vgs = Vt: the replica follows the squarer there (its gates are at the same 0.7 V), and ILSB/K
  stays within 17 % of tt.
- MPN / MPNC Vds 0.724 / 0.723 V (matched); MPD and MPDC Vdsat 0.23 V, MPDC Vds 1.02 V (0.76 V at
  ss_cold). At ff_hot the difference is a smaller part of I(dnr) and MPNC's Vds is 90 mV below MPN's.
- Units: top device Vds 0.37 V against Vdsat 0.16 V (0.32 / 0.17 V at ss_cold); bottom device in
  triode (Vds 0.06 V), as a series stack should be. Cascodes in weak inversion, Vds 0.66 V when
  switched to an output, 0.34 V in the reference (0.20 V at ff_hot against Vdsat 0.07 V).
- MNC Vds 0.60 V (0.20 V at sf_cold, Vdsat 0.07 V); MNR stack top drain 0.30 V at every corner.
- Current: MTR 27.2 uA, vref branch 4.4 uA, MPDC 0.55 uA, units 2.14 uA: 34.3 uA at tt.

## Not met, and what would meet it

- The step is above 0.5 % FS_I at ss_hot nominally (0.508 %), and with mismatch at ss_cold,
  ss_hot and sf_cold (0.55 to 0.62 %), and at tt in the worst of 30 samples (0.501 %).
  Cause: vref = Iref * R with a fixed 20 uA Iref, and res_high_po's sheet resistance moves
  +13.8 / -14.8 % at the res corners (+3.7 % more at 100 C); ILSB goes as vref^1.8, so ILSB/K spans
  0.344 to 0.508 % (1.48 : 1). Centring tt at the lower edge of the target (0.40 %) is all that this
  cell can do. A fix needs the vref current to go as 1/R (for example a bias branch that takes a
  MOS- or bandgap-derived voltage across a res_high_po), which would leave the process spread of
  ILSB/K near +/-13 %, or a tt LSB of 0.37 % if the range (31 LSB = 11.5 % FS) still covers the
  untrimmed offset.
- sigma(ILSB) of 8 to 10 % is common to all codes; a larger replica (W 12, another 27 uA) or a
  larger vref current would halve its share, but not within the 40 uA budget.
- The unit sigma is 0.8 to 1.0 % against the 1 % target: at the limit at ff_hot.
