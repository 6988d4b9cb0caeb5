* ac: product bandwidth of diasquare, AC on x with y at +150 mV DC, then on y with x at +150 mV DC
* bw_mhz: the lower of the two -3 dB points, each taken 3 dB below that path's highest gain (the
* plateau above the common-mode tap's step, [R4]); bw_dc_mhz: 3 dB below the 10 kHz gain;
* peak_db: the highest gain over the 10 kHz gain (the step), the worse path.
* ab_pole_mhz: -3 dB of a1 - b1, the x+y transconductor's output, with x driven [R3].
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters
* path: 1 drives AC on x (y at full scale), 0 on y (x at full scale)
.param path=1
.param xv={(1-path)*vfs} yv={path*vfs} xac={path} yac={1-path} t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- save only what is measured
.save v(outp) v(outn) v(xdut.xcore.a1) v(xdut.xcore.b1)
*-- control
.control
ac dec 40 10e3 10e9
let vdb = db(v(outp) - v(outn))
meas ac glf find vdb at=10e3
meas ac gpk max vdb
let tpk = gpk - 3
let tlf = glf - 3
meas ac bwx when vdb=tpk fall=1
meas ac bwdcx when vdb=tlf fall=1
let vabdb = db(v(xdut.xcore.a1) - v(xdut.xcore.b1))
meas ac gab find vabdb at=10e3
let tab = gab - 3
meas ac fab when vabdb=tab fall=1
let abpole = fab / 1e6
echo "ab_pole_mhz = $&abpole"
let pkx = gpk - glf
set sbwx = "$&bwx"
set sbwdcx = "$&bwdcx"
set spkx = "$&pkx"
alterparam path=0
reset
ac dec 40 10e3 10e9
let vdb = db(v(outp) - v(outn))
meas ac glf find vdb at=10e3
meas ac gpk max vdb
let tpk = gpk - 3
let tlf = glf - 3
meas ac bwy when vdb=tpk fall=1
meas ac bwdcy when vdb=tlf fall=1
let pky = gpk - glf
let bw = $sbwx
let bwdc = $sbwdcx
let pk = $spkx
if bwy < bw
  let bw = bwy
end
if bwdcy < bwdc
  let bwdc = bwdcy
end
if pky > pk
  let pk = pky
end
let bw = bw / 1e6
let bwdc = bwdc / 1e6
echo "bw_mhz = $&bw"
echo "bw_dc_mhz = $&bwdc"
echo "peak_db = $&pk"
.endc
.end
