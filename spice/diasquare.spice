* diasquare: the multiplier macro, SPICE above the leaves.
*   Vout = outp - outn = k*x*y + offset,  x = xp - xn,  y = yp - yn (each +/-150 mV about 0.9 V).
*   trim5 is the sign and trim4..trim0 the magnitude of the 6-bit sign-magnitude trim code;
*   a positive code value raises Vout. iref takes a 20 uA reference current sunk by the macro.
* Needs: core.spice (above), the leaf netlists bias, gm, squarer, load, trimdac.
*
* Wire loads until drawn: 40 fF on each output (the core, DAC, load, the comparator's input and
* the top-level wiring meet there).
.subckt diasquare VDD VSS xp xn yp yn outp outn iref trim5 trim4 trim3 trim2 trim1 trim0
xbias VDD VSS iref vbn vbsq vbnc bias
xcore VDD VSS xp xn yp yn vbn vbsq outn outp outp outn core
xload VDD VSS outp outn load
xdac VDD VSS vbn vbsq vbnc outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimdac
cwp outp VSS 40f
cwn outn VSS 40f
.ends diasquare
