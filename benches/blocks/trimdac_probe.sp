* trimdac standalone bench: all 63 codes at one corner, outputs held at VDD - 0.35 V.
* Bias stand-ins until the bias block exists:
*   vbn  : a nfet_01v8_lvt W 8 / L 1 diode fed {iref} (20 uA), the bias block's reference unit;
*   vbsq : a nfet_01v8_lvt W 48 / L 3 diode fed 110 uA (the squarer tail, IT at tt);
*   vbnc : vbn + 0.35 V.
* The code is swept as one source; bench-only B sources decode it onto the six trim pins.
* Printed: isink = I(out of outn) - I(out of outp) into the cell, per code (wrdata), the LSB,
* the largest and smallest adjacent steps, the full range, supply current, and LSB/K, with
* K = gm^2/(2 Id) of a squarer-M1-like device (lvt W 24 / L 3 at IT/4) at the same corner.
* lsb_pct_fs is ILSB over FS_I = K * vm^2, where vm = (ar - br)/2 * vfs/v0 is the squarer input
* at full scale as the replica transconductor sees it (its a/b swing at v0, scaled to vfs). The
* step in % of the macro's own FS is the trim bench's. dnl_carry is the 15 -> 16 step less one LSB.
* The cell's supply (VDDC) is apart from the bench's, so idd is the cell's alone. The sweep is
* repeated with both outputs at 1.0 V, the squarer outputs' lowest level (ss_cold, sf_cold).
* (the cell trimdac comes from the configuration: signoff/diasquare.toml lists it)
.param vout = {vdd - 0.35}
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vss VSS 0 0
ibn VDD vbn {iref}
xbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vnc vbnc vbn 0.35
ibq VDD vbsq 110u
xbq vbsq vbsq VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=3 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74
ik VDD gk 27.5u
xk gk gk VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=3 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16
voutp outp 0 {vout}
voutn outn 0 {vout}
vcode code 0 0
vfull vfull 0 {vfs}
bt5 trim5 0 v = v(code) < -0.5 ? v(VDD) : 0
bt0 trim0 0 v = v(VDD) * (floor(abs(v(code))/1 + 0.01) - 2*floor(abs(v(code))/2 + 0.01))
bt1 trim1 0 v = v(VDD) * (floor(abs(v(code))/2 + 0.01) - 2*floor(abs(v(code))/4 + 0.01))
bt2 trim2 0 v = v(VDD) * (floor(abs(v(code))/4 + 0.01) - 2*floor(abs(v(code))/8 + 0.01))
bt3 trim3 0 v = v(VDD) * (floor(abs(v(code))/8 + 0.01) - 2*floor(abs(v(code))/16 + 0.01))
bt4 trim4 0 v = v(VDD) * (floor(abs(v(code))/16 + 0.01) - 2*floor(abs(v(code))/32 + 0.01))
xdut VDDC VSS vbn vbsq vbnc outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimdac
.control
set wr_singlescale
set wr_vecnames
op
let kk = @m.xk.msky130_fd_pr__nfet_01v8_lvt[gm]^2/(2*@m.xk.msky130_fd_pr__nfet_01v8_lvt[id])
let v0 = v(xdut.ra) - v(xdut.rb)
let abr = v(xdut.ar) - v(xdut.br)
let vm = abr/2*v(vfull)/v0
let fsi = kk*vm^2
print kk v0 abr vm fsi
echo "--- operating point at code 0"
print v(xdut.pg) v(xdut.na) v(xdut.nb) v(xdut.nq) v(xdut.ra) v(xdut.rb) v(xdut.ot) v(xdut.om) v(xdut.st) v(xdut.sk)
print v(vbn) v(vbnc) v(vbsq) v(xdut.ar) v(xdut.br) v(xdut.cmr) v(xdut.txr) v(xdut.sr) v(xdut.dpr) v(xdut.dnr) v(xdut.gu) v(xdut.cr) v(xdut.c0) v(xdut.c4) v(xdut.d4) v(xdut.sn)
show m.xdut.xmbac.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmbbc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmlac.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmlbc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmstk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmlar.msky130_fd_pr__pfet_01v8_lvt : vgs vth vdsat vds id gm
show m.xdut.xmia.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmib.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmto.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmxr1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmtxr0.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmstd.msky130_fd_pr__nfet_01v8 m.xdut.xmstu.msky130_fd_pr__nfet_01v8 : vgs vth vdsat vds id gm
show m.xdut.xm1r.msky130_fd_pr__nfet_01v8_lvt m.xdut.xm2r.msky130_fd_pr__nfet_01v8_lvt m.xdut.xm3ra.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmtr.msky130_fd_pr__nfet_01v8_lvt : vgs vth vdsat vds id gm
show m.xdut.xmpn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmpnc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmpd.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmpdc.msky130_fd_pr__pfet_01v8_lvt : vgs vth vdsat vds id
show m.xdut.xmcr.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmurt0.msky130_fd_pr__nfet_01v8 m.xdut.xmc4.msky130_fd_pr__nfet_01v8_lvt m.xdut.xmut4_0.msky130_fd_pr__nfet_01v8 m.xdut.xmub4000.msky130_fd_pr__nfet_01v8 : vgs vth vdsat vds id gm gds
show q : ic ib ie
let idiff = @m.xdut.xm1r.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2r.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm3ra.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm3rb.msky130_fd_pr__nfet_01v8_lvt[id]
let kr_est = idiff/(abr/2)^2
let kr_ratio = kr_est/kk
print idiff kr_est kr_ratio
let idd0 = -i(vddc)
print idd0
dc vcode -31 31 1
let isink = i(voutp) - i(voutn)
let idd = -i(vddc)
wrdata trimdac_codes.txt isink idd
let st = isink[1,62] - isink[0,61]
let lsb_na = 1e9*(isink[62] - isink[0])/62
let step_max_na = 1e9*vecmax(st)
let step_min_na = 1e9*vecmin(st)
let range_p_na = 1e9*isink[62]
let range_n_na = 1e9*isink[0]
let zero_na = 1e9*isink[31]
let idd_ua = 1e6*mean(idd)
let idd_spread_na = 1e9*(vecmax(idd) - vecmin(idd))
let lsb_over_k = lsb_na*1e-9/op1.kk
let lsb_pct_fs = 100*lsb_na*1e-9/op1.fsi
let step_max_pct_fs = 100*step_max_na*1e-9/op1.fsi
let dnl_max = step_max_na/lsb_na - 1
let dnl_min = step_min_na/lsb_na - 1
* the major carry, code 15 -> 16 (the 01111 -> 10000 step: 16 units against 15)
let dnl_carry = 1e9*st[46]/lsb_na - 1
print lsb_na step_max_na step_min_na range_p_na range_n_na zero_na
print idd_ua idd_spread_na lsb_over_k lsb_pct_fs step_max_pct_fs dnl_max dnl_min dnl_carry
* again with both outputs at 1.0 V, the squarer outputs' lowest level (ss_cold, sf_cold)
alter voutp dc = 1.0
alter voutn dc = 1.0
dc vcode -31 31 1
let isink = i(voutp) - i(voutn)
let st = isink[1,62] - isink[0,61]
let lsb1v_na = 1e9*(isink[62] - isink[0])/62
let step_max1v_na = 1e9*vecmax(st)
let step_min1v_na = 1e9*vecmin(st)
let lsb_shift1v_pct = 100*(lsb1v_na/dc1.lsb_na - 1)
print lsb1v_na step_max1v_na step_min1v_na lsb_shift1v_pct
.endc
.end
