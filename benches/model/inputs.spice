* model: the block runs' sources (supply, reference, inputs through rsrc), as benches/force.spice
* Needs the corner's vdd, vcm, iref and rsrc, and the deck's xv, yv, xac, yac. ey adds ydir*x to y,
* so one dc sweep of vx runs a diagonal (ydir = 1 for x = y, -1 for x = -y, 0 for y alone).
vdd VDD 0 dc {vdd}
vss VSS 0 0
iiref VDD iref {iref}
vx vx 0 dc {xv} ac {xac}
ey vyd 0 vx 0 {ydir}
vy vy vyd dc {yv} ac {yac}
exp sxp 0 vol='vcm + v(vx)/2'
exn sxn 0 vol='vcm - v(vx)/2'
eyp syp 0 vol='vcm + v(vy)/2'
eyn syn 0 vol='vcm - v(vy)/2'
rsxp sxp xp {rsrc} noisy=0
rsxn sxn xn {rsrc} noisy=0
rsyp syp yp {rsrc} noisy=0
rsyn syn yn {rsrc} noisy=0
