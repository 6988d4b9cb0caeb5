* model: the core with its bias into noiseless copies of the load (rl_p, rl_n) and the next stage
xbias VDD VSS iref vbn vbsq vbnc bias
xcore VDD VSS xp xn yp yn vbn vbsq on op op on core
rlp VDD op {rl_p} noisy=0
rln VDD on {rl_n} noisy=0
clp op 0 {cload}
cln on 0 {cload}
