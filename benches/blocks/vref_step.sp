* vref_step: small-signal step of the trim DAC's vref loop, as a check on its phase margin
* vt, the OTA's reference input, is forced to its own operating point and stepped by 2 mV at 1 us;
* R1's top (g) follows through the loop. Prints overshoot_pct of g, and settle_ns to within 2 %.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: inputs at common mode, code 0
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
* the step source joins vt only after the first operating point has given vt's own level
vstep vstep 0 dc 0 pwl(0 0 1 0)
rstep vstep xdut.xdac.vt 1e12
*-- save only what is measured
.save v(xdut.xdac.g) v(xdut.xdac.vt)
*-- control
.control
op
let v0 = v(xdut.xdac.vt)
let v1 = v0 + 2m
set sv0 = "$&v0"
set sv1 = "$&v1"
alter vstep dc = $sv0
alter @vstep[pwl] = [ 0 $sv0 1u $sv0 1.001u $sv1 6u $sv1 ]
alter rstep = 1
tran 1n 6u
let g = v(xdut.xdac.g)
meas tran gbefore avg g from=0.5u to=1u
meas tran gafter avg g from=5u to=6u
meas tran gpeak max g from=1u to=5u
let step = gafter - gbefore
let overshoot_pct = 100 * (gpeak - gafter) / step
let band = gafter - 0.02 * step
meas tran tcross when g=band cross=last
let settle_ns = (tcross - 1u) * 1e9
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
