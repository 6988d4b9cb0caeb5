* headroom: least Vds - Vdsat over every MOS of diasquare, at rest and at the four corners of the
* input grid (x, y = +/-150 mV) [R1, R2]. headroom_post.py reads the tables that show writes.
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: q picks the input point (0 at rest, 1..4 the grid's corners)
.param q=0
.param xv={(q==1 || q==2) ? vfs : ((q==3 || q==4) ? -vfs : 0)}
.param yv={(q==1 || q==3) ? vfs : ((q==2 || q==4) ? -vfs : 0)}
.param xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- control
.control
op
show m : vds vdsat id > headroom_0.log
alterparam q=1
reset
op
show m : vds vdsat id > headroom_1.log
alterparam q=2
reset
op
show m : vds vdsat id > headroom_2.log
alterparam q=3
reset
op
show m : vds vdsat id > headroom_3.log
alterparam q=4
reset
op
show m : vds vdsat id > headroom_4.log
echo "headroom_points = 5"
.endc
.end
