* force: the common bench fixture of diasquare (supplies, reference, inputs, trim pins, load).
* Needs the corner's parameters vdd, vcm, cload, iref and rsrc (signoff's header), and the deck's
* xv and yv (differential DC inputs, V), xac and yac (AC magnitudes) and t5..t0 (trim bits, 0 or 1).
* The self-calibration pins are held low, as in operation.
* x = xp - xn and y = yp - yn about vcm; vx and vy also carry the AC and noise excitations.
* The supply is flat in time; its pwl is there for the startup bench to turn into a ramp.
vdd VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss VSS 0 0
iiref VDD iref {iref}
vx vx 0 dc {xv} ac {xac}
vy vy 0 dc {yv} ac {yac}
exp sxp 0 vol='vcm + v(vx)/2'
exn sxn 0 vol='vcm - v(vx)/2'
eyp syp 0 vol='vcm + v(vy)/2'
eyn syn 0 vol='vcm - v(vy)/2'
* driving stage: rsrc a pin, noiseless so that .noise gives the macro's own noise
rsxp sxp xp {rsrc} noisy=0
rsxn sxn xn {rsrc} noisy=0
rsyp syp yp {rsrc} noisy=0
rsyn syn yn {rsrc} noisy=0
vt5 trim5 0 {t5*vdd}
vt4 trim4 0 {t4*vdd}
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}
* self-calibration pins low: comparator off
vcal cal_en 0 0
vaz cmp_az 0 0
vstb cmp_strobe 0 0
clp outp 0 {cload}
cln outn 0 {cload}
xdut VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp_az cmp_strobe cmp
+ diasquare
