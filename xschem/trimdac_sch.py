"""Generator of xschem/trimdac.sch: places the trim DAC's devices on a grid and names every pin's net
with a label (sizes in P). Usage: python3 xschem/trimdac_sch.py xschem/trimdac.sch [name=value ...]
Refuses two different nets on one pin coordinate."""
import sys
from schematic import Schematic
P = dict(
    # bandgap
    rw=0.69, rl=41.8,      # resistor segment, res_high_po
    nv=3, nx=4,            # segments of the replica's input string: V0 across nv, nx below rb
    n1=4, n2=24,           # segments of R1 and of each R2
    nq=24,                 # PNPs behind R1
    wbp=16, lbp=16, nbp=2, # branch sources, two in series
    wi=80, li=5,           # OTA pair
    wl=8, ll=16,           # OTA mirror, two in series
    wto=1, lto=1,          # OTA tail on vbn
    wcc=60,                # compensation, cap_mim_m3_1 W = L
    # start-up
    wpk=4, lpk=16, nrs=2, rsw=0.35, rsl=360,
    wsd=1, lsd=1, wsb=0.42, lsb=8, wsm=1, lsm=4, wsu=0.42, lsu=2,
    # replica transconductor
    wxr=8.5, lxr=15.5,     # pairs
    wlr=40, llr=14, nflr=4,  # diode loads
    ntr=4, wnr=8, lnr=1,   # tails: bias units in series on vbn
    ntap=2, tw=0.35, tl=312,  # common-mode tap, segments a side
    # replica squarer
    wr=35.3, lr=18, wtr=70.6,
    # subtraction mirrors
    wpf=2, lpf=16,         # finger
    npn=24, npd=8, npdc=4, # fingers of MPN = MPNC, MPD, MPDC
    # units and switches
    wu=0.5, lu=20, nus=4,  # unit device, devices a stack
    nref=28,               # stacks in the reference diode
    wc=2, lc=0.5,          # cascode width a unit
    wsw=1, lsw=0.5,        # bit switches
    wss=2, lss=0.5,        # sign switches
    wln=0.42, wlp=0.84, lll=0.15,  # pin buffers
)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = float(v) if '.' in v else int(v)

sch = Schematic("xschem/trimdac_sch.py", "VDD VSS vbn vbsq vbnc outp outn trim5 trim4 trim3 trim2 trim1 trim0".split())
lab, mos, res, cap, pnp, text = sch.lab, sch.mos, sch.res, sch.cap, sch.pnp, sch.text

text("trimdac: 6-bit sign-magnitude offset trim of diasquare. Code = (-1)^trim5 * trim4..0, -31..+31; a positive code sinks\n"
     "code*ILSB from outn (raises Vout = outp - outn), a negative one from outp. ILSB is a fixed fraction of a miniature of the\n"
     "macro's own full-scale output: a bandgap voltage V0 drives both pairs of a replica transconductor, whose a/b outputs drive\n"
     "a replica squarer. The step therefore follows G, K and their large-signal shapes over process and temperature as FS does.\n"
     "Off bits dump to VDD: the DAC draws a constant 31 ILSB whatever the code.", -1400, -1600, 0.3)

P_ = P

# ---- bandgap: V0 across the replica's input string ---------------------------------------------
xa, ya = -2400, -1350
mos('pfet_01v8_lvt', 'MBA', xa, ya-100, 'bas', 'pg', 'VDD', 'VDD', P_['wbp'], P_['lbp'], nf=P_['nbp'])
mos('pfet_01v8_lvt', 'MBAC', xa, ya, 'ra', 'pg', 'bas', 'VDD', P_['wbp'], P_['lbp'], nf=P_['nbp'])
mos('pfet_01v8_lvt', 'MBB', xa+400, ya-100, 'bbs', 'pg', 'VDD', 'VDD', P_['wbp'], P_['lbp'], nf=P_['nbp'])
mos('pfet_01v8_lvt', 'MBBC', xa+400, ya, 'nbt', 'pg', 'bbs', 'VDD', P_['wbp'], P_['lbp'], nf=P_['nbp'])
string = ['ra'] + [f'rv{q}' for q in range(1, P_['nv'])] + ['rb'] + [f'rx{q}' for q in range(1, P_['nx'])] + ['na']
for q in range(P_['nv'] + P_['nx']):
    res(f'RS{q}', xa+20, ya+100+100*q, string[q], string[q+1], 'VSS', P_['rw'], P_['rl'])
