* core: the matched core of diasquare, both transconductors and both squarers (the part drawn in
* common-centroid later). SPICE above the xschem leaves gm and squarer.
*
* xgp makes a1 - b1 = G*(x + y); xgm, with yp and yn swapped, makes a2 - b2 = G*(x - y).
* Squarer k gives dpk - dnk = K*vk^2 with vk = (ak - bk)/2, so
*   (dp1 - dn1) - (dp2 - dn2) = K*G^2*((x + y)^2 - (x - y)^2)/4 = K*G^2*x*y.
* The level above wires dp1 and dn2 to outn, dn1 and dp2 to outp (each output carries IT at rest).
*
* Wire loads until drawn: 15 fF on each a/b net (two leaves and the common-mode tap meet there), 10 fF on
* each input pin (its gates sit in both transconductors).
.subckt core VDD VSS xp xn yp yn vbn vbsq dp1 dn1 dp2 dn2
xgp VDD VSS xp xn yp yn a1 b1 vbn gm
xgm VDD VSS xp xn yn yp a2 b2 vbn gm
xs1 VSS a1 b1 dp1 dn1 vbsq squarer
xs2 VSS a2 b2 dp2 dn2 vbsq squarer
cwa1 a1 VSS 15f
cwb1 b1 VSS 15f
cwa2 a2 VSS 15f
cwb2 b2 VSS 15f
cwxp xp VSS 10f
cwxn xn VSS 10f
cwyp yp VSS 10f
cwyn yn VSS 10f
.ends core
