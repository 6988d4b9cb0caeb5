Design review cases
===================

Cases found by reading the plan and the specification, as the project took them up. Each entry
says what was wrong with the plan, what the circuit does now, and the run that shows it.

Case 1: the transconductors could not carry the planned swing
--------------------------------------------------------------

The plan put the diode loads in moderate inversion (Vov_p 0.08 V, gm_p 1.8 mS at 100 uA) and asked
for G = 0.6 at v_max = 90 mV. At x = y = 150 mV the x+y cell must then develop 180 mV across its
loads, which at gm_p = 1.8 mS takes 324 uA of differential current, while its two tails give 200 uA;
square-law loads at 0.08 V are fully steered by 113 mV. The case held: the plan's point was not
feasible.

Now: the loads are square-law devices at Vov_p about 0.25 V (pfet_01v8_lvt W 110 / L 1.4 at
140 uA, gm_p about 1.05 mS), the tails give 140 uA each and G is about 0.66. The suggested rule
(gm_p * G * 0.3 V well below the tails) is not met with margin: the full-scale swing of 0.21 V still
steers about 80 % of the 280 uA that a cell's two tails carry. It works because pairs and loads are
both square-law: a square-law pair into a square-law diode is linear at any swing short of cut-off,
and the error of two pairs summing into one diode is the same in both cells and cancels in the
quarter-square difference to fourth order, so the pairs are not degenerated. Run: ``make typ`` (dc grid at tt: 1.82 % FS, off-diagonal 0.93 % FS, schematic) and the dc
bench at every corner (``make corners``). The case is kept as the project's row ``load_swing``: at
the grid's four corners, neither transconductor may steer its loads beyond
|Ia - Ib| / (Ia + Ib) = 80 % (each load keeps 10 % of its cell's tail current); the headroom bench
reads 65 % at tt and 72.5 % at sf_cold (``signoff sim signoff/diasquare.toml headroom``,
schematic). The price is headroom and matching area against bandwidth, recorded in the
project's pending list.
