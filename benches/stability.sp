* stability: loop gain of the trim DAC's bandgap loop by double injection at its PMOS gates
* A series voltage, then a shunt current, at the opened gate: the loop keeps its operating point and
* every load. stability.py moves the gates to their own net in a copy of the cells.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: inputs at common mode, code 0
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice

* loop probe: pg is the OTA's side (CC, MIA, MLAC), pg_mb the gates of the bandgap's sources
vloop xdut.xdac.pg xdut.xdac.pg_mb dc 0 ac 1
iloop 0 xdut.xdac.pg dc 0 ac 0
*-- save only what is measured
.save v(xdut.xdac.pg) v(xdut.xdac.pg_mb) i(vloop)
*-- control
.control
ac dec 50 1 1g
let tv = -v(xdut.xdac.pg) / v(xdut.xdac.pg_mb)

alter vloop acmag = 0
alter iloop acmag = 1
ac dec 50 1 1g
let ti = -(i(vloop) - 1) / i(vloop)

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tdeg = 180 / pi * cph(tloop)
meas ac t_dc_db find tdb at=1
meas ac t_dc_deg find tdeg at=1
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tdeg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
