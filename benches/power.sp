* power: supply power of diasquare at rest (inputs at common mode, code 0), from a transient
* (an operating point that fails silently turns into a transient one; the run's log is read for it).
* power_mw counts the 20 uA reference too: it is fed from the same supply.
* Each block's share of idd_ua is read from its own devices' currents, not from added sources.
* Bias, transconductors and squarers are summed where their current leaves for VSS (bias: MR carries
* iref, MN2, MW and MCD its three copies); the squarers draw theirs from VDD through the load. The DAC
* is summed at VDD (its PMOS, the dump switches) and at its outputs (the sign switches). The run
* exits with code 3 if the shares miss idd_ua by more than 0.5 %.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- save only what is measured
.save i(vdd) v(VDD)
.save @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xbias.xmw.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmcd.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xcore.xgp.xmtx.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xgp.xmty.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xcore.xgm.xmtx.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xgm.xmty.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xs2.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xdac.xmpg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac.xmpz.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac.xmpn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xmpnc.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xmpdc.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac.xmsd0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xdac.xmsd1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xdac.xmsd2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xdac.xmsd3.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xdac.xmsd4.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xdac.xmsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xdac.xmspo.msky130_fd_pr__nfet_01v8_lvt[id]
*-- control
.control
tran 1n 2u
meas tran iavg avg i(vdd) from=1u to=2u
meas tran vavg avg v(VDD) from=1u to=2u
let power_mw = -iavg * vavg * 1e3
let idd_ua = -iavg * 1e6
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"

* block shares
let bias = @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xmw.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xmcd.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1 = @m.xdut.xcore.xgp.xmtx.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xgp.xmty.msky130_fd_pr__nfet_01v8_lvt[id]
let gm2 = @m.xdut.xcore.xgm.xmtx.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xgm.xmty.msky130_fd_pr__nfet_01v8_lvt[id]
let sq1 = @m.xdut.xcore.xs1.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
let sq2 = @m.xdut.xcore.xs2.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
let dacp = @m.xdut.xdac.xmpg.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpz.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
let dacm = @m.xdut.xdac.xmpn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpnc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xdac.xmpdc.msky130_fd_pr__pfet_01v8_lvt[id]
let dacd = @m.xdut.xdac.xmsd0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xdac.xmsd1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xdac.xmsd2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xdac.xmsd3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xdac.xmsd4.msky130_fd_pr__nfet_01v8_lvt[id]
let daco = @m.xdut.xdac.xmsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xdac.xmspo.msky130_fd_pr__nfet_01v8_lvt[id]
let dac = dacp + dacm + dacd + daco
meas tran ibias avg bias from=1u to=2u
meas tran igm1 avg gm1 from=1u to=2u
meas tran igm2 avg gm2 from=1u to=2u
meas tran isq1 avg sq1 from=1u to=2u
meas tran isq2 avg sq2 from=1u to=2u
meas tran idac avg dac from=1u to=2u
let idd_bias_ua = ibias * 1e6
let idd_gm1_ua = igm1 * 1e6
let idd_gm2_ua = igm2 * 1e6
let idd_sq1_ua = isq1 * 1e6
let idd_sq2_ua = isq2 * 1e6
let idd_dac_ua = idac * 1e6
let idd_sum_ua = idd_bias_ua + idd_gm1_ua + idd_gm2_ua + idd_sq1_ua + idd_sq2_ua + idd_dac_ua
let idd_sum_err_pct = 100 * (idd_sum_ua - idd_ua) / idd_ua
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_gm1_ua = $&idd_gm1_ua"
echo "idd_gm2_ua = $&idd_gm2_ua"
echo "idd_sq1_ua = $&idd_sq1_ua"
echo "idd_sq2_ua = $&idd_sq2_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_sum_ua = $&idd_sum_ua"
echo "idd_sum_err_pct = $&idd_sum_err_pct"

* shares that miss the total leave a branch uncounted
if abs(idd_sum_err_pct) > 0.5
  echo "power: the block shares miss idd_ua by more than 0.5 %"
  quit 3
end
.endc
.end
