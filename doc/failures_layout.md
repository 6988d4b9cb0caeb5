# Layout failures

Each failure met while drawing the core, with its cause and fix. Runs are `make layout` followed by
`signoff extract signoff/core.toml core` or `signoff run signoff/core.toml --only drc,lvs -j 2`.

## 1. Load fingers 27 µm wide instead of 27.5 µm

- Seen: the script stopped with "cell ... is 2.34 x 27.81, expected 2.34 x 27.665" (`make layout`).
- Cause: Tcl's `expr` divided the integers W = 110 and nf = 4 to 27. The size check in `place`
  caught it, and it also showed that the pfet cell carries its n-well, 0.31 µm below and 0.5 µm
  above the diffusion.
- Fix: finger width as `double(W) / nf`, and each kind's cell margins written down beside its
  generator.

## 2. Tap resistors 176 µm long instead of 178 µm

- Seen: LVS "xs1/XRA is res_high_po W=2.85 L=178 in the schematic and W=2.85 L=176 in the layout"
  (`signoff extract`).
- Cause: the same integer division, 178 / 4 = 44 µm per segment.
- Fix: `double(L) / segments`, rounded to the 5 nm grid.

## 3. One MIM top plate of each squarer left floating

- Seen: LVS "cap_mim_m3_1: 4 in the layout, 2 in the schematic", with two unmatched top-plate nets.
- Cause: a cell placed with Magic's `getcell ... h` (mirrored) lands offset by its own origin, here
  1.46 µm, so the m4 joint between the two top plates missed one of them and the bottom-plate
  contact faced the wrong way.
- Fix: `place` reads the bounding box it got and moves the cell back onto the intended corner.

## 4. Metal4 notches at the MIM joint

- Seen: DRC met4.2, met4.5b (Magic) and m4.5ab (KLayout) at the lower edge of the MIM caps.
- Cause: the m4 joint and the cm strap were narrower than the gap between the top plates and
  ended 5 nm short of them, because the MIM centre was off the grid.
- Fix: the joint fills the gap over the top plates' full height, the strap is as wide as the
  joint, and the MIM centre is on a 10 nm grid.

## 5. Latch-up distance in the 39 µm rows

- Seen: DRC LU.2 and LU.2.1 (Magic), "N-diff distance to P-tap must be < 15.0um", in the pair rows
  and the pockets.
- Cause: taps only at the row ends left the middle fingers about 20 µm from a tap.
- Fix: a body tap at the centre of the pair and pocket rows, which keeps both rows symmetric.

## 6. The core's bandwidth row is missed on the extracted core

- Seen: core_bandwidth 87.2 MHz at ss_hot and 94.0 to 98.3 MHz at the other corners, against 100
  (`signoff run signoff/core.toml -j 2`, extracted). The schematic gives 92.6 MHz at ss_hot and
  103.2 MHz at tt with the same bench.
- Cause: the row was already missed on the schematic at ss_hot, because of the input pins'
  capacitance through rsrc (second review, R12). The first draw added about 72 fF to each a/b
  net: 12 fF of a-to-b coupling from adjacent tracks and trunks, and 14 fF from the MIM's bottom
  plate, which lay over the gm rows.
- Fix so far: the a and b tracks are 1 µm apart with a quiet track between them, the trunks are
  interleaved, and the MIM sits below the pocket, over the squarer tail and tap resistors. That
  took the a/b nets to about 57 fF and the ss_hot figure from 85.9 to 87.2 MHz. The remaining
  shortfall waits for the smaller input pairs.
