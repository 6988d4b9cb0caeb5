"""Generator of xschem/cmp.sch: places the self-calibration comparator's devices on a grid and names every
pin's net with a label (sizes in P). Usage: python3 xschem/cmp_sch.py xschem/cmp.sch [name=value ...]"""
import sys
from schematic import Schematic

P = dict(
    # input switches, pfet_01v8
    wsw=1.5, wsa=0.42, lsw=0.15,
    # first stage: lvt pair, resistor loads
    w1=3.6, l1=0.15, nf1=1, r1w=1, r1l=7.7,
    # second stage: lvt pair, resistor loads
    w2=8, l2=0.5, r2w=1, r2l=50,
    # offset storage and its slow reset
    wcs=36, rsw=0.35, rsl=510,
    # start of the first auto-zero: fast reset for about 0.45 us after en rises
    wtn=0.42, ltn=2.4, wct=16,
    # integrator: nfet pair, pfet current copiers
    w3=4, l3=8, wc=2, lc=8, wcg=22, wci=12, wcs3=0.42,
    # tails: nfet_01v8 L 2 from the bias diode (W 2 / L 2)
    wb=8, wt1=25.7, wt2=12.7, lt1=0.5, wt3=1.76, lt=2,
    # bias resistor and reference divider
    wen=4, len=0.5,
    rbw=1, rbl=135, rvw=0.35, rtl=26, rml=19, rbtl=29,
    # integrator common mode: pfet_01v8_lvt pair on op, on against cref, its half-current mirrored into the tail
    wqa=2, wqb=4, lq=0.5, wqt=4, wqd=1, wbn=0.69, wbpd=2,
    # latch and logic
    wli=8, lli=1, wlt=2, wln=2, wlp=2, lx=0.3,
    wgn=0.42, wgp=0.84, lg=0.15,
    # az delay, about 12 ns: res_high_po into MIM
    rdw=0.35, rdl=65, wcd=16,
)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = float(v) if '.' in v else int(v)

sch = Schematic("xschem/cmp_sch.py", "VDD VSS inp inn en az strobe dec".split())
lab, mos, res, cap, text = sch.lab, sch.mos, sch.res, sch.cap, sch.text


def inv(name, x, y, a, z, l=P['lg']):
    mos('pfet_01v8_hvt', f'{name}P', x, y-60, z, a, 'VDD', 'VDD', P['wgp'], l)
    mos('nfet_01v8', f'{name}N', x, y+60, z, a, 'VSS', 'VSS', P['wgn'], l)


def nand(name, x, y, a, b, z):
    mos('pfet_01v8_hvt', f'{name}PA', x, y-60, z, a, 'VDD', 'VDD', P['wgp'], P['lg'])
    mos('pfet_01v8_hvt', f'{name}PB', x+100, y-60, z, b, 'VDD', 'VDD', P['wgp'], P['lg'])
    mos('nfet_01v8', f'{name}NA', x, y+60, z, a, f'{name.lower()}s', 'VSS', P['wgn'], P['lg'])
    mos('nfet_01v8', f'{name}NB', x, y+160, f'{name.lower()}s', b, 'VSS', 'VSS', P['wgn'], P['lg'])


def nor3(name, x, y, a, b, c, z):
    mos('pfet_01v8_hvt', f'{name}PA', x, y-260, f'{name.lower()}s', a, 'VDD', 'VDD', P['wgp'], P['lg'])
    mos('pfet_01v8_hvt', f'{name}PB', x, y-160, f'{name.lower()}t', b, f'{name.lower()}s', 'VDD', P['wgp'], P['lg'])
    mos('pfet_01v8_hvt', f'{name}PC', x, y-60, z, c, f'{name.lower()}t', 'VDD', P['wgp'], P['lg'])
    mos('nfet_01v8', f'{name}NA', x, y+60, z, a, 'VSS', 'VSS', P['wgn'], P['lg'])
    mos('nfet_01v8', f'{name}NB', x+100, y+60, z, b, 'VSS', 'VSS', P['wgn'], P['lg'])
    mos('nfet_01v8', f'{name}NC', x+200, y+60, z, c, 'VSS', 'VSS', P['wgn'], P['lg'])


def nor(name, x, y, a, b, z):
    mos('pfet_01v8_hvt', f'{name}PA', x, y-160, f'{name.lower()}s', a, 'VDD', 'VDD', P['wgp'], P['lg'])
    mos('pfet_01v8_hvt', f'{name}PB', x, y-60, z, b, f'{name.lower()}s', 'VDD', P['wgp'], P['lg'])
    mos('nfet_01v8', f'{name}NA', x, y+60, z, a, 'VSS', 'VSS', P['wgn'], P['lg'])
    mos('nfet_01v8', f'{name}NB', x+100, y+60, z, b, 'VSS', 'VSS', P['wgn'], P['lg'])


