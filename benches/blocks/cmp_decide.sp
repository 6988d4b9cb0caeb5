* cmp_decide: the comparator's decisions on a quarter-LSB input, their delay and the error of the decision in progress
*-- parameters
* q is a quarter LSB of the smallest full scale (22.2 mV at ff_hot), 0.1 % FS; the other corners see less
* than their own quarter LSB. Timing as cmp_offset: trim_ctrl's NAZ, NS, NI at 8 ns.
.param tck=8n naz=640 ns=19 ni=640 t0=100n e=0.2n vc={vdd-0.2} q=22u
.param t1={t0+naz*tck} s1={t1+ni*tck} t2={s1+3*tck+ns*tck} s2={t2+ni*tck} tend={s2+3*tck}
.csparam tend={tend} s1={s1} s2={s2} tck={tck} q={q} vsup={vdd}

*-- force: +q through the acquisition and the first decision, -q for the second
vdd VDD 0 {vdd}
vss VSS 0 0
vsn sn 0 {vc}
vsp sp 0 pwl(0 {vc+q} {t2-100n} {vc+q} {t2-99n} {vc-q})
rp sp inp 2k
rn sn inn 2k
cp inp 0 240f
cn inn 0 240f
ven en 0 pwl(0 0 {t0} 0 {t0+e} {vdd})
vaz az 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t1} {vdd} {t1+e} 0 {s1+3*tck} 0 {s1+3*tck+e} {vdd} {t2} {vdd} {t2+e} 0
+ {s2+3*tck} 0 {s2+3*tck+e} {vdd})
vst strobe 0 pwl(0 0 {s1} 0 {s1+e} {vdd} {s1+tck} {vdd} {s1+tck+e} 0 {s2} 0 {s2+e} {vdd} {s2+tck} {vdd} {s2+tck+e} 0)

*-- DUT
xc VDD VSS inp inn en az strobe dec cmp

*-- save only what is measured
.save v(xc.op) v(xc.on) v(dec) v(inp) v(inn) v(strobe)

*-- control
.control
tran 4n $&tend
let dd = v(xc.op) - v(xc.on)
let vi = v(inp) - v(inn)
let t1m = s1 - 0.5n
let t2m = s2 - 0.5n
let t1d = s1 + 6n
let t2d = s2 + 6n
meas tran dif1 find dd at=$&t1m
meas tran dif2 find dd at=$&t2m
meas tran dec1 find v(dec) at=$&t1d
meas tran dec2 find v(dec) at=$&t2d
let gain = (dif1 - dif2)/(2*q)

* wrong decisions: dec must be 1 after +q, 0 after -q
let errors = 0
if dec1 < vsup/2
  let errors = errors + 1
end
if dec2 > vsup/2
  let errors = errors + 1
end

* delay from the strobe's edge to dec at half the supply; 0 where dec already held the right level,
* 1000 ns for a wrong decision
let th = vsup/2
let t1p = s1 - 0.5n
let t2p = s2 - 0.5n
meas tran pre1 find v(dec) at=$&t1p
meas tran pre2 find v(dec) at=$&t2p
let dec_ns = 0
if pre1 < th
  meas tran tdec1 when v(dec)=$&th rise=1 from=$&s1 to=$&t1d
  let dec_ns = (tdec1 - s1 - 0.1n)*1e9
end
if pre2 > th
  meas tran tdec2 when v(dec)=$&th fall=1 from=$&s2 to=$&t2d
  let d2 = (tdec2 - s2 - 0.1n)*1e9
  if d2 > dec_ns
    let dec_ns = d2
  end
end
if errors > 0
  let dec_ns = 1000
end

* the decision in progress: how far the integrator's output moves from the strobe's edge until dec
* settles, referred to the input; and the kick that the inputs see in that time
let t1e = s1 + 4n
let t2e = s2 + 4n
meas tran pp1 pp dd from=$&s1 to=$&t1e
meas tran pp2 pp dd from=$&s2 to=$&t2e
meas tran kk1 pp vi from=$&s1 to=$&t1e
meas tran kk2 pp vi from=$&s2 to=$&t2e
let progress_uv = pp1/gain*1e6
if pp2 > pp1
  let progress_uv = pp2/gain*1e6
end
let kick_uv = kk1*1e6
if kk2 > kk1
  let kick_uv = kk2*1e6
end
let gain_at_strobe = gain
echo "errors = $&errors"
echo "dec_ns = $&dec_ns"
echo "progress_uv = $&progress_uv"
echo "kick_uv = $&kick_uv"
echo "gain_at_strobe = $&gain_at_strobe"
.endc
.end
