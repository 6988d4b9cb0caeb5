v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squarer: saturation-MOS squarer of diasquare, used twice. M1/M2 (gates a, b) and M3 (twice their size,
gate at the a/b common mode cm) share one source s and one tail. With v = (a - b)/2, K = uCox*W/L of M1
and u = cm - s - Vt:  I1 + I2 = K(u^2 + v^2),  I3 = K u^2,  IT = K(2u^2 + v^2), so
dp - dn = I(M1+M2) - I(M3) = K*v^2, whatever IT and the tail's output resistance.
Exact while M2 conducts: v < 0.82*Vov0, Vov0 = sqrt(IT/2K); here vmax/Vov0 is about 0.65.
Bodies are tied to s (an isolated p-well in deep n-well when drawn) so no body effect bends the law [R1].} -600 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=b}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=dp}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=dn}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vbsq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=M1 W=24 L=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l3 lab=s}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l4 lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 0 {name=M2 W=24 L=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l7 lab=s}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l8 lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=M3A W=24 L=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=cm}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l11 lab=s}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l12 lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M3B W=24 L=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l13 lab=dn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=cm}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l15 lab=s}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=s}
T {M1, M2, M3A+M3B: W 24 / L 3 units, 72 um2 each: sigma(Vt) 0.65 mV (M1-M2 adds to the a/b offset
that sets feedthrough [R7]; M3 against M1+M2 sets untrimmed offset [R5]). M3 is two separate unit
instances so that it mismatches as drawn. L = 3 um: long enough for square law at Vov0 0.15 V.
About 27 uA per unit at rest; K about 2.2 mA/V^2.} 400 -360 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MT W=48 L=3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l17 lab=s}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l18 lab=vbsq}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l20 lab=VSS}
T {MT: the tail, twice the matched pair's size (W 48 / L 3) on the constant-overdrive line vbsq:
IT = 2*K*Vov0^2, about 110 uA at tt, in proportion to K [R6, R8]. Its Vds (s) falls to about 0.1 V
at ss_cold / sf_cold, where it may leave saturation: dp - dn does not depend on IT.} 100 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} -300 -50 0 0 {name=RA W=2.85 L=178 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} -300 -20 0 0 {name=l22 lab=cm}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 -50 0 0 {name=RB W=2.85 L=178 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -80 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l25 lab=cm}
C {devices/lab_pin.sym} -170 -50 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=CCM model=cap_mim_m3_1 W=16 L=16 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l27 lab=cm}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l28 lab=VSS}
T {RA, RB: the common-mode tap for M3, 20 kOhm each (W 2.85 / L 178, 508 um2) [R4]. 20 kOhm loads the
diode nodes by 1/R = 0.05 mS against gm_p 0.9 mS. Area: a mismatch dR/R moves cm by dR/R*(a - b)/4,
a term linear in v (feedthrough) of 1.5*dR/R of FS at full scale; 508 um2 holds it near 0.2 % FS.
CCM: 1.07 pF (cap_mim_m3_1, 2 x 16 x 16 um, beside the tap when drawn). It sets the tap's pole
near 10 MHz, where the step of the diode loads' common-mode term (cm held still) and the pull of
M3's own 0.7 pF of gate capacitance toward s (cm follows s) nearly cancel: the product rises by
0.8 to 2.7 dB over the corners and stays flat to the a/b pole. Bandwidth 115 to 131 MHz with 40 fF of
wire on each output. With no CCM the product fell into a notch near 30 MHz (design failures, the first
entry); 4.2 pF held cm still from 4 MHz, the +3.3 dB shelf started the roll-off early and left
100.2 MHz at ss_hot. The price is the tap's noise above the old 4 MHz pole: 90 nV/rtHz at 10 MHz at tt
against 59. The step is high-pass and does not bias the correlator's mean [R4].} 100 -100 0 0 0.22 0.22 {}
