* cmp_noise: the self-calibration comparator's own noise, deciding (input-referred density) and the
* sample that its auto-zero stores (the offset storage and the integrator's current copiers)
*-- force: the macro's outputs at rest through RL
vdd VDD 0 {vdd}
vss VSS 0 0
vsp sp 0 dc {vdd-0.2} ac 1
vsn sn 0 {vdd-0.2}
rp sp inp 2k noisy=0
rn sn inn 2k noisy=0
cp inp 0 240f
cn inn 0 240f
ven en 0 {vdd}
vaz az 0 0
vst strobe 0 0

*-- DUT
xc VDD VSS inp inn en az strobe dec cmp
* the storage and the copiers hold charge while deciding: 1 GOhm gives the operating point its DC paths
rhp xc.qp xc.vref 1e9
rhn xc.qn xc.vref 1e9
rgp xc.gcp xc.op 1e9
rgn xc.gcn xc.on 1e9
* probe of the copiers' stored difference: a noiseless unity-gain source
eg dg 0 vol='v(xc.gcp) - v(xc.gcn)'
.csparam vsup={vdd}

*-- control
* The Sparse solver: KLU breaks .noise. Deciding: the density at the integrator's input (q), referred to
* the comparator's input by the gain to q. First auto-zero (copiers closed): the copiers' stored
* difference, its total noise from 10 kHz referred to the input through gm_copier/gm_pair and the gain
* to q. The storage's own kT/C is computed from its capacitance (benches/decision_noise.py).
.control
option klu=0
op
let a_q = 1
ac lin 1 1e5 1e5
let a_q = abs(v(xc.qp) - v(xc.qn))
set aq = "$&a_q"
let gm_c = @m.xc.xmcp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_p = @m.xc.xm5.msky130_fd_pr__nfet_01v8[gm]
set gr = "$&gm_c/$&gm_p"
noise v(xc.qp,xc.qn) vsp dec 20 1e3 1e9
setplot noise1
let dens = onoise_spectrum/$aq
wrdata cmp_noise.txt dens
let d1m = dens[60]*1e9
echo "density_1mhz_nv = $&d1m"
alter vaz dc = $&vsup
op
noise v(dg) vsp dec 20 1e4 1e9
setplot noise3
set ng = "$&noise4.onoise_total"
let copier_uv = $ng*$gr/$aq*1e6
echo "gain_to_q = $aq"
echo "copier_uv = $&copier_uv"
.endc
.end
