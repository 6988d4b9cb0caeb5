* bias_probe: the bias cell with ideal stand-ins for its loads
* Prints the per-corner figures (name = number) and the operating point of every device, steps a
* small current into vbsq to show how its loop settles, and writes Vov0 and IT against temperature
* (this corner's process and supply) for the datasheet plot. The cell bias comes from the configuration.
vdd vdd 0 {vdd}
iref vdd ir 20u
xb vdd 0 ir vbn vbsq vbnc bias

* vbn loads: W=48 L=1 lvt tails at Vds 0.20 / 0.25 / 0.35 V
vt1 dt1 0 0.25
xt1 dt1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1
vt2 dt2 0 0.20
xt2 dt2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1
vt3 dt3 0 0.35
xt3 dt3 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1

* vbsq loads: the two squarer tails (W=48 L=3 nf=4 lvt), drains at 0.15 V and 0.30 V,
* and the DAC's replica tail (W=36 L=9 lvt)
vq1 dq1 0 0.15
xq1 dq1 vbsq 0 0 sky130_fd_pr__nfet_01v8_lvt L=3 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 m=1
vq2 dq2 0 0.30
xq2 dq2 vbsq 0 0 sky130_fd_pr__nfet_01v8_lvt L=3 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 m=1
vq3 dq3 0 0.40
xq3 dq3 vbsq 0 0 sky130_fd_pr__nfet_01v8_lvt L=9 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=1

* M1 at rest: W=24 L=3 nf=2 lvt diode carrying IT/4, IT = the saturated (0.30 V) tail's current
fm1 dm 0 vq2 0.25
xm1 dm dm 0 0 sky130_fd_pr__nfet_01v8_lvt L=3 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 m=1

* vbnc loads: DAC-like cascodes (lvt and regular nfet_01v8, W=4 L=1) carrying 2 uA, drains at 1.0 V
vnc dnc 0 1.0
xnc dnc vbnc snc 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
inc snc 0 2u
xnr dnc vbnc snr 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
inr snr 0 2u

* 0.2 uA step into vbsq at 1 us (zero in the operating point)
istep 0 vbsq dc 0 pulse(0 0.2u 1u 2n 2n 10u 20u)

.control
op
let idd = -i(vdd)
let itail = -i(vt1)
let itail020 = -i(vt2)
let itail035 = -i(vt3)
let it = -i(vq2)
let it015 = -i(vq1)
let itr = -i(vq3)
let vov0 = v(dm) - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsref = v(xb.xr)
let vbn = v(vbn)
let vbsq = v(vbsq)
let vw = v(xb.w)
let vbnc = v(vbnc)
let vds_unit_lvt = v(snc)
let vds_unit_reg = v(snr)
let imw = @m.xb.xmw.msky130_fd_pr__nfet_01v8_lvt[id]
let istring = v(xb.w) / (@r.xb.xrx.rbody[r] + @r.xb.xrx.rhead[r])
let ibnc = @m.xb.xmcd.msky130_fd_pr__nfet_01v8_lvt[id]
echo "idd = $&idd"
echo "itail = $&itail"
echo "itail020 = $&itail020"
echo "itail035 = $&itail035"
echo "it = $&it"
echo "it015 = $&it015"
echo "itr = $&itr"
echo "vov0 = $&vov0"
echo "vdsref = $&vdsref"
echo "vbn = $&vbn"
echo "vbsq = $&vbsq"
echo "vw = $&vw"
echo "vbnc = $&vbnc"
echo "vds_unit_lvt = $&vds_unit_lvt"
echo "vds_unit_reg = $&vds_unit_reg"
echo "imw = $&imw"
echo "istring = $&istring"
echo "ibnc = $&ibnc"
show m.xb.xmr.msky130_fd_pr__nfet_01v8_lvt m.xb.xmc.msky130_fd_pr__nfet_01v8_lvt m.xb.xmn2.msky130_fd_pr__nfet_01v8_lvt m.xb.xmc2.msky130_fd_pr__nfet_01v8_lvt m.xb.xmw.msky130_fd_pr__nfet_01v8_lvt m.xb.xmcd.msky130_fd_pr__nfet_01v8_lvt : id vgs vth vds vdsat
show m.xb.xmp1a.msky130_fd_pr__pfet_01v8_lvt m.xb.xmp1b.msky130_fd_pr__pfet_01v8_lvt m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt : id vgs vth vds vdsat
show m.xt1.msky130_fd_pr__nfet_01v8_lvt m.xq1.msky130_fd_pr__nfet_01v8_lvt m.xq2.msky130_fd_pr__nfet_01v8_lvt m.xq3.msky130_fd_pr__nfet_01v8_lvt m.xm1.msky130_fd_pr__nfet_01v8_lvt m.xnc.msky130_fd_pr__nfet_01v8_lvt m.xnr.msky130_fd_pr__nfet_01v8 : id vgs vth vds vdsat

* the vbsq loop's settling: overshoot of the step and the time to within 2 % of it
tran 1n 4u 0 1n
meas tran vbsq_before avg v(vbsq) from=0.5u to=1u
meas tran vbsq_after avg v(vbsq) from=3.5u to=4u
meas tran vbsq_peak max v(vbsq) from=1u to=4u
let vbsq_step_mv = (vbsq_after - vbsq_before) * 1e3
let vbsq_zout_kohm = vbsq_step_mv / 0.2
let vbsq_overshoot_pct = 100 * (vbsq_peak - vbsq_after) / (vbsq_after - vbsq_before)
let level = vbsq_before + 0.98 * (vbsq_after - vbsq_before)
meas tran t98 when v(vbsq)=$&level cross=last
let vbsq_settle_ns = (t98 - 1u) * 1e9
echo "vbsq_step_mv = $&vbsq_step_mv"
echo "vbsq_zout_kohm = $&vbsq_zout_kohm"
echo "vbsq_overshoot_pct = $&vbsq_overshoot_pct"
echo "vbsq_settle_ns = $&vbsq_settle_ns"

save all @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
dc temp -20 100 5
let vov0t = v(dm) - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let itt = -i(vq2)
let ittail = -i(vt1)
wrdata tempsweep.dat vov0t itt ittail
.endc
.end
