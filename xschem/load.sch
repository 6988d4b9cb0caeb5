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
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R1 W=5.73 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -160 0 0 {name=R2 W=5.73 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 lab=VSS}
T {RL = 2.72 kOhm each (W 5.73 x L 48 um, 275 um2).
FS = IT*RL*(vmax/Vov0)^2/2: about 46 mV at tt.
Output pole RL*(200 fF + about 75 fF of drains, DAC and wiring): about 210 MHz, set against the
a/b pole for the bandwidth row at ss_hot (3.0 kOhm gave 95 MHz there). The offset and trim in % FS
do not depend on RL's value. 275 um2 is under the plan's 300 um2 [R5]: sigma(dR/R) of the pair
0.18 %, which is IT*dRL, about 1 % FS of offset (1 sigma), trimmed with the rest.
Output common mode VDD - IT*RL: 1.47 V at tt, >= 1.0 V at ss_cold / sf_cold,
which keeps M1-M3 of both squarers saturated.} 280 -240 0 0 0.25 0.25 {}