# ---- control ------------------------------------------------------------------------------------
x0, y0 = -1000, 1200
inv('IE', x0, y0, 'en', 'enb')
res('RD', x0 + 220, y0 - 150, 'az', 'azr', 'VSS', P['rdw'], P['rdl'])
cap('CD', x0 + 220, y0 + 150, 'azr', 'VSS', P['wcd'])
inv('ID1', x0 + 400, y0, 'azr', 'azdb')
inv('ID2', x0 + 550, y0, 'azdb', 'azd')
nand('GS', x0 + 900, y0, 'az', 'azd', 'sampleb')
nand('GT', x0 + 1200, y0, 'en', 'sample', 'storeb')
inv('IS', x0 + 1100, y0 + 400, 'sampleb', 'sample')
inv('IT', x0 + 1400, y0 + 400, 'storeb', 'store')
nor('GL', x0 + 1600, y0, 'az', 'azd', 'selb')
inv('IL', x0 + 1800, y0 + 400, 'selb', 'sel')
nand('GP', x0 + 2000, y0, 'en', 'selb', 'swp')
nand('GA', x0 + 2300, y0, 'en', 'sel', 'swa')
nand('GC', x0 + 2600, y0, 'en', 'strobe', 'clkb')
inv('IC', x0 + 2800, y0 + 400, 'clkb', 'clk')
nor('GY', x0 + 3000, y0, 'enb', 'armb', 'arm')
nor('GZ', x0 + 3200, y0, 'az', 'arm', 'armb')
nor('GW', x0 + 3400, y0, 'armb', 'az', 'firstend')
nor('GX', x0 + 3600, y0, 'firstend', 'firstb', 'first')
nor('GV', x0 + 3800, y0, 'enb', 'first', 'firstb')
nand('GK', x0 + 4000, y0, 'store', 'first', 'copyb')
inv('IK', x0 + 4200, y0 + 400, 'copyb', 'copy')
nand('GR', x0 + 4400, y0, 'sel', 'copyb', 'rstb')
inv('IR', x0 + 4600, y0 + 400, 'rstb', 'rst')
text("Control. store is az with its rising edge delayed by four slow inverters (about 1.5 ns) and its falling edge not:\n"
     "the offset storage closes only after the first stage has settled on its own offset, and opens before the\n"
     "inputs move. sel is az with its falling edge delayed: gp returns to inp only after the storage has let go.\n"
     "Static CMOS, nfet_01v8 W 0.42 and pfet_01v8_hvt W 0.84 at L 0.15, so that the cell leaks little when off.", x0, y0 + 600)

# ---- bias and reference -------------------------------------------------------------------------
xb, yb = -1000, -400
mos('pfet_01v8_hvt', 'MBE', xb, yb, 'rb', 'enb', 'VDD', 'VDD', P['wen'], P['len'])
res('RB', xb + 20, yb + 150, 'rb', 'nb', 'VSS', P['rbw'], P['rbl'])
mos('nfet_01v8', 'MB', xb, yb + 300, 'nb', 'nb', 'VSS', 'VSS', P['wb'], P['lt'])
mos('nfet_01v8', 'MBO', xb + 200, yb + 300, 'nb', 'enb', 'VSS', 'VSS', P['wgn'], P['lg'])
mos('pfet_01v8_hvt', 'MVE', xb + 400, yb, 'vt', 'enb', 'VDD', 'VDD', P['wen'], P['len'])
res('RVT', xb + 420, yb + 150, 'vt', 'vref', 'VSS', P['rvw'], P['rtl'])
res('RVM', xb + 420, yb + 300, 'vref', 'cref', 'VSS', P['rvw'], P['rml'])
res('RVB', xb + 420, yb + 450, 'cref', 'VSS', 'VSS', P['rvw'], P['rbtl'])
mos('nfet_01v8', 'MBN', xb + 200, yb + 600, 'pb', 'nb', 'VSS', 'VSS', P['wbn'], P['lt'])
mos('pfet_01v8', 'MBP', xb + 200, yb + 750, 'pb', 'pb', 'VDD', 'VDD', P['wbpd'], P['lt'])
mos('pfet_01v8', 'MBQ', xb + 400, yb + 750, 'pb', 'en', 'VDD', 'VDD', P['wgn'], P['lg'])
text("Bias: RB into the diode MB, about 24 uA at tt, switched by MBE; MBO holds nb at VSS when off so that every tail\n"
     "is off. vref, 0.65 VDD from RVT and RVB, is the integrator's input common mode.", xb, yb - 200)

