* stability: loop gain of the trim DAC's vref loop by double injection at MF's gate
* A series voltage, then a shunt current, at the opened gate: the loop keeps its operating point and
* every load. stability.py moves the gate to its own net in a copy of the cells.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: inputs at common mode, code 0
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice

* loop probe: og is the OTA's side (CC, MIA, MLA), og_mf the gate of MF
vloop xdut.xdac.og xdut.xdac.og_mf dc 0 ac 1
iloop 0 xdut.xdac.og dc 0 ac 0
*-- save only what is measured
.save v(xdut.xdac.og) v(xdut.xdac.og_mf) i(vloop)
*-- control
.control
ac dec 50 1k 1g
let tv = -v(xdut.xdac.og) / v(xdut.xdac.og_mf)

alter vloop acmag = 0
alter iloop acmag = 1
ac dec 50 1k 1g
let ti = -(i(vloop) - 1) / i(vloop)

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tdeg = 180 / pi * cph(tloop)
meas ac t_dc_db find tdb at=1k
meas ac t_dc_deg find tdeg at=1k
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tdeg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
