* the same core as one flat extraction, nets named cell_net, devices renumbered, one dummy
.subckt diasquare VDD VSS xp xn vbn vbsq
xcore VDD VSS xp xn vbn vbsq core
.ends
.subckt core VDD VSS xp xn vbn vbsq
X0 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=48.72 ps=344.12 w=11 l=1.4
X1 b1 xp xgp_tx VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=2.35
X2 VSS vbn xgp_tx VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X3 xs1_dp a1 xs1_s xs1_s sky130_fd_pr__nfet_01v8_lvt w=12 l=3
X4 a1 net_n69_65 VSS sky130_fd_pr__res_high_po_2p85 l=89
X5 net_n69_65 xs1_cm VSS sky130_fd_pr__res_high_po_2p85 l=89
X6 xs1_s vbsq VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3
.ends
