* diasquare: the multiplier macro, SPICE above the leaves.
*   Vout = outp - outn = k*x*y + offset,  x = xp - xn,  y = yp - yn (each +/-150 mV about 0.9 V).
*   trim5 is the sign and trim4..trim0 the magnitude of the 6-bit sign-magnitude trim code;
*   a positive code value raises Vout. iref takes a 20 uA reference current sunk by the macro.
*   cal_en powers the self-calibration comparator, cmp_az and cmp_strobe drive it, cmp is its decision
*   (1 when outp > outn); in operation cal_en, cmp_az and cmp_strobe are low.
* Needs: core.spice (above), the leaf netlists bias, gm, squarer, load, trimdac, cmp.
*
* Wire loads until drawn: 30 fF on each output (the core, DAC, load and the top-level wiring meet
* there); the comparator's switches take the rest of the 40 fF budget and are simulated.
.subckt diasquare VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp_az
+ cmp_strobe cmp
xbias VDD VSS iref vbn vbsq vbnc bias
xcore VDD VSS xp xn yp yn vbn vbsq outn outp outp outn core
xload VDD VSS outp outn load
xdac VDD VSS vbn vbsq vbnc outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xcmp VDD VSS outp outn cal_en cmp_az cmp_strobe cmp cmp
cwp outp VSS 30f
cwn outn VSS 30f
.ends diasquare
