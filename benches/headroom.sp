* headroom: least Vds - Vdsat over every MOS of diasquare, at rest and at the grid's four corners
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: at rest; the control section then moves x and y to the grid's four corners
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
vfull vfull 0 {vfs}
*-- force and DUT
.include benches/force.spice
*-- control
.control
op
show m : vds vdsat id > headroom_0.log
let vsg = (v(VDD) - v(xdut.xcore.a1)) * 1e3
echo "load_vsg_mv = $&vsg"
let f = v(vfull)
let mf = -v(vfull)
set sf = "$&f"
set smf = "$&mf"
alter vx dc=$sf
alter vy dc=$sf
op
show m : vds vdsat id > headroom_1.log
alter vy dc=$smf
op
show m : vds vdsat id > headroom_2.log
alter vx dc=$smf
op
show m : vds vdsat id > headroom_3.log
alter vy dc=$sf
op
show m : vds vdsat id > headroom_4.log
echo "headroom_points = 5"
.endc
.end