res('RSD', xa+420, ya+100, 'nbt', 'nb', 'VSS', P_['rw'], round((P_['nv'] + P_['nx'])*(P_['rl'] + 0.247) - 0.247, 2))
for side, node in (('A', 'na'), ('B', 'nb')):
    r2 = [node] + [f'r2{side.lower()}{q}' for q in range(1, P_['n2'])] + ['VSS']
    for q in range(P_['n2']):
        res(f'R2{side}{q}', xa + (0 if side == 'A' else 400) + 120 + 60*(q % 8), ya+800+100*(q // 8), r2[q], r2[q+1], 'VSS', P_['rw'], P_['rl'])
r1 = ['nb'] + [f'r1_{q}' for q in range(1, P_['n1'])] + ['nq']
for q in range(P_['n1']):
    res(f'R1_{q}', xa+800, ya+100+100*q, r1[q], r1[q+1], 'VSS', P_['rw'], P_['rl'])
pnp('QA', xa+1000, ya+400, 'na')
for q in range(P_['nq']):
    pnp(f'QB{q}', xa+1100 + 80*q, ya+400, 'nq')
text("Bandgap, current mode. MBA+MBAC and MBB+MBBC (pfet_01v8_lvt, two W 16 / L 16 in series each, 512 um2) source equal\n"
     "currents I; the OTA holds na = nb. QA and QB0..23 (pnp_05v5_W3p40L3p40, 1 : 24, separate instances) put VT*ln 24 = 82 mV\n"
     "across R1, and R2A, R2B take VBE/R2: I = VBE/R2 + VT*ln24/R1, 2.43 uA at tt. Branch A runs down the replica's input\n"
     "string, so V0 = v(ra) - v(rb) = I*RS0..2 = 3/24*VBE + 3/4*VT*ln24: 147 mV, 145 to 148 mV over the corners and from -20 to\n"
     "100 C. Every resistor is the same W 0.69 / L 41.8 segment (19.8 kOhm), so V0 is a ratio and the res_high_po corner drops\n"
     "out; what is left is the PNP's VBE spread, a few mV against the lvt Vgs's 50 mV. 3/24 against 3/4 makes V0 nearly flat in\n"
     "temperature. 24 : 1 rather than 8 : 1 gives 82 mV of dVBE, so the OTA's offset and the branch mismatch weigh 1.5 x less.\n"
     "RS3..6 lift rb so that the replica's common mode is 0.95 V at tt (0.81 V at 100 C keeps its tails saturated).\n"
     "RSD, one segment as long as RS0..6, gives MBBC the Vds of MBAC. The sources' W/L 0.5 holds Vov near 0.3 V: MBAC keeps\n"
     "0.21 V of margin at 1.62 V, -20 C; their area holds the branch mismatch, which enters V0 about one for one, to 0.4 %.", xa-50, ya-420)

# OTA: NMOS pair, PMOS mirror with its diode on the nb side, so pg rises with nb - na
mos('nfet_01v8_lvt', 'MIA', xa+600, ya+1300, 'pg', 'na', 'ot', 'VSS', P_['wi'], P_['li'])
mos('nfet_01v8_lvt', 'MIB', xa+800, ya+1300, 'om', 'nb', 'ot', 'VSS', P_['wi'], P_['li'])
mos('pfet_01v8_lvt', 'MLA', xa+600, ya+1050, 'las', 'om', 'VDD', 'VDD', P_['wl'], P_['ll'])
mos('pfet_01v8_lvt', 'MLAC', xa+600, ya+1150, 'pg', 'om', 'las', 'VDD', P_['wl'], P_['ll'])
mos('pfet_01v8_lvt', 'MLB', xa+800, ya+1050, 'lbs', 'om', 'VDD', 'VDD', P_['wl'], P_['ll'])
mos('pfet_01v8_lvt', 'MLBC', xa+800, ya+1150, 'om', 'om', 'lbs', 'VDD', P_['wl'], P_['ll'])
mos('nfet_01v8_lvt', 'MTO', xa+700, ya+1450, 'ot', 'vbn', 'VSS', 'VSS', P_['wto'], P_['lto'])
cap('CC', xa+1000, ya+1150, 'VDD', 'pg', P_['wcc'])
text("OTA: MIA, MIB nfet_01v8_lvt W 80 / L 5 (400 um2, sigma(Vt) 0.27 mV) in weak inversion at 0.96 uA each. W/L 16 keeps\n"
     "their Vgs low enough that the tail MTO (lvt W 1 / L 1 on vbn, 1.9 uA) stays saturated with na near 0.54 V at 100 C.\n"
     "MLA+MLAC, MLB+MLBC: pfet_01v8_lvt, two W 8 / L 16 in series, W/L 0.25: their gm is a fifth of the pair's, so their\n"
     "mismatch enters at a fifth. CC: MIM 60 x 60 um from pg to VDD, the dominant pole. The mirror and the pair's gate\n"
     "capacitance at nb (about 90 kOhm) put the next poles near 1 MHz, so the unity gain is held at 0.14 to 0.25 MHz.", xa+550, ya+1520)

# start-up
mos('pfet_01v8_lvt', 'MSTK', xa+1300, ya+1000, 'sk', 'pg', 'VDD', 'VDD', P_['wpk'], P_['lpk'])
rs = ['sk'] + [f'sk{q}' for q in range(1, P_['nrs'])] + ['VSS']
for q in range(P_['nrs']):
    res(f'RK{q}', xa+1320, ya+1100+100*q, rs[q], rs[q+1], 'VSS', P_['rsw'], P_['rsl'])
mos('nfet_01v8', 'MSTD', xa+1500, ya+1150, 'st', 'sk', 'VSS', 'VSS', P_['wsd'], P_['lsd'])
mos('nfet_01v8_lvt', 'MSTB', xa+1700, ya+1300, 'sm', 'vbn', 'VSS', 'VSS', P_['wsb'], P_['lsb'])
mos('pfet_01v8_lvt', 'MSTM', xa+1700, ya+1000, 'sm', 'sm', 'VDD', 'VDD', P_['wsm'], P_['lsm'])
mos('pfet_01v8_lvt', 'MSTP', xa+1500, ya+1000, 'st', 'sm', 'VDD', 'VDD', P_['wsm'], P_['lsm'])
mos('nfet_01v8', 'MSTU', xa+1900, ya+1150, 'pg', 'st', 'VSS', 'VSS', P_['wsu'], P_['lsu'])
text("Start-up. Besides zero, the loop has a low state in which both PNPs are nearly off and R2A, R2B carry equal currents, so\n"
     "na = nb at any small I and the OTA's own offset holds it (seen at 0.97 uA with na at 0.47 V). MSTK (W 4 / L 16) copies\n"
     "half of I into RK0..1 (W 0.35 / L 360, about 0.75 MOhm): sk sits at 0.88 to 0.93 V when the bandgap runs, and the\n"
     "start-up lets go only near 1.7 uA a branch, above the low state's reach (about 1.3 uA at -20 C). MSTD (nfet_01v8) then\n"
     "holds st low against MSTP's 0.14 to 0.20 uA (MSTB on vbn into MSTM); below that, st rises and MSTU pulls pg down. MSTU is a regular-Vt W 0.42 / L 2 so that its leakage\n"
     "into pg, an OTA output, stays in the pA at 100 C.", xa+1250, ya+720)

# ---- replica transconductor --------------------------------------------------------------------
x5, y5 = 4000, -2600
mos('pfet_01v8_lvt', 'MLAR', x5, y5, 'ar', 'ar', 'VDD', 'VDD', P_['wlr'], P_['llr'], nf=P_['nflr'])
mos('pfet_01v8_lvt', 'MLBR', x5+300, y5, 'br', 'br', 'VDD', 'VDD', P_['wlr'], P_['llr'], nf=P_['nflr'])
for side, (pos, neg, tail) in enumerate([('ra', 'rb', 'txr'), ('ra', 'rb', 'tyr')]):
    xs = x5 + 600*side
    name = 'XR' if side == 0 else 'YR'
    mos('nfet_01v8_lvt', f'M{name}1', xs, y5+150, 'br', pos, tail, 'VSS', P_['wxr'], P_['lxr'])
    mos('nfet_01v8_lvt', f'M{name}2', xs+150, y5+150, 'ar', neg, tail, 'VSS', P_['wxr'], P_['lxr'])
    nodes = [tail] + [f'{tail}{q}' for q in range(1, P_['ntr'])] + ['VSS']
    for q in range(P_['ntr']):
        mos('nfet_01v8_lvt', f'MT{name}{q}', xs+75, y5+250+100*q, nodes[q], 'vbn', nodes[q+1], 'VSS', P_['wnr'], P_['lnr'])
tap = ['ar'] + [f'tra{q}' for q in range(1, P_['ntap'])] + ['cmr'] + [f'trb{q}' for q in range(1, P_['ntap'])] + ['br']
for q in range(2*P_['ntap']):
    res(f'RT{q}', x5 + 60*(q % 12), y5+800+100*(q // 12), tap[q], tap[q+1], 'VSS', P_['tw'], P_['tl'])
text("Replica transconductor, a 1/30 copy of gm at its current densities. Both pairs see V0 (x = y = V0), so ar - br is the\n"
     "macro's a1 - b1 at full scale times V0/vfs, compression included (192 mV at tt against 188 mV). Tails MTXR0..3,\n"
     "MTYR0..3: four bias units (lvt W 8 / L 1 on vbn) in series, 4.7 uA each against gm's 140 uA. Pairs MXR1/2, MYR1/2:\n"
     "lvt W 8.5 / L 15.5, gm's W/L / 28 at 132 um2 (sigma(Vt) 0.48 mV). Loads MLAR, MLBR: pfet_01v8_lvt W 40 / L 14, 4\n"
     "fingers, gm's W/L / 28 at 560 um2 (sigma(Vt) 0.46 mV): load mismatch moves ar - br directly and so every step of a\n"
     "part alike. RT0..3 (W 0.35 / L 312, about 0.64 MOhm a side) load the diodes as the squarer's 20 kOhm tap loads gm,\n"
     "so G's share of the tap tracks. Long L keeps the area: the W/L ratios and so G follow the corners within 0.6 %.", x5-50, y5-300)

# ---- replica squarer ---------------------------------------------------------------------------
x1, y1 = -700, -1000
mos('nfet_01v8_lvt', 'M1R', x1, y1+200, 'dpr', 'ar', 'sr', 'sr', P_['wr'], P_['lr'])
mos('nfet_01v8_lvt', 'M2R', x1+150, y1+200, 'dpr', 'br', 'sr', 'sr', P_['wr'], P_['lr'])
mos('nfet_01v8_lvt', 'M3RA', x1+300, y1+200, 'dnr', 'cmr', 'sr', 'sr', P_['wr'], P_['lr'])
mos('nfet_01v8_lvt', 'M3RB', x1+450, y1+200, 'dnr', 'cmr', 'sr', 'sr', P_['wr'], P_['lr'])
mos('nfet_01v8_lvt', 'MTR', x1+225, y1+320, 'sr', 'vbsq', 'VSS', 'VSS', P_['wtr'], P_['lr'])
text("M1R, M2R, M3RA, M3RB: replica squarer, nfet_01v8_lvt W 35.3 / L 18, bodies on the source as in the squarer. W/L 1.96\n"
     "against the squarer's 8 (K_r = 0.245 K) sets the step: 0.435 % FS at tt. 635 um2 each (sigma(Vt) 0.22 mV): the\n"
     "replica squarer's share of the step's part-to-part sigma is about 0.8 %. MTR: W 70.6 / L 18 on vbsq, twice M1R as MT is\n"
     "twice M1, so the replica runs at the squarer's Vov0 (26 uA at tt). Its gates see ar, br and the tap cmr, so it squares\n"
     "the same v as the squarer at full scale (96 against 94 mV): both sit equally near M2's cut-off, over every corner.", x1-50, y1+380)

# ---- subtraction: PN mirrors dnr into dpr; PD takes the difference -----------------------------
pf = P_['wpf']; lf = P_['lpf']
mos('pfet_01v8_lvt', 'MPN', x1, y1, 'dnr', 'dnr', 'VDD', 'VDD', pf*P_['npn'], lf, nf=P_['npn'])
mos('pfet_01v8_lvt', 'MPNC', x1+150, y1, 'dpr', 'dnr', 'VDD', 'VDD', pf*P_['npn'], lf, nf=P_['npn'])
mos('pfet_01v8_lvt', 'MPD', x1+300, y1, 'dpr', 'dpr', 'VDD', 'VDD', pf*P_['npd'], lf, nf=P_['npd'])
mos('pfet_01v8_lvt', 'MPDC', x1+450, y1, 'gu', 'dpr', 'VDD', 'VDD', pf*P_['npdc'], lf, nf=P_['npdc'])
text("pfet_01v8_lvt, fingers W 2 / L 16 (lvt: a pfet_01v8 diode takes Vsg 1.3 V and crushes the replica).\n"
     "MPN, MPNC: 24 fingers (768 um2, sigma(Vt) 0.4 mV): MPNC returns I(dnr) into dpr; L 16 raises\n"
     "Vov so that an mV of Vt is a smaller share of the current (the error is multiplied by I(dnr)/I(diff)).\n"
     "MPD: 8 fingers, takes the difference dpr - dnr; 8/24 is about I(diff)/I(dnr), so both diodes sit\n"
     "at one Vsg and MPNC copies at MPN's Vds. MPDC: 4 fingers, half of MPD: 28 ILSB into the unit reference.", x1-50, y1-130)

# ---- unit reference: cascode and nref unit stacks ----------------------------------------------
x2, y2 = 0, -1000
mos('nfet_01v8_lvt', 'MCR', x2, y2-100, 'gu', 'vbnc', 'cr', 'VSS', P_['wc']*P_['nref'], P_['lc'])
for j in range(P_['nref']):
    xx = x2 + 120*j
    stack = ['cr'] + [f'mr{j}_{k}' for k in range(P_['nus'] - 1)] + ['VSS']
    mos('nfet_01v8', f'MURT{j}', xx, y2+150, stack[0], 'gu', stack[1], 'VSS', P_['wu'], P_['lu'])
    for k in range(P_['nus'] - 1):
        mos('nfet_01v8', f'MURB{j:02d}{k}', xx, y2+250+100*k, stack[k+1], 'gu', stack[k+2], 'VSS', P_['wu'], P_['lu'])
text("MURT/MURB: the reference diode, 28 unit stacks (separate instances) under one cascode MCR (lvt W 56 / L 0.5, the\n"
     "units' cascode width times 28, on vbnc): its drain gu is the units' gate, so the reference units sit at the same\n"
     "Vds as the DAC units.", x2, y2+550)

# ---- DAC bits ----------------------------------------------------------------------------------
x3, y3 = -1200, -300
for i in range(5):
    n = 2**i
    yb = y3 + (230 + 100*P_['nus'])*i
    mos('nfet_01v8_lvt', f'MC{i}', x3, yb, f'd{i}', 'vbnc', f'c{i}', 'VSS', P_['wc']*n, P_['lc'])
    mos('nfet_01v8_lvt', f'MSP{i}', x3-150, yb-130, 'sn', f't{i}', f'd{i}', 'VSS', P_['wsw'], P_['lsw'])
    mos('nfet_01v8_lvt', f'MSD{i}', x3+150, yb-130, 'VDD', f'tb{i}', f'd{i}', 'VSS', P_['wsw'], P_['lsw'])
    for j in range(n):
        xx = x3 + 200 + 110*j
        stack = [f'c{i}'] + [f'm{i}_{j}_{k}' for k in range(P_['nus'] - 1)] + ['VSS']
        mos('nfet_01v8', f'MUT{i}_{j}', xx, yb+60, stack[0], 'gu', stack[1], 'VSS', P_['wu'], P_['lu'])
        for k in range(P_['nus'] - 1):
            mos('nfet_01v8', f'MUB{i}{j:02d}{k}', xx, yb+160+100*k, stack[k+1], 'gu', stack[k+2], 'VSS', P_['wu'], P_['lu'])
    text(f"bit {i}: {n} unit stack(s) under cascode MC{i} (lvt W {P_['wc']*n} / L {P_['lc']}); MSP{i} passes to sn when trim{i} = 1, else MSD{i} dumps to VDD", x3-300, yb-200)
text("Unit stack MUT/MUB: four nfet_01v8 W 0.5 / L 20 in series (W 0.5 / L 80, 40 um2; L 20 is the kit's longest bin):\n"
     "74 nA at tt (48 to 93 nA over the corners). Twice the two-device stack's length halves sigma(I)/I, since\n"
     "sigma(Vt)/Vov goes as 1/L at a given current: the 15 -> 16 carry's sigma is 3.1 % of a step (dac_probe, 30 samples).\n"
     "Separate instances, 1-2-4-8-16, so each unit draws its own mismatch; names stay short because show cuts them.\n"
     "MC0..4: one nfet_01v8_lvt a bit, W 2 / L 0.5 per unit, at vbnc. A shared cascode with m copies carries one mismatch\n"
     "draw (8.5 mV at W 0.42 / L 1) into a whole bit through the stack's output conductance, which gave carry steps 6 %\n"
     "off; one device of the bit's full width averages it. W/L 4 a unit puts the stack's top c near 0.45 V, so MUT keeps\n"
     "118 mV over Vdsat at 1.62 V, -20 C. The larger drains sit behind MSP and MSN, which isolate them from outp and outn.\n"
     "MSP/MSD: nfet_01v8_lvt W 1 / L 0.5 switches. On (gate VDD) they follow to d = VDD - Vt, 0.8 V or more at 1.62 V,\n"
     "still 0.3 V above the cascode source; off (gate 0, source at 0.8 V or more) Vgs is below -0.8 V: pA leakage.\n"
     "MSN, MSPO: the shared sign switches (W 2 / L 0.5, up to 31 ILSB): trim5 = 0 joins sn to outn, 1 to outp.", x3-300, y3+2450)
mos('nfet_01v8_lvt', 'MSN', x3-450, y3-130, 'outn', 'tb5', 'sn', 'VSS', P_['wss'], P_['lss'])
mos('nfet_01v8_lvt', 'MSPO', x3-450, y3+100, 'outp', 't5', 'sn', 'VSS', P_['wss'], P_['lss'])

# ---- pin buffers: two inverters a pin -----------------------------------------------------------
x4, y4 = 4000, 500
for i, pin in enumerate(['trim0', 'trim1', 'trim2', 'trim3', 'trim4', 'trim5']):
    yb = y4 + 200*i
    mos('pfet_01v8', f'MIP{i}A', x4, yb-50, f'tb{i}', pin, 'VDD', 'VDD', P_['wlp'], P_['lll'])
    mos('nfet_01v8', f'MIN{i}A', x4, yb+50, f'tb{i}', pin, 'VSS', 'VSS', P_['wln'], P_['lll'])
    mos('pfet_01v8', f'MIP{i}B', x4+200, yb-50, f't{i}', f'tb{i}', 'VDD', 'VDD', P_['wlp'], P_['lll'])
    mos('nfet_01v8', f'MIN{i}B', x4+200, yb+50, f't{i}', f'tb{i}', 'VSS', 'VSS', P_['wln'], P_['lll'])
text("Pin buffers: two static CMOS inverters per trim pin (nfet_01v8 W 0.42, pfet_01v8 W 0.84, L 0.15):\n"
     "tbK = not trimK, tK = trimK, full swing 0 / VDD, no static current. MSPk gate tk, MSDk gate tbk;\n"
     "MSN gate tb5 (positive code: sink from outn), MSPO gate t5.", x4-50, y4-180)

sch.write(sys.argv[1])
