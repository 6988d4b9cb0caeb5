* rest_noise: the macro's output noise at rest (inputs at common mode, code 0, comparator off) and its FS
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- options
.options klu=0
*-- parameters
.param xv=0 yv=0 xac=1 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.csparam vfs_v={vfs}
*-- force and DUT
.include benches/force.spice
*-- control
* the Sparse solver: KLU breaks .noise
.control
noise v(outp,outn) vx dec 20 1e3 1e9
setplot noise1
wrdata rest_noise.txt onoise_spectrum
let n1m = onoise_spectrum[60]*1e9
echo "density_1mhz_nv = $&n1m"
op
let vrest = v(outp) - v(outn)
set vr = "$&vrest"
alter vx dc = $&vfs_v
alter vy dc = $&vfs_v
op
let fs_mv = (v(outp) - v(outn) - $vr)*1e3
echo "fs_mv = $&fs_mv"
.endc
.end
