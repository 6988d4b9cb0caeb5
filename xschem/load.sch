v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load: the differential output load of diasquare. Each output carries half of each squarer's drain
current (dn1 + dp2 on outp, dp1 + dn2 on outn), IT in all at rest, so Vout = RL*K*(v1^2 - v2^2).
Drives the next stage's 200 fF integrator input.} -420 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -190 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -130 0 0 {name=p4 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R1 W=9.5 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -160 0 0 {name=R2 W=9.5 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 lab=VSS}
T {RL = 2.03 kOhm each at tt, heads included (W 9.5 x L 58 um, 551 um2).
FS = IT*RL*(vmax/Vov0)^2/2: about 34 mV at tt. The offset and trim in % FS do not depend on RL.
Output pole RL*(200 fF + about 100 fF of drains, DAC, wiring and RL's own poly): near 260 MHz at tt.
It sets the bandwidth with the a/b pole, and RL is the one free term: 2.79 kOhm (the first cut)
gave 92 MHz at ss_hot with the 500 Ohm sources, 2.03 kOhm gives 106.5 [R12].
551 um2, twice the first cut, for the trim range [R15]: sigma(dR/R) of the pair 0.12 %, which
as IT*dRL is about 1 % FS of offset at sf_cold (1.5 % at 275 um2). More buys little because the
squarers dominate: 4x the area lowers the untrimmed sigma at sf_cold by 2.6 % and, through the
RL it takes to hold the bandwidth, costs 9 % of FS. Each 275 um2 adds about 15 fF on each output.
Output common mode VDD - IT*RL: 1.62 V at tt, which keeps M1-M3 of both squarers saturated.} 280 -240 0 0 0.25 0.25 {}
