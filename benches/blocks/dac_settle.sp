* dac_settle: the macro's output after the trim code's worst steps, for the trim logic's wait
*-- include
.include spice/core.spice
.include spice/diasquare.spice

*-- fixture
* benches/force.spice with the trim pins on PWL sources; each pin edge takes 200 ps
vdd VDD 0 {vdd}
vss VSS 0 0
iiref VDD iref {iref}
vxp xp0 0 {vcm}
vxn xn0 0 {vcm}
vyp yp0 0 {vcm}
vyn yn0 0 {vcm}
rsxp xp0 xp {rsrc} noisy=0
rsxn xn0 xn {rsrc} noisy=0
rsyp yp0 yp {rsrc} noisy=0
rsyn yn0 yn {rsrc} noisy=0
clp outp 0 {cload}
cln outn 0 {cload}
xdut VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 diasquare

*-- code sequence
* The code steps every 500 ns through 0 16 0 -16 0 15 16 15 -15 -16 -15 31 0 -31 0: the 16-code
* steps of the search's first bit, the major carry 15 -> 16 both ways and both signs, and the
* largest steps (a sign flip, 31 codes to 0) that start a calibration. Edges take 200 ps.
.param r=200p
vt5 trim5 0 pwl(0 0  1500n 0 {1500n+r} {vdd}  2000n {vdd} {2000n+r} 0  4000n 0 {4000n+r} {vdd}  5500n {vdd} {5500n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)
vt4 trim4 0 pwl(0 0  500n 0 {500n+r} {vdd}  1000n {vdd} {1000n+r} 0  1500n 0 {1500n+r} {vdd}  2000n {vdd} {2000n+r} 0  3000n 0 {3000n+r} {vdd}  3500n {vdd} {3500n+r} 0  4500n 0 {4500n+r} {vdd}  5000n {vdd} {5000n+r} 0  5500n 0 {5500n+r} {vdd}  6000n {vdd} {6000n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)
vt3 trim3 0 pwl(0 0  2500n 0 {2500n+r} {vdd}  3000n {vdd} {3000n+r} 0  3500n 0 {3500n+r} {vdd}  4500n {vdd} {4500n+r} 0  5000n 0 {5000n+r} {vdd}  6000n {vdd} {6000n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)
vt2 trim2 0 pwl(0 0  2500n 0 {2500n+r} {vdd}  3000n {vdd} {3000n+r} 0  3500n 0 {3500n+r} {vdd}  4500n {vdd} {4500n+r} 0  5000n 0 {5000n+r} {vdd}  6000n {vdd} {6000n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)
vt1 trim1 0 pwl(0 0  2500n 0 {2500n+r} {vdd}  3000n {vdd} {3000n+r} 0  3500n 0 {3500n+r} {vdd}  4500n {vdd} {4500n+r} 0  5000n 0 {5000n+r} {vdd}  6000n {vdd} {6000n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)
vt0 trim0 0 pwl(0 0  2500n 0 {2500n+r} {vdd}  3000n {vdd} {3000n+r} 0  3500n 0 {3500n+r} {vdd}  4500n {vdd} {4500n+r} 0  5000n 0 {5000n+r} {vdd}  6000n {vdd} {6000n+r} 0  6500n 0 {6500n+r} {vdd}  7000n {vdd} {7000n+r} 0)

.save v(outp) v(outn)
.control
tran 100p 7500n
let vo = v(outp) - v(outn)

* LSB from the 16-code levels
meas tran vp16 avg vo from=900n to=995n
meas tran vm16 avg vo from=1900n to=1995n
let lsb = (vp16 - vm16)/32
let band = lsb/4
let lsb_uv = lsb*1e6
echo "lsb_uv = $&lsb_uv"

* settling of each step to a quarter LSB
* Each step's final level is Vout's mean over the last 50 ns of its slot, and its settling time is
* the last time that |Vout - final| falls through the band.
let edge = 0
foreach step p16 z16 m16 zm16 p15 carry_up carry_down flip_m15 carry_neg_up carry_neg_down flip_p31 z31 m31 zm31
  let edge = edge + 500n
  let from = edge + 445n
  let to = edge + 495n
  set sedge = "$&edge"
  set sfrom = "$&from"
  set sto = "$&to"
  meas tran vfinal avg vo from=$sfrom to=$sto
  let err = abs(vo - vfinal)
  meas tran tlast when err=band fall=last from=$sedge to=$sto
  let settle = (tlast - edge)*1e9
  let s_$step = settle
  echo "settle_{$step}_ns = $&settle"
end

* worst of the search's steps, and of the steps that start a calibration
let search = max(max(max(s_p16, s_z16), max(s_m16, s_zm16)), max(max(s_carry_up, s_carry_down), max(s_carry_neg_up, s_carry_neg_down)))
let start = max(max(s_flip_m15, s_flip_p31), max(s_z31, s_zm31))
echo "settle_search_ns = $&search"
echo "settle_start_ns = $&start"
.endc
.end
