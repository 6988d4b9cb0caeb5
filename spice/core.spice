* core: both transconductors and both squarers of diasquare, the drawn matched part
* xgp makes a1 - b1 = G*(x + y); xgm, with yp and yn swapped, makes a2 - b2 = G*(x - y).
* Squarer k gives dpk - dnk = K*vk^2 with vk = (ak - bk)/2, so
*   (dp1 - dn1) - (dp2 - dn2) = K*G^2*((x + y)^2 - (x - y)^2)/4 = K*G^2*x*y.
* The level above wires dp1 and dn2 to outn, dn1 and dp2 to outp (each output carries IT at rest).
* Drawn by layout/core.tcl: the extraction carries the wiring, so no wire loads are estimated here.
.subckt core VDD VSS xp xn yp yn vbn vbsq dp1 dn1 dp2 dn2
xgp VDD VSS xp xn yp yn a1 b1 vbn gm
xgm VDD VSS xp xn yn yp a2 b2 vbn gm
xs1 VSS a1 b1 dp1 dn1 vbsq squarer
xs2 VSS a2 b2 dp2 dn2 vbsq squarer
.ends core
