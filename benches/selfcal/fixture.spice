* selfcal fixture: the macro with its comparator pins, each logic pin through a kit buffer
* Needs vdd, vcm, cload, iref, rsrc (header), xv and yv (differential DC inputs, V), and the
* buffer inputs d5..d0 (trim code), den (cal_en), daz, dstrobe; dec is cmp after its buffer.
vdd VDD 0 {vdd}
vss VSS 0 0
iiref VDD iref {iref}
vx vx 0 dc {xv}
vy vy 0 dc {yv}
exp sxp 0 vol='vcm + v(vx)/2'
exn sxn 0 vol='vcm - v(vx)/2'
eyp syp 0 vol='vcm + v(vy)/2'
eyn syn 0 vol='vcm - v(vy)/2'

* driving stage, as in the common fixture
rsxp sxp xp {rsrc} noisy=0
rsxn sxn xn {rsrc} noisy=0
rsyp syp yp {rsrc} noisy=0
rsyn syn yn {rsrc} noisy=0
clp outp 0 {cload}
cln outn 0 {cload}

xdut VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp_az cmp_strobe cmp diasquare

* logic pins
xbt5 d5 VSS VSS VDD VDD trim5 sky130_fd_sc_hd__buf_2
xbt4 d4 VSS VSS VDD VDD trim4 sky130_fd_sc_hd__buf_2
xbt3 d3 VSS VSS VDD VDD trim3 sky130_fd_sc_hd__buf_2
xbt2 d2 VSS VSS VDD VDD trim2 sky130_fd_sc_hd__buf_2
xbt1 d1 VSS VSS VDD VDD trim1 sky130_fd_sc_hd__buf_2
xbt0 d0 VSS VSS VDD VDD trim0 sky130_fd_sc_hd__buf_2
xben den VSS VSS VDD VDD cal_en sky130_fd_sc_hd__buf_2
xbaz daz VSS VSS VDD VDD cmp_az sky130_fd_sc_hd__buf_2
xbst dstrobe VSS VSS VDD VDD cmp_strobe sky130_fd_sc_hd__buf_2
xbdec cmp VSS VSS VDD VDD dec sky130_fd_sc_hd__buf_1
