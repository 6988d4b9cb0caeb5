* cmp_offset: residual offset of the self-calibration comparator after its auto-zero, with trim_ctrl's timing
*-- parameters
* trim_ctrl's counts (NAZ acquisition, NS settle window, NI integration) at its 8 ns clock; dlt is the
* step for the gain and dr the ramp that walks the integrator through the latch's threshold.
.param tck=8n naz=640 ns=19 ni=640 t0=100n e=0.2n vc={vdd-0.2} dlt=10u dr=80u
.param t1={t0+naz*tck} s1={t1+ni*tck} t2={s1+3*tck+ns*tck} s2={t2+ni*tck} t3={s2+3*tck+ns*tck}
.param tr={t3+190*tck} tend={t3+570*tck}
.csparam tend={tend} s1={s1} s2={s2} tr={tr} tck={tck} dlt={dlt} vsup={vdd}

*-- force: the macro's outputs at rest (RL and the output's own capacitance), the logic's az and strobe
vdd VDD 0 {vdd}
vss VSS 0 0
vsn sn 0 {vc}
vsp sp 0 pwl(0 {vc} {t2-100n} {vc} {t2-99n} {vc+dlt} {t3-100n} {vc+dlt} {t3-99n} {vc-dr} {tr} {vc-dr} {tr+e} {vc+dr})
rp sp inp 2k
rn sn inn 2k
cp inp 0 240f
cn inn 0 240f
ven en 0 pwl(0 0 {t0} 0 {t0+e} {vdd})
vaz az 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t1} {vdd} {t1+e} 0 {s1+3*tck} 0 {s1+3*tck+e} {vdd} {t2} {vdd} {t2+e} 0
+ {s2+3*tck} 0 {s2+3*tck+e} {vdd} {t3} {vdd} {t3+e} 0)
* the two decisions, then a strobe every four cycles through the ramp (two sources in series)
vsta strobe sb pwl(0 0 {s1} 0 {s1+e} {vdd} {s1+tck} {vdd} {s1+tck+e} 0 {s2} 0 {s2+e} {vdd} {s2+tck} {vdd} {s2+tck+e} 0)
vstb sb 0 pulse(0 {vdd} {tr+2*tck} {e} {e} {tck-e} {4*tck})

*-- DUT
xc VDD VSS inp inn en az strobe dec cmp

*-- save only what is measured
.save v(xc.op) v(xc.on) v(dec)

*-- control
.control
tran 4n $&tend
let dd = v(xc.op) - v(xc.on)
let t1m = s1 - 0.5n
let t2m = s2 - 0.5n
meas tran dif1 find dd at=$&t1m
meas tran dif2 find dd at=$&t2m
let gain = (dif2 - dif1)/dlt
let offset_int = -dif1/gain

* the latch's threshold at the integrator: the integrator's output just before the first strobe that
* decides 1, averaged with the one before it; 1 V (no threshold found, or 1 already at the first
* strobe of the rising ramp) fails the row
let vlt = 1
let k = 0
let tb = tr + 2*tck - 0.5n
meas tran prev find dd at=$&tb
while k < 94
  let ts = tr + 2*tck + k*4*tck
  let tb = ts - 0.5n
  let ta = ts + 4n
  meas tran dk find dd at=$&tb
  meas tran ck find v(dec) at=$&ta
  if ck > vsup/2
    if vlt > 0.5
      if k > 0
        let vlt = (dk + prev)/2
      end
      if k = 0
        let vlt = 2
      end
    end
  end
  let prev = dk
  let k = k + 1
end
let offset_uv = abs(vlt/gain - offset_int)*1e6
let gain_at_strobe = gain
let latch_mv = vlt*1e3
let integrator_uv = offset_int*1e6
echo "gain_at_strobe = $&gain_at_strobe"
echo "integrator_uv = $&integrator_uv"
echo "latch_mv = $&latch_mv"
echo "offset_uv = $&offset_uv"
.endc
.end
