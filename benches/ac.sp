* ac: product bandwidth and input capacitance of diasquare
* bw_mhz is taken 3 dB below each path's highest gain, the plateau above the common-mode tap's
* step [R4]; bw_dc_mhz is 3 dB below the 10 kHz gain. cin_ff is the larger of xp's and yp's
* capacitance, from the pin current through rsrc at 10 MHz with the pins driven differentially.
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
.save v(outp) v(outn) v(xdut.xcore.a1) v(xdut.xcore.b1) v(sxp) v(xp) v(syp) v(yp)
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

* pin capacitance of xp
let cpin = imag((v(sxp) - v(xp)) / (@rsxp[resistance] * v(xp))) / (2 * pi * real(frequency))
meas ac cinx find cpin at=10e6
let pkx = gpk - glf
set sbwx = "$&bwx"
set sbwdcx = "$&bwdcx"
set spkx = "$&pkx"
set scinx = "$&cinx"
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

* pin capacitance of yp
let cpin = imag((v(syp) - v(yp)) / (@rsyp[resistance] * v(yp))) / (2 * pi * real(frequency))
meas ac ciny find cpin at=10e6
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
let cinx = $scinx
let cin = cinx
if ciny > cin
  let cin = ciny
end
let cin = cin * 1e15
let cinx = cinx * 1e15
let ciny = ciny * 1e15
let bw = bw / 1e6
let bwdc = bwdc / 1e6
echo "bw_mhz = $&bw"
echo "bw_dc_mhz = $&bwdc"
echo "peak_db = $&pk"
echo "cin_ff = $&cin"
echo "cin_x_ff = $&cinx"
echo "cin_y_ff = $&ciny"
.endc
.end
