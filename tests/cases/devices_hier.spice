* a two-level cell in the macro's hierarchy: a top, a core holding one gm and one squarer
.subckt diasquare VDD VSS xp xn vbn vbsq
xcore VDD VSS xp xn vbn vbsq core
.ends
.subckt core VDD VSS xp xn vbn vbsq
xgp VDD VSS xp xn a1 b1 vbn gm
xs1 VSS a1 b1 vbsq squarer
.ends
.subckt gm VDD VSS xp xn a b vbn
XMLA a a VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.4 W=110 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
XMX1 b xp tx VSS sky130_fd_pr__nfet_01v8_lvt L=2.35 W=36 nf=4
XMTX tx vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=56 nf=7
.ends
.subckt squarer VSS a b vbsq
XM1 dp a s s sky130_fd_pr__nfet_01v8_lvt L=3 W=24 nf=2
XRA a cm VSS sky130_fd_pr__res_high_po W=2.85 L=178
XMT s vbsq VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=48 nf=4
.ends
