v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: tail, constant-overdrive squarer-tail and DAC-cascode bias lines from the 20 uA reference.
Supply draw 52.5 uA at every corner (iref 20 + PMOS feed 20 + vbsq line 10 + vbnc 2.5).} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=vbsq}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=vbnc}
T {Reference: low-voltage cascode, self-biased by RC (no extra branch).
iref enters at the cascode gate; vbn is taken below RC, at MC's drain.} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=xr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MR: the unit of the tails (W=8 L=1 lvt, tails are 6 units).
20 uA, Vds held near 0.25 V like the tails' by MC.} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MC W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=xr}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {MC: cascode, twice MR's width so its Vgs sits
close to MR's despite body effect; Vds(MR) = Iref*RC - (Vgs_MC - Vgs_MR).} -20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=RC W=1.41 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l11 lab=VSS}
T {RC: 11.3 kOhm, 20 uA x RC = 0.23 V
sets Vds(MR) at 0.23-0.28 V over corners.} 220 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l12 lab=x2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MC2 W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l18 lab=x2}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l19 lab=VSS}
T {MN2/MC2: exact copy of MR/MC (same unit, same Vds),
so the PMOS feed gets 20 uA without a width ratio.} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP1A W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP1B W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l27 lab=VDD}
T {MP1A/B: PMOS diode, two units of W=8 L=4 (10 uA each).
L=4 for output resistance: the outputs sit 0.3-0.6 V
away from the diode's Vsd.} 380 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP2 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l30 lab=vbsq}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l31 lab=VDD}
T {MP2: one unit, 10 uA into MW and the RB/RX divider.} 780 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=RB W=0.35 L=93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l32 lab=vbsq}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l33 lab=w}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l34 lab=VSS}
T {RB, RX: Vgs multiplier, vbsq = Vgs(MW) * (1 + RB/RX).
The tails sit RB/RX * Vt + (1 + RB/RX) * Vov(MW) above their
threshold, a ratio of like resistors, so the res_high_po
corner drops out. 93/240 sets Vov0 near 138 mV at tt, from
the nonlinearity at ff, 1.98 V, -20 C. The string's 2 uA
is kept small so that MW's current barely moves with R.} 820 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MW W=48 L=3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 lab=vbsq}
C {devices/lab_pin.sym} 780 0 0 0 {name=l36 lab=w}
C {devices/lab_pin.sym} 820 30 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l38 lab=VSS}
T {MW: copy of a squarer tail (W=48 L=3 nf=4 lvt) at 8 uA.
At this density Vov(MW) rises with temperature about as fast
as RB/RX * Vt falls, so Vov0 moves by 3 % or less from -20
to 100 C (W=24 gives +13 %, W=96 -8 %).} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l39 lab=vbsq}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l40 lab=w}
T {C1: ~1.9 pF, across RB and not to VSS. RB*C1 is close to
RX*Cgs(MW), so the divider is flat in frequency and the loop
through MW has one pole (89 degrees; 53 with C1 to VSS).} 1020 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=RX W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l54 lab=w}
C {devices/lab_pin.sym} 650 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 630 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l44 lab=VDD}
T {MP3: quarter unit, ~2.5 uA for vbnc.} 1180 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=MCD W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l45 lab=vbnc}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l46 lab=vbnc}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l48 lab=VSS}
T {MCD: cascode replica, wide at 2.5 uA (near Vt),
source at ~0.35 V so its body effect is the cascode's.} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 50 0 0 {name=RNC W=0.35 L=153 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l51 lab=VSS}
T {RNC: 140 kOhm at 2.5 uA = 0.35 V, the Vds
left for the DAC unit sinks under the cascode.} 1220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l52 lab=vbnc}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l53 lab=VSS}
T {C2: ~0.8 pF, holds vbnc (140 kOhm node)
against the DAC drains' swing.} 1420 -110 0 0 0.2 0.2 {}
