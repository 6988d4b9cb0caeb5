* power: supply power of diasquare at rest (inputs at common mode, code 0), from a transient
* An operating point that fails turns silently into a transient one, so the idle current is taken
* from a transient. power_mw counts the 20 uA reference, which comes from the same supply.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- save only what is measured
.save i(vdd) v(VDD)
*-- control
.control
tran 1n 2u
meas tran iavg avg i(vdd) from=1u to=2u
meas tran vavg avg v(VDD) from=1u to=2u
let power_mw = -iavg * vavg * 1e3
let idd_ua = -iavg * 1e6
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"

* device currents at the end of the run, for power_post.py's block shares
show m : id > power_mos.log
show r : i > power_res.log
show q : ie > power_bjt.log
.endc
.end
