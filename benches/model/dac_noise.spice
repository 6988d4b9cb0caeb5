* model: the trim DAC with its bias into noiseless copies of the load and the next stage
* vt0 is only the noise analysis's nominal input: the output density is what is read.
xbias VDD VSS iref vbn vbsq vbnc bias
xdac VDD VSS vbn vbsq vbnc op on trim5 trim4 trim3 trim2 trim1 trim0 trimdac
rlp VDD op {rl_p} noisy=0
rln VDD on {rl_n} noisy=0
clp op 0 {cload}
cln on 0 {cload}
vdd VDD 0 dc {vdd}
vss VSS 0 0
iiref VDD iref {iref}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 dc 0 ac 1
