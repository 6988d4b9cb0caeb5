v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: one transconductor of diasquare, used twice (the x-y copy has yp/yn swapped at its instance).
Two nfet_01v8_lvt pairs (x and y) sum their drain currents into two diode-connected pfet_01v8_lvt
loads at a and b, which drive the squarer gates directly: a - b = G*(x + y), G = gm_n/gm_p.
x > 0 lowers b (more current in the load at b), so a - b rises with x + y.
Square-law pairs into square-law diodes: the error of summing two pairs into one diode,
-3(u+w)(u-w)^2/32 in units of the pair overdrive, is symmetric in the two cells and cancels in the
quarter-square difference to fourth order, so the pairs are not degenerated (the dc grid shows it).} -600 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=yp}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=yn}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=a}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=b}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=MLA W=110 L=1.4 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MLB W=110 L=1.4 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}
T {MLA, MLB: diode loads, 140 uA each at rest. W/L 79 puts Vsg - Vt near 0.25 V: loads must stay
square-law over the a - b swing (up to 0.2 V), so not in weak inversion (second review, case 1).
154 um2 each: sigma(Vt) 0.88 mV, the largest part of the a/b offset that sets feedthrough [R7].
gm_p about 1.06 mS against about 1.1 pF on a and b: the a/b pole near 145 MHz at tt through the
500 Ohm sources [R3]. At a given Vsg - Vt the pole goes as 1/L^2 whatever W, and the area as L^2.
nf 12: 9.2 um fingers beside the 9 um pair fingers, interdigitated in two-finger units A B B A.
pfet_01v8_lvt: pfet_01v8 (Vsg 1.2 V) leaves no room at 1.62 V [R1].} 300 -470 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -200 0 0 {name=MX1 W=36 L=2.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l10 lab=xp}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l11 lab=tx}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 0 {name=MX2 W=36 L=2.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l14 lab=xn}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l15 lab=tx}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MY1 W=36 L=2.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l18 lab=yp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l19 lab=ty}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MY2 W=36 L=2.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=yn}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l23 lab=ty}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l24 lab=VSS}
T {MX1/MX2, MY1/MY2: input pairs, 70 uA per device at rest. W/L 15.3 gives Vgs - Vt about 0.17 V,
so +/-150 mV steers each pair to at most 0.6 of its tail. gm_n about 0.72 mS, G about 0.67.
85 um2 each, 0.6 of the first cut's: a pin drives two of them, 0.93 to 0.97 pF, which puts the
pole of the 500 Ohm source near 330 MHz [R12]. No smaller: RL sets the rest of the bandwidth, and
the pairs' share of the a/b offset that sets feedthrough grows as they shrink (sigma(dVt) 0.84 mV
a pair, times G at a/b): over 100 seeds the feedthrough read 3.70 % FS at 67 um2, 3.59 here [R17].
That W/L keeps the first cut's G at L = 2.35: at a shorter L the same W/L gives more G and a
worse grid. nf 4: 9 um fingers, the pairs cross-coupled.} 400 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -50 0 0 {name=MTX W=56 L=1 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l25 lab=tx}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MTY W=56 L=1 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l29 lab=ty}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l32 lab=VSS}
T {MTX, MTY: pair tails, 140 uA each: seven times the bias block's W=8 L=1 unit at 20 uA on vbn.
Vov about 0.13 V against about 0.22 V of Vds at the pair sources (input common mode 0.9 V).
No cascode: no room at 1.62 V [R11]. nf 7: one 8 um finger for each unit.} 300 -60 0 0 0.22 0.22 {}