# ---- input switches and first stage -------------------------------------------------------------
xi, yi = 0, -400
mos('pfet_01v8', 'MSP', xi, yi, 'gp', 'swp', 'inp', 'VDD', P['wsw'], P['lsw'])
mos('pfet_01v8', 'MSA', xi + 200, yi, 'gp', 'swa', 'inn', 'VDD', P['wsa'], P['lsw'])
mos('pfet_01v8', 'MSN', xi + 400, yi, 'gn', 'enb', 'inn', 'VDD', P['wsw'], P['lsw'])
res('R1P', xi + 20, yi + 200, 'VDD', 'a1p', 'VSS', P['r1w'], P['r1l'])
res('R1N', xi + 220, yi + 200, 'VDD', 'a1n', 'VSS', P['r1w'], P['r1l'])
mos('nfet_01v8_lvt', 'M1', xi, yi + 400, 'a1n', 'gp', 't1', 'VSS', P['w1'], P['l1'], nf=P['nf1'])
mos('nfet_01v8_lvt', 'M2', xi + 200, yi + 400, 'a1p', 'gn', 't1', 'VSS', P['w1'], P['l1'], nf=P['nf1'])
mos('nfet_01v8', 'MT1', xi + 100, yi + 600, 't1', 'nb', 'VSS', 'VSS', P['wt1'], P['lt1'], nf=2)
res('R2P', xi + 420, yi + 200, 'VDD', 'b1p', 'VSS', P['r2w'], P['r2l'])
res('R2N', xi + 620, yi + 200, 'VDD', 'b1n', 'VSS', P['r2w'], P['r2l'])
mos('nfet_01v8_lvt', 'M3', xi + 400, yi + 400, 'b1n', 'a1p', 't2', 'VSS', P['w2'], P['l2'])
mos('nfet_01v8_lvt', 'M4', xi + 600, yi + 400, 'b1p', 'a1n', 't2', 'VSS', P['w2'], P['l2'])
mos('nfet_01v8', 'MT2', xi + 500, yi + 600, 't2', 'nb', 'VSS', 'VSS', P['wt2'], P['lt1'])

# ---- offset storage with its slow reset ---------------------------------------------------------
xs, ys = 900, -400
cap('CSP', xs, ys, 'b1p', 'qp', P['wcs'])
cap('CSN', xs + 200, ys, 'b1n', 'qn', P['wcs'])
mos('pfet_01v8', 'MQP', xs, ys + 200, 'qp', 'storeb', 'rqp', 'VDD', P['wgn'], P['lg'])
mos('pfet_01v8', 'MQN', xs + 200, ys + 200, 'qn', 'storeb', 'rqn', 'VDD', P['wgn'], P['lg'])
res('RQP', xs + 20, ys + 400, 'rqp', 'vref', 'VSS', P['rsw'], P['rsl'])
res('RQN', xs + 220, ys + 400, 'rqn', 'vref', 'VSS', P['rsw'], P['rsl'])

# fast reset at the start: the timer holds fast high for about 0.45 us after en rises
mos('pfet_01v8', 'MTP', xs + 400, ys, 'tn', 'en', 'VDD', 'VDD', P['wgn'], P['lg'])
mos('nfet_01v8', 'MTN', xs + 400, ys + 200, 'tn', 'nb', 'VSS', 'VSS', P['wtn'], P['ltn'])
cap('CT', xs + 600, ys + 200, 'tn', 'VSS', P['wct'])
nand('GF', xs + 400, ys + 500, 'en', 'tn', 'fastb')
inv('IF', xs + 600, ys + 800, 'fastb', 'fast')
mos('pfet_01v8', 'MFP', xs, ys + 600, 'qp', 'storeb', 'fqp', 'VDD', P['wgn'], P['lg'])
mos('pfet_01v8', 'MFN', xs + 200, ys + 600, 'qn', 'storeb', 'fqn', 'VDD', P['wgn'], P['lg'])
mos('pfet_01v8', 'MGP', xs, ys + 750, 'fqp', 'fastb', 'vref', 'VDD', P['wgn'], P['lg'])
mos('pfet_01v8', 'MGN', xs + 200, ys + 750, 'fqn', 'fastb', 'vref', 'VDD', P['wgn'], P['lg'])

