* noise_curves: input-referred noise density of diasquare from 100 kHz to 1 GHz, for the datasheet
* x driven, y at +150 mV DC, as in the noise bench. Writes noise_density.txt: frequency, input-referred
* density (V/rtHz, referred to x) and output density (V/rtHz on outp - outn).
* KLU breaks .noise here, so the deck asks for the Sparse solver; the log says which one ran.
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
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vx dec 20 100e3 1e9
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
let points = length(inoise_spectrum)
echo "noise_points = $&points"
.endc
.end
