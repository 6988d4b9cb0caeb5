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
vcal cal_en 0 0
vaz cmp_az 0 0
vstb cmp_strobe 0 0
xdut VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp_az cmp_strobe cmp
+ diasquare

*-- code sequence
* The code steps every 1 us through 0 16 0 -16 0 15 16 15 -15 -16 -15 31 0 -31 0: the 16-code
* steps of the search's first bit, the major carry 15 -> 16 both ways and both signs, and the
* largest steps (a sign flip, 31 codes to 0) that start a calibration. Edges take 200 ps.
* Each step has 1 us because the output keeps a slow tail near a quarter LSB at the hot corners, so
* a shorter slot reads the final level early and the settling time short.
.param r=200p
vt5 trim5 0 pwl(0 0  3u 0 {3u+r} {vdd}  4u {vdd} {4u+r} 0  8u 0 {8u+r} {vdd}  11u {vdd} {11u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)
vt4 trim4 0 pwl(0 0  1u 0 {1u+r} {vdd}  2u {vdd} {2u+r} 0  3u 0 {3u+r} {vdd}  4u {vdd} {4u+r} 0  6u 0 {6u+r} {vdd}  7u {vdd} {7u+r} 0  9u 0 {9u+r} {vdd}  10u {vdd} {10u+r} 0  11u 0 {11u+r} {vdd}  12u {vdd} {12u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)
vt3 trim3 0 pwl(0 0  5u 0 {5u+r} {vdd}  6u {vdd} {6u+r} 0  7u 0 {7u+r} {vdd}  9u {vdd} {9u+r} 0  10u 0 {10u+r} {vdd}  12u {vdd} {12u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)
vt2 trim2 0 pwl(0 0  5u 0 {5u+r} {vdd}  6u {vdd} {6u+r} 0  7u 0 {7u+r} {vdd}  9u {vdd} {9u+r} 0  10u 0 {10u+r} {vdd}  12u {vdd} {12u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)
vt1 trim1 0 pwl(0 0  5u 0 {5u+r} {vdd}  6u {vdd} {6u+r} 0  7u 0 {7u+r} {vdd}  9u {vdd} {9u+r} 0  10u 0 {10u+r} {vdd}  12u {vdd} {12u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)
vt0 trim0 0 pwl(0 0  5u 0 {5u+r} {vdd}  6u {vdd} {6u+r} 0  7u 0 {7u+r} {vdd}  9u {vdd} {9u+r} 0  10u 0 {10u+r} {vdd}  12u {vdd} {12u+r} 0  13u 0 {13u+r} {vdd}  14u {vdd} {14u+r} 0)

.save v(outp) v(outn)
.control
tran 100p 15u
let vo = v(outp) - v(outn)

* LSB from the 16-code levels
meas tran vp16 avg vo from=1.9u to=1.995u
meas tran vm16 avg vo from=3.9u to=3.995u
let lsb = (vp16 - vm16)/32
let band = lsb/4
let lsb_uv = lsb*1e6
echo "lsb_uv = $&lsb_uv"

* settling of each step to a quarter LSB
* Each step's final level is Vout's mean over the last 50 ns of its slot, and its settling time is
* the last time that |Vout - final| falls through the band.
let edge = 0
foreach step p16 z16 m16 zm16 p15 carry_up carry_down flip_m15 carry_neg_up carry_neg_down flip_p31 z31 m31 zm31
  let edge = edge + 1u
  let from = edge + 945n
  let to = edge + 995n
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