# ---- integrator: pair into held current copiers -------------------------------------------------
xg, yg = 1400, -400
mos('pfet_01v8_lvt', 'MCP', xg, yg, 'on', 'gcn', 'VDD', 'VDD', P['wc'], P['lc'])
mos('pfet_01v8_lvt', 'MCN', xg + 200, yg, 'op', 'gcp', 'VDD', 'VDD', P['wc'], P['lc'])
mos('pfet_01v8', 'MKP', xg, yg + 150, 'gcn', 'copyb', 'on', 'VDD', P['wcs3'], P['lg'])
mos('pfet_01v8', 'MKN', xg + 200, yg + 150, 'gcp', 'copyb', 'op', 'VDD', P['wcs3'], P['lg'])
mos('nfet_01v8', 'MKPN', xg - 200, yg + 150, 'gcn', 'copy', 'on', 'VSS', P['wcs3'], P['lg'])
mos('nfet_01v8', 'MKNN', xg - 200, yg + 300, 'gcp', 'copy', 'op', 'VSS', P['wcs3'], P['lg'])
cap('CGN', xg + 400, yg, 'VDD', 'gcn', P['wcg'])
cap('CGP', xg + 600, yg, 'VDD', 'gcp', P['wcg'])
cap('CIN', xg + 400, yg + 300, 'on', 'VSS', P['wci'])
cap('CIP', xg + 600, yg + 300, 'op', 'VSS', P['wci'])
mos('nfet_01v8', 'MRS', xg + 800, yg + 300, 'op', 'rst', 'on', 'VSS', P['wgn'], P['lg'])
mos('pfet_01v8', 'MRSP', xg + 800, yg + 500, 'op', 'rstb', 'on', 'VDD', P['wgp'], P['lg'])
mos('nfet_01v8', 'M5', xg, yg + 400, 'on', 'qp', 't3', 'VSS', P['w3'], P['l3'])
mos('nfet_01v8', 'M6', xg + 200, yg + 400, 'op', 'qn', 't3', 'VSS', P['w3'], P['l3'])
mos('nfet_01v8', 'MT3', xg + 100, yg + 600, 't3', 'cb', 'VSS', 'VSS', P['wt3'], P['lt'])
mos('pfet_01v8', 'MQT', xg + 1000, yg, 'cs', 'pb', 'VDD', 'VDD', P['wqt'], P['lt'])
mos('pfet_01v8_lvt', 'MQA', xg + 900, yg + 150, 'VSS', 'op', 'cs', 'VDD', P['wqa'], P['lq'])
mos('pfet_01v8_lvt', 'MQB', xg + 1100, yg + 150, 'VSS', 'on', 'cs', 'VDD', P['wqa'], P['lq'])
mos('pfet_01v8_lvt', 'MQR', xg + 1300, yg + 150, 'cb', 'cref', 'cs', 'VDD', P['wqb'], P['lq'])
mos('nfet_01v8', 'MQD', xg + 1300, yg + 400, 'cb', 'cb', 'VSS', 'VSS', P['wqd'], P['lt'])

# ---- latch: StrongARM on the integrator, buffered into a NOR set-reset holding dec ------------------------------
xl, yl = 3200, -400
mos('pfet_01v8', 'MLX', xl, yl, 'x1', 'clk', 'VDD', 'VDD', P['wlp'], P['lg'])
mos('pfet_01v8', 'MLY', xl + 200, yl, 'x2', 'clk', 'VDD', 'VDD', P['wlp'], P['lg'])
mos('pfet_01v8', 'MLA', xl + 400, yl, 'y1', 'clk', 'VDD', 'VDD', P['wlp'], P['lg'])
mos('pfet_01v8', 'MLB', xl + 600, yl, 'y2', 'clk', 'VDD', 'VDD', P['wlp'], P['lg'])
mos('pfet_01v8', 'MLC', xl + 400, yl + 150, 'y1', 'y2', 'VDD', 'VDD', P['wlp'], P['lx'])
mos('pfet_01v8', 'MLD', xl + 600, yl + 150, 'y2', 'y1', 'VDD', 'VDD', P['wlp'], P['lx'])
mos('nfet_01v8', 'MLE', xl + 400, yl + 300, 'y1', 'y2', 'x1', 'VSS', P['wln'], P['lx'])
mos('nfet_01v8', 'MLF', xl + 600, yl + 300, 'y2', 'y1', 'x2', 'VSS', P['wln'], P['lx'])
mos('nfet_01v8_lvt', 'MLP', xl, yl + 450, 'x1', 'op', 'tl', 'VSS', P['wli'], P['lli'])
mos('nfet_01v8_lvt', 'MLN', xl + 200, yl + 450, 'x2', 'on', 'tl', 'VSS', P['wli'], P['lli'])
mos('nfet_01v8', 'MLT', xl + 100, yl + 600, 'tl', 'clk', 'VSS', 'VSS', P['wlt'], P['lg'])
inv('IY1', xl + 800, yl, 'y1', 'w1')
inv('IY2', xl + 800, yl + 400, 'y2', 'w2')
nor3('GQ', xl + 1000, yl + 200, 'w2', 'qb', 'enb', 'q')
nor('GB', xl + 1000, yl + 700, 'w1', 'q', 'qb')
inv('IQ1', xl + 1300, yl, 'q', 'decb')
inv('IQ2', xl + 1500, yl, 'decb', 'dec')

sch.write(sys.argv[1])
