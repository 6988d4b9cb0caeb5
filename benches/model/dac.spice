* model: the trim DAC with its bias, outputs held at the output's rest level, trim pins static
xbias VDD VSS iref vbn vbsq vbnc bias
xdac VDD VSS vbn vbsq vbnc op on trim5 trim4 trim3 trim2 trim1 trim0 trimdac
vop op 0 dc {vd} ac {drive_p}
von on 0 dc {vd} ac {drive_n}
vdd VDD 0 dc {vdd}
vss VSS 0 0
iiref VDD iref {iref}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
