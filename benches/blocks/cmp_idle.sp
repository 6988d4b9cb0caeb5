* cmp_idle: supply current of the self-calibration comparator when it is off (en, az, strobe low)
*-- force: the macro's outputs at rest
vdd VDD 0 {vdd}
vss VSS 0 0
vsp inp 0 {vdd-0.2}
vsn inn 0 {vdd-0.2}
ven en 0 0
vaz az 0 0
vst strobe 0 0

*-- DUT
xc VDD VSS inp inn en az strobe dec cmp

*-- save only what is measured
.save i(vdd) i(vsp) i(vsn)

*-- control
* An operating point that fails turns into a transient one, so the current is read from a transient.
.control
tran 10n 2u
meas tran iavg avg i(vdd) from=1u to=2u
show m : id > idle_mos.log
meas tran ipin avg i(vsp) from=1u to=2u
let idle_na = -iavg*1e9
let inp_leak_pa = abs(ipin)*1e12
echo "idle_na = $&idle_na"
echo "inp_leak_pa = $&inp_leak_pa"
.endc
.end
