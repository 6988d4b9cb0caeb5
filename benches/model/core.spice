* model: the core with its bias, each squarer drain on its own ammeter at the output's rest level
* von and vop hold the two outputs (dp1, dn2 on outn; dn1, dp2 on outp, as the macro wires them).
xbias VDD VSS iref vbn vbsq vbnc bias
xcore VDD VSS xp xn yp yn vbn vbsq dp1 dn1 dp2 dn2 core
von on 0 dc {vd} ac {drive_n}
vop op 0 dc {vd} ac {drive_p}
vdp1 on dp1 0
vdn2 on dn2 0
vdn1 op dn1 0
vdp2 op dp2 0
