* startup: diasquare from power-up to rest. The supply and the reference ramp from 0 in 1 us; after
* 20 us the output and the supply current must be those of the operating point (the self-biased
* reference and the trim DAC's vref loop must leave no stuck or ringing state).
* Prints startup_vout_err_mv (|Vout(20 us) - Vout(op)|), startup_idd_err_pct, and
* ripple_uv (peak-to-peak Vout over the last 5 us).
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: inputs at common mode, code 0
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- control
.control
op
let vop = v(outp) - v(outn)
let iop = -i(vdd)
set svop = "$&vop"
set siop = "$&iop"
let vd = v(VDD)
set svd = "$&vd"
alter @vdd[pwl] = [ 0 0 1u $svd ]
tran 10n 20u uic
let vo = v(outp) - v(outn)
let vsup = v(VDD)
meas tran vend avg vo from=19u to=20u
meas tran iend avg i(vdd) from=19u to=20u
meas tran vpp pp vo from=15u to=20u
let verr = abs(vend - $svop) * 1e3
let ierr = abs(-iend - $siop) / $siop * 100
let ripple = vpp * 1e6
echo "startup_vout_err_mv = $&verr"
echo "startup_idd_err_pct = $&ierr"
echo "ripple_uv = $&ripple"
.endc
.end
