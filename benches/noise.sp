* noise: input-referred noise density of diasquare at 10 MHz, x driven, y at +150 mV DC [R9]
* in_nv: .noise of Vout referred to the differential source on x (nV/rtHz); the contributions of the
* squarers, the loads and the transconductors are printed beside it (output-referred shares, %).
* The Sparse solver: KLU breaks .noise here (noise_post.py checks the log for it).
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- options
.options klu=0
*-- parameters
.param xv=0 yv={vfs} xac=1 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- control
.control
noise v(outp,outn) vx lin 1 10e6 10e6 1
setplot noise1
print all > noise_parts.log
let in_nv = inoise_spectrum * 1e9
echo "in_nv = $&in_nv"
.endc
.end
