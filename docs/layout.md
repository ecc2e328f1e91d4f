# ixsteer layout (issue M3)

Generator: `layout/ixsteer.tcl` (Magic Tcl, headless; sources `prims.tcl`,
`map.tcl`, `array.tcl`, `su.tcl`, `block.tcl`). All devices are painted
(pdiff/pfet/poly/contacts), no kit cell is instantiated. Output goes to
`build/` only. Bounding box 51.48 x 170.60 um = **0.00878 mm^2** (limit
0.015 mm^2); `flow/layout.tcl` fails if it is over.

![layout](layout.png)

## Floorplan

* **Source array** (top): 8 x 8 pfet W14 L5, column pitch 6.0 um, row pitch
  15.0 um; gate poly horizontal at the top of each device (poly contact bar).
  Between columns 3 and 4 there is an extra 1.0 um holding an n-tap strip:
  without it the centre pdiff is ~24 um from the ring and Magic flags LU.3
  (pdiff within 15 um of an n-tap). The gap is symmetric about the array
  centre, so centroids are unchanged.
* **One n-well** covers the whole array, the guard ring and the ring's nsdm
  (nwell extends 0.4 um beyond the n-tap, nsdm is 0.125 um beyond it).
  The n-tap guard ring (0.5 um, contacted all round on li + metal1) encloses
  the array; the centre strip joins it top and bottom.
* Sources: metal1 strip per device, metal2 VDD rail over every source column,
  tied to the ring at top and bottom. Gates: metal1 bar per row (rows 1..6)
  = IREF; the bars are joined by two metal2 spines (columns 3 and 4) that
  leave the array at the top: pin IREF. Reference: drain strapped to its own
  gate bar. Dummies: drain, gate and source strapped together on metal1
  (VDD); body = n-well = VDD.
* Drains: each unit's drain leaves on a metal1 jog to its own metal2 **lane**
  over the gate of its column (lane x = 1.05 + 0.6 (r-1) um, r = array row)
  and runs straight down to its switch cell.
* **Switch/driver block** (bottom): six rows, one per array row r = 1..6,
  one cell per array column (only where the array holds a unit, so the cell
  of unit (r,c) sits straight below its column at depth r). Each cell: switch
  pair MSP/MSN (shared NS diffusion), inverters MI1P/N, MI2P/N. Per row: a
  pfet n-well with its own n-tap VDD rail, and a **p-tap ring (VSS)** around
  the nfet row (lower rail with metal1 VSS, upper rail, end closures). Gate
  signals cross the upper rail on li/metal1, never on poly.
* Buses: per block row metal3 D0..D4, OUTN, OUTP; metal4 straps at the left
  (D0..D4) and right (OUTN, OUTP); metal2 straps VSS (left) and VDD (right,
  also tied to the guard ring).

Ports (`port make` 1..10): VDD (met2, bottom right), VSS (met2, bottom left),
IREF (met2, top), D0..D4 (met4, bottom left), OUTP, OUTN (met4, bottom
right). The extracted `.subckt` order is `VDD VSS IREF D0 D1 D2 D3 D4 OUTP
OUTN`; Magic adds **no** substrate (VSUBS) port — the p-taps tie the
substrate to VSS (checked by `flow/pinorder.tcl` on both extractions).

## Common-centroid map

Row 7 on top, column 0 on the left (`layout/map.tcl`; 0..4 = unit of bit k,
R = reference, X = dummy):

```
r7  X X X X X X X X
r6  X X 4 4 4 4 X X
r5  X 4 2 3 3 2 4 X
r4  X 4 3 0 1 3 4 X
r3  X 4 3 1 R 3 4 X
r2  X 4 2 3 3 2 4 X
r1  X X 4 4 4 4 X X
r0  X X X X X X X X
```

Outer ring: 28 dummies; inner 6 x 6: 31 units + R + 4 dummies (inner corners).

Centroid argument: under the point reflection (r,c) -> (7-r, 7-c) about the
array centre (3.5, 3.5) bits 1, 2, 3, 4 and the dummies map onto themselves
(bit1 = the anti-diagonal pair of the centre 2x2, bit2 = the corners of the
square (2..5), bit3 = the ring around the centre 2x2, bit4 = the rest), so
their centroids are exactly the centre; bits 2..4 are also mirror-symmetric
about both axes. Because the physical pitch (6.0 um, with the 1.0 um centre
gap; 15.0 um rows) is symmetric about the centre, the same holds in microns.
Bit0 and R are single devices in the centre 2x2, the closest possible
positions: bit0 is offset (+0.5 row, -0.5 column) = (+7.5 um in y, -3.5 um
in x) from the centre, R by (-7.5 um, +3.5 um). A linear gradient therefore
cancels for bits 1..4 and leaves bit0 with a first-order error of half a
pitch (its weight is 1 LSB). `tests/centroid.tcl` recomputes all of this.

Wiring symmetry: lane length is linear in the array row (22.4 r + 5.3 um)
and every bit 1..4 has mean row 3.5, so the mean NS lane length (metal2 cap
on the switch source) per unit is the same for bits 1..4 (bit0: row 4).
Switch cells are identical; each cell's D input reaches its bit bus through
an identical stub/via2.

## Checks and fault knobs

| knob (`flow/layout.tcl --fault`) | what it does | caught by |
|---|---|---|
| `drain_open` | no via1 from unit (r1,c2)'s drain jog to its lane | `flow/lvs.tcl` (Netlists do not match) |
| `gate_short_b34` | metal3 bridge between D3 and D4 buses (block row 3) | `flow/lvs.tcl` (pin matching fails) |
| `poly_space_cut` | poly piece 0.17 um below device (0,0) | `flow/drc.tcl` (Magic + KLayout poly.2) |
| `no_guardring` | no n-tap ring / centre strip | `flow/wellcheck.tcl` |
| `no_nwell_overlap` | n-well stops inside the ring: ring nsdm uncovered | `flow/wellcheck.tcl` |

`tests/layout_faults.tcl` builds the default and every knob and asserts the
default passes DRC, LVS and wellcheck and each knob fails the intended check
with the intended reason.

DRC options: Magic `drc(full)` on the cell read back from the GDS; KLayout
`sky130A_mr.drc` with `feol=1 beol=1 offgrid=1 seal=0 floating_met=0` (the
deck has no density/fill checks; no seal ring in a block).
