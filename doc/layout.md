# Drawn core

The core (both transconductors and both squarers, as `spice/core.spice` wires them) is drawn by one
Magic Tcl script, `layout/core.tcl`. Every device comes from the kit's own generators
(`sky130::sky130_fd_pr__nfet_01v8_lvt`, `pfet_01v8_lvt`, `res_high_po_2p85` and `cap_mim_m3_1`
through `magic::gencell_makecell`), and the guard rings and the deep n-well from the kit's ring
procedures. The script places these cells and wires them with Magic's paint, via and label
commands. It has no router: each row drops its m1 stubs onto horizontal m2 tracks, and a few
vertical m1 trunks join the track bands.

![core layout](plots/core_layout.png)

The picture is made by `layout/plot_core.py` from `build/layout/core.gds`; the MIM plates are drawn
as outlines so that the rows under them show.

## Floorplan

The core is two mirror-image halves about its vertical axis: the x+y transconductor and squarer 1
on the left, the x−y transconductor and squarer 2 on the right. From the top, each half has these
rows. Fingers are listed from the axis outward, with a bar between diffusion islands.

| Row | Devices | Finger order (today's sizes) |
|---|---|---|
| band T | gate tracks a, xp, xn, b, yp, yn | |
| pairs | MX1, MX2, MY1, MY2, W 36 / L 2.35, 4 fingers each | tap, dummy, X1 Y1 Y1 X1 \| X2 Y2 Y2 X2 \| tap \| Y2 X2 X2 Y2 \| Y1 X1 X1 Y1, dummy, tap |
| loads (beside the pairs, outer) | MLA, MLB, W 110 / L 1.4, 12 fingers each, in n-well with an n-tap ring and a p-tap ring | tap, dummy, in two-finger units A B B A A B \| B A A B B A, dummy, tap |
| band M | strip tracks VSS, a, VDD, b, tx, ty and the tail gate track vbn | |
| tails | MTX, MTY, W 56 / L 1, 7 fingers each | tap, dummy, 7 × TX \| 7 × TY, dummy, tap |
| band N | strip tracks tx, ty, VSS and gate tracks a, VDD, b, cm | |
| squarer pocket (deep n-well) | M1, M2, M3A, M3B, W 24 / L 3, 2 fingers each | tap, dummy, M3A M3B \| M1 M2 \| tap \| M2 M1 \| M3B M3A, dummy, tap |
| tap resistors (beside the pocket, outer) | RA, RB, W 2.85, 4 series segments of L 44.5 each | A B B A A B B A |
| band B | strip tracks s, dp, dn, VSS and the tail gate track vbsq | |
| squarer tail | MT, W 48 / L 3, 4 fingers | tap, dummy, 4 × MT, dummy, tap |
| band C | strip tracks s, VSS | |

The two MIM caps of each squarer (2 × 16 × 16 µm, 1.07 pF on cm, down from 2 × 32 × 32 µm for
bandwidth) sit below the pocket, over the squarer tail. Their bottom plates (VSS, metal3) are one plate across the
core, which shields the rows below from the top plates (cm, metal4), and an m4 strap takes cm up to
the pocket's cm track. They were first drawn over the pairs and loads, where the plate added
about 14 fF to each a/b net; over the pocket it added 2 to 4 fF to each squarer output instead.
Below the pocket neither kind of net runs under them, and the extracted bandwidth at ss_hot rose
from 86.4 to 87.2 MHz (`signoff sim signoff/core.toml ac --corner ss_hot`).

Supplies: a VSS trunk runs down the axis and reaches every band's VSS track and the MIM plate; a
VDD trunk at each outer edge feeds the loads and the pocket's n-well ring.

## Matching

- Each pair of a transconductor is cross-coupled about the row centre, so MX1, MX2, MY1 and MY2
  all have their centroid at the middle of the row. The loads are interdigitated the same way in
  two-finger units.
- In the pocket M3's two halves sit at the row ends around M1/M2, and all four devices share the
  row centre as centroid. The pocket's bodies are its own source s: the p-taps in the row tie the
  isolated p-well to s, and the deep n-well's n-tap ring is on VDD with a p-tap ring outside it.
  Each squarer's offset forms inside its own pocket, where the common centroid cancels a linear
  gradient, so a gradient across the core leaves it alone; the two pockets are mirror images.
- Every row ends in a dummy finger (all its terminals on the row's body net) and a body tap. The
  pair and pocket rows also have a tap at the centre, because their far fingers were otherwise
  more than 15 µm from a tap (latch-up rule LU.2).
- RA and RB are interleaved A B B A A B B A in one kit array, so they share a centroid.
- The two transconductors are mirror images, device for device. Only the gate vias of the y pairs
  differ, because the x−y copy has yp and yn swapped.
- Islands are cut so that every device has exactly two island ends, both sources (a tail, with
  its odd finger count, one source end and one drain end). Magic splits a shared strip evenly
  between its two fingers, so every device gets the junction areas and perimeters of the
  schematic's nf-based `ad`, `as`, `pd`, `ps` exactly once parallel fingers are merged.
  LVS does not compare these: the kit's netgen setup deletes `as`, `ad`, `ps` and `pd` from both
  netlists before it compares them, because junction geometry is the layout's to set, and the
  extracted netlist that every bench simulates carries the drawn junctions.

## Running it

```
make layout                                      # build/layout/core.gds and build/netlist/core.spice
signoff extract signoff/core.toml core           # LVS and build/extracted/core.spice, seconds
signoff run signoff/core.toml --only drc,lvs -j 2
make pex                                         # extraction, then the ac bench on it at every corner
signoff run signoff/core.toml -j 2               # the core's whole sign-off
make doc/plots/core_layout.png                   # the picture
```

`build/netlist/core.spice` (the LVS schematic) is the gm and squarer netlists from xschem followed by
`spice/core.spice`.

Sizes are the `size` array at the top of the script (total W, L and nf as in the schematics,
segments of the tap resistors, count of MIM caps). Every position is computed from the cells'
extents, so a resized device is one edit there. The script stops with a message if a generated cell
is not the size it expects or if a finger count cannot be arranged (the pairs and squarer units
need an even nf, the loads a multiple of 4).

## Results

Extracted (C only), from the CI run on a clean clone at commit 22c59fc
(`signoff run signoff/core.toml`, SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (sky130A_mr) and Magic's full rules | 0 errors |
| LVS (Magic and netgen) | match |
| Area (core.area_um2) | 21 276 µm², about 239 × 90 µm |
| Layout fault `layout_y_unswapped` | caught by LVS |

The core's bandwidth row (ac bench, rsrc 500 Ω on every input pin; bias, load and DAC schematic):

| Corner | bw_mhz, extracted core | ab_pole_mhz, extracted core | bw_mhz, schematic |
|---|---|---|---|
| tt | 112.7 | 136.2 | 121.7 |
| ss_cold | 110.3 | 146.1 | 118.8 |
| ss_hot | 101.5 | 129.3 | 109.9 |
| ff_hot | 111.1 | 125.9 | 120.6 |
| sf_cold | 115.3 | 150.9 | 124.0 |

The schematic column is `signoff sim signoff/diasquare.toml ac --schematic` (the same bench, core
as its schematic with no wire-load estimate). The layout costs about 8 % of the bandwidth. Each a/b
net carries about 73 fF of wiring after extraction and each input pin about 31 fF. Part of the a/b
figure is the devices' own poly-to-contact fringe, and the rest is the routing that joins loads,
pairs, squarer gates and tap resistors across the half's width. The row holds with 1.5 % to spare
at ss_hot. Folding the 24-finger load row into two rows would shorten the a/b tracks; it is the
first place to look if that margin must grow.
