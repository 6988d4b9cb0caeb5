* ac_curves: the product's AC response on both inputs and the output common mode, for the datasheet
* Writes ac_x.txt (AC on x, y at +150 mV DC) and ac_y.txt (AC on y, x at +150 mV DC): frequency,
* gain (dB of Vout over the driven input) and phase (degrees). It also prints the source resistance
* and load that ran, read from the instances, so that a sweep of either can be checked.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: y at full scale to begin with
.param xv=0 yv={vfs} xac=1 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- save only what is plotted
.save v(outp) v(outn) v(vy) v(VDD)
*-- control
.control
set wr_singlescale
set wr_vecnames
op
let full = v(vy)
set sfull = "$&full"

* the interface that ran: source resistance a pin and load on each output
let rsrc_ohm = @rsxp[resistance]
let cload_ff = 1e15 * @clp[capacitance]
echo "rsrc_ohm = $&rsrc_ohm"
echo "cload_ff = $&cload_ff"

* output common mode, at rest and at full scale
alter vy dc=0
op
let out_cm_rest = 1e3 * (v(outp) + v(outn)) / 2
let outp_rest = 1e3 * v(outp)
let outn_rest = 1e3 * v(outn)
echo "out_cm_rest_mv = $&out_cm_rest"
echo "outp_rest_mv = $&outp_rest"
echo "outn_rest_mv = $&outn_rest"
let out_cm_below_vdd = 1e3 * v(VDD) - out_cm_rest
echo "out_cm_below_vdd_mv = $&out_cm_below_vdd"
alter vx dc=$sfull
alter vy dc=$sfull
op
let out_cm_full = 1e3 * (v(outp) + v(outn)) / 2
echo "out_cm_full_mv = $&out_cm_full"

* AC on x, y at full scale
alter vx dc=0
ac dec 40 10e3 10e9
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata ac_x.txt gain_db phase_deg
meas ac glf_x find gain_db at=10e3

* AC on y, x at full scale
alter vx dc=$sfull
alter vy dc=0
alter @vx[acmag]=0
alter @vy[acmag]=1
ac dec 40 10e3 10e9
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata ac_y.txt gain_db phase_deg
meas ac glf_y find gain_db at=10e3
.endc
.end
