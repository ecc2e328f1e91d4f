# ixsteer layout (issue M3)

Generator: the library `layout/` (Magic Tcl, headless, shared by every
block) run on ixsteer's parameters and top procedure
`blocks/ixsteer/layout.tcl` (see "Generator library" below). All devices
are painted (pdiff/pfet/poly/contacts), no kit cell is instantiated. Output
goes to `build/` only. Bounding box 51.48 x 179.60 um = **0.00925 mm^2** (limit
0.015 mm^2; 173.60 um tall before the MI1 resize of M6, see "Switch/driver
cell"); `flow/phys/layout.tcl` fails if it is over.

![layout](../blocks/ixsteer/img/layout.png)

## Floorplan

* **Source array** (top): 8 x 8 low-Vt pfet (Magic `pfetlvt`,
  sky130_fd_pr__pfet_01v8_lvt) W14 L5, one LVTN implant over the array, column pitch 6.0 um, row pitch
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
  leave the array at the top: pin IREF. Reference: its drain (NSR) leaves
  on a metal1 jog to its own lane (column 4, the lane of row 3) and runs
  **up** to the replica switch XMRS (pfet_01v8 1/0.2, the unit switch's W/L,
  read from the netlist) drawn above the
  top guard ring, in an extension of the array n-well; XMRS's drain joins
  the IREF metal2 at the pin, its gate is on VSS through a metal3 line down
  column 4 (over the device's drain side, clear of the lanes) to the top
  VSS shield track SH2 of the switch block. The LVTN implant ends 2.8 um
  from XMRS (lvtn.3a/3b). Dummies: drain, gate and source strapped together on metal1
  (VDD); body = n-well = VDD.
* Drains: each unit's drain leaves on a metal1 jog to its own metal2 **lane**
  over the gate of its column (lane x = 0.71 + 0.69 (r-1) um, r = array row;
  0.14 wide; vias with a 0.26-wide pad) and runs straight down to its switch
  cell. The lane is the switch pair's source node NS: its capacitance,
  through the on-switch's DIBL, was the extracted carry glitch
  (docs/hand_analysis.md 13.8). Narrow and 0.55 apart (were 0.3 wide, 0.3
  apart), the lanes carry 16.6 fF of wiring each on average (19.7 before;
  NS-NS coupling 7.4 fF instead of 10.6); 0.69 is the widest pitch that
  keeps six lanes and their vias between the IREF spine (x 0.5) and the
  switch cell's OUT stubs (x 4.45).
* **Switch/driver block** (bottom): six rows, one per array row r = 1..6,
  one cell per array column (only where the array holds a unit, so the cell
  of unit (r,c) sits straight below its column at depth r), row pitch 8.4
  um. Each cell: switch pair MSP/MSN (shared NS diffusion), inverters
  MI1P/N, MI2P/N at the netlist's sizes (see "Switch/driver cell"). Per row: a
  pfet n-well with its own n-tap VDD rail, and a **p-tap ring (VSS)** around
  the nfet row (lower rail with metal1 VSS, upper rail, end closures). Gate
  signals cross the upper rail on li/metal1, never on poly.
* Buses: per block row the data tracks D0 D1 D2 D3 D4 on **metal4** (0.33
  wide, 0.8 pitch, y 0.5..3.7 in the row) over a **metal3 VSS plane** (y
  0.185..4.1, from the VSS strap to the row's end, a hole 1.55 x 1.18 around
  each cell's data via; `sw dplane`), then metal3 tracks 0.5 wide, 0.3
  apart: **SH1 (VSS shield)** 5.5, OUTN 6.3, OUTP 7.1, **SH2 (VSS shield)**
  7.9; metal3 straps at the left (D0..D4, x 0.5..3.9, 0.85 pitch) and
  metal4 straps at the right (OUTN, OUTP); metal2 straps VSS (left) and VDD
  (right, also tied to the guard ring). The drain lanes of the rows below
  cross every data band of the rows above theirs: the plane lies between
  them (D → NS 0.52 fF per unit before, 0 now: a data edge put C × 1.8 V on
  the NS of units that do not switch, docs/hand_analysis.md 13.7). See
  "Data/output shielding" below.

Ports (`port make` 1..10): VDD (met2, bottom right), VSS (met2, bottom left),
IREF (met2, top), D0..D4 (met3, bottom left), OUTP, OUTN (met4, bottom
right). The extracted `.subckt` order is `VDD VSS IREF D0 D1 D2 D3 D4 OUTP
OUTN`; Magic adds **no** substrate (VSUBS) port — the p-taps tie the
substrate to VSS (checked by `flow/phys/pinorder.tcl` on both extractions).

## Common-centroid map

Row 7 on top, column 0 on the left (`map` in `blocks/ixsteer/layout.tcl`; 0..4 = unit of bit k,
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
pitch (its weight is 1 LSB). `tests/centroid.tcl` recomputes all of this
from the map, the intended placement; it never reads the layout.

The generated layout is held to the map on the product:
`flow/phys/placement.tcl` (`make placement`, a `make test` step of every
block) extracts the GDS flat with Magic, takes every device of the unit's
model and W/L as the array device of the cell its gate lies on, and traces
each one: a dummy has drain and source on the supply, the reference's
switch leads back to its own gate, and a unit's drain leads through its
switch pair to the pair's gates and back through the inverters that drive
them to the one data line (D0..D4) that steers it. Each line's traced
cells must be the map's and its traced centroid the map's; every line of
two units or more must sit on the array centre (a linear gradient
cancels). A failure names the line, the cells off the map and the centroid
offset in um (the extraction's device point, the gate's lower-left corner:
bits 1..4 of the clean layout at (21.500, 52.500)). DRC, LVS and the well
check cannot see two switch cells that read each other's line (the netlist
is the same); the fault table's `cc_wired_b34` plants that generator bug
(row r4: the bit-4 unit of column 1 and the bit-3 unit of column 2): the
trace puts bit 3 at x 20.750 (-0.750) and bit 4 at 21.875 (+0.375), LVS
passes.

Wiring symmetry: lane length is linear in the array row (23.4 r + 4.3 um)
and every bit 1..4 has mean row 3.5, so the mean NS lane length (metal2 cap
on the switch source) per unit is the same for bits 1..4 (bit0: row 4).
Switch cells are identical; each cell's D input reaches its bit bus through
an identical stub/via2.

## Data/output shielding

A data edge (1.8 V) coupling into OUTP/OUTN through C injects a charge
C * 1.8 V straight into the 2 kOhm || 1 pF load, so every D<k> <-> OUT
capacitance adds directly to the glitch (24 fF ~ 87 pV.s, against a 20 pV.s
limit). The bus tracks are therefore arranged so that no D line is ever
next to, over or under an OUT line:

* Within a block row, SH1 (metal3, VSS) lies between D4 and OUTN. Above
  OUTP, SH2 (metal3, VSS) lies between OUTP and the D0 track of the next
  row up. Both shields span the whole row (x 4.65 .. 43.2) and are tied by
  a via2 to the VSS metal2 strap at x 4.9 in every row.
* The D buses run only from their straps (metal3, x 0.5..3.9) to just past
  the last cell's D via (column 6, x 37.75). The OUT buses run only from
  the first cell's OUT vias (x 10.0) to their metal4 straps (x 44.5, 45.4).
  So the D straps cross no OUT bus and the OUT metal4 straps cross
  no D bus. (Before this change the D4 strap overlapped the start of the OUT
  buses.)
* Inside a cell the D stub (metal2, x 0.3) reaches only D tracks, and the
  OUT stubs (metal2, x 4.6 / 5.2) reach only the OUT tracks above SH1. The
  local DB/DD drive (poly/li/metal1) ends at y 5.63, under SH1 (5.25..5.75);
  nothing of it lies under an OUT track (OUTN starts at 6.05). (Row
  coordinates since the MI1 resize; before it everything from SH1 up sat
  1.0 lower in a 7.4 row.)
* Every D track has the same neighbours in every row (D1..D3 between D
  tracks, D4 between D3 and SH1, D0 above SH2 of the row below; only the
  bottom row's D0 has nothing below), and every cell reaches its buses
  through the same stubs and vias, so the routing is the same per bit.

Coupling from D<k> and from each bit's DB/DD to OUTP/OUTN in the extracted
netlist (`build/ixsteer/layout/rc/ixsteer_rc.spice`, fF, summed over all the
resistor-split subnodes of each net; ext2spice `cthresh` 0.1 fF). DB/DD
were found as the nfet inverter outputs driven by D<k> and by DB<k>.

| net | OUTP before | OUTN before | OUTP after | OUTN after |
|---|---|---|---|---|
| D0 | 6.626 | 0.166 | 0 | 0 |
| D1 | 0 | 0.138 | 0 | 0 |
| D2 | 0 | 0.159 | 0 | 0 |
| D3 | 0.160 | 0.240 | 0 | 0 |
| D4 | 0.738 | 24.094 | 0.294 | 0.308 |
| DB0..DB4, DD0..DD4 | 0 | 0 | 0 | 0 |

"0" means no capacitor of 0.1 fF or more between the two nets in the
netlist. Glitch at the 15<->16 transition, extracted view, tt 27 (`flow/char/run_corners.tcl
-view ext -form short`): 33.43 pV.s before, 9.31 pV.s after (limit 20;
schematic 2.9). Area is unchanged (the shields fit in the 7.4 um row pitch).

The current layout (8.4 um rows since the MI1 resize, same track order,
shields unchanged; `make coupling BLOCK=ixsteer`, `flow/phys/coupling.tcl`,
at commit a1bf01f): D0-OUTP 0.672 fF, D0-OUTN 0.380, D4-OUTP 0.317,
D4-OUTN 0.512, every other D, DB and DD net 0 (< 0.1 fF); limit 2 fF. The
extracted glitch figures above predate the MI1 resize; the current
extracted glitch is the `glitch_diff_pvs` row of
`blocks/ixsteer/datasheet.md`.

## Switch/driver cell (`layout/su.tcl`)

The cell's device sizes are read from the block's unit subcircuit
(`ix::su_netlist`, called by `blocks/<block>/layout.tcl` with the
netlist reader `layout/spice.tcl`): switch pair XMSP/XMSN, inverters
XMI1P/N, XMI2P/N. Every L must be the drawn 0.15, the pair equal, each
pfet at most 1.0 wide (the cell's pfet row), else the generator stops.
Cell-local y (0 = row bottom, both blocks' x as before):

| y | what |
|---|---|
| 0..0.4 | lower p-tap rail (VSS, li + metal1) |
| 0.85..0.85+W | nfets MI1N, MI2N (bottoms aligned) |
| 1.685+n | nfet gate contacts (D, DB) |
| 2.1+n..2.5+n | upper p-tap rail; DB crosses it on li/metal1 at 2.2+n..2.43+n, DD on metal1 at 2.65+n..2.88+n |
| 2.9+n+dy.. | n-well; pfet gate contacts at 3.145+n+dy |
| ..4.5+n+dy | pfets MI1P, MI2P and the switch pair, tops aligned (each W down from the top) |
| 4.9/5.4/5.9+n+dy | NS, OUTP, OUTN metal1 levels; VDD n-tap rail 6.3+n+dy..6.7+n+dy |

n = `ix::sulift` = max(W MI1N, W MI2N) − 0.5 (the cell was drawn for 0.5
nfets); dy = the block's lift of the well half (`sw dy`: 0 in ixsteer,
0.5 in ixsteer6). The lift n grows the row pitch (`sw rowh`), every
non-data track of `tracks` (shields, outputs) and the straps' bottom
(`sw ybot`, n per row); the data tracks stay. The track order and the
shields are the same for any n.

* **ixsteer** (issue M6, MI1 resized for a centred trip point,
  docs/hand_analysis.md 13.3): MI1P 0.7/0.15 (y 4.8..5.5), MI1N 1.5/0.15
  (y 0.85..2.35), MI2P 1/0.15, MI2N 0.5/0.15, pair 1/0.15: n = 1.0, row
  pitch 7.4 -> **8.4 um**, six rows: +6.0 um height (bbox 51.48 x 179.60,
  0.00925 mm^2). Since 13.8 the pair is 1/0.2: the cell reads the pair's
  L from the netlist (`sw lsw`, 0.15..0.5), everything of the pair right of
  its first gate moves right by L − 0.15 (NS diffusion and riser), right of
  the second by twice that (OUTN diffusion and riser); same height.
* **ixsteer6**: its unit (`blocks/ixsteer6/netlist/ixsteer6_unit.spice`)
  has MI1P 0.42/0.15, MI1N 1.26/0.15, MI2P 1/0.15, MI2N 0.5/0.15, the
  pair 0.5/0.2: n = 0.76, row pitch 8.0 -> **8.76 um**, five rows: +3.80
  um height (bbox 96.59 x 141.65, 0.01368 mm^2); its digital rows move
  down with the switch rows (`blocks/ixsteer6/layout.tcl`). While its
  unit still had MI1 p 1 / n 0.5 (n = 0, row pitch 8.0) its GDS was
  identical to the one before the parametrisation (KLayout XOR,
  `tests/gds_xor.py`: 0 differences on 24 layers).

Check of the parametrisation: the generator run on ixsteer with the unit's
previous sizes (p 1 / n 0.5) gives a GDS identical to the one before this
change (XOR 0 on 22 layers). `tests/layout_xor.tcl` (against the
hard-wired generator 06f1889) no longer applies to ixsteer's default
layout: the resize changes the switch rows on purpose.

## Checks and fault knobs

| knob (`flow/phys/layout.tcl --fault`; `knobs` in `blocks/ixsteer/layout.tcl`) | what it does | caught by (reason) |
|---|---|---|
| `drain_open` | no via1 from unit (r1,c2)'s drain jog to its lane | `flow/phys/lvs.tcl` (a layout net with one S/D and no schematic net), DNL (extracted) |
| `gate_short_b34` | metal4 bridge between the D3 and D4 tracks (block row 3) | `flow/phys/lvs.tcl` (net D4 has 24 gates vs 16; schematic D3 unmatched), INL (extracted) |
| `short_d2d3` | metal4 bridge between the D2 and D3 tracks (block row 4) | `flow/phys/lvs.tcl` (net D3 has 12 gates vs 8; schematic D2 unmatched), INL and DNL (extracted) |
| `poly_space_cut` | poly piece 0.17 um below device (0,0) | `flow/phys/drc.tcl` (Magic + KLayout poly.2) |
| `no_guardring` | no n-tap ring / centre strip | `flow/phys/wellcheck.tcl` (guard ring missing) |
| `no_nwell_overlap` | n-well stops inside the ring: ring nsdm uncovered | `flow/phys/wellcheck.tcl` (nsdm not covered, enclosure short) |
| `dummy_w12` | dummy (0,0) drawn W 12 instead of 14 | `flow/phys/lvs.tcl` device-by-device run (property w: layout X.. at (0,0) w=12 vs schematic MDUM.. w=14); the kit-setup run alone passes it (parallel dummies merge, 446 vs 448 is inside 1 %) |
| `dummy_gate_bias` | dummy (1,1)'s gate bar run on to the IREF bar, its drain tied to the VDD tie below | `flow/phys/lvs.tcl` (net IREF has 33 gates vs 32); no DC effect, so no spec row sees it |
| `gate_open_msb` | MSB unit (1,2) without its poly contact: floating gate | `flow/phys/lvs.tcl` (IREF 31 gates vs 32, a one-gate net unmatched), DNL at step 16 (extracted, the bench's 1 TΩ rshunt holds the floating gate) |
| `outpn_labels` | the OUTP and OUTN labels/ports on each other's strap | `flow/phys/lvs.tcl` (pins do not correspond), LSB and offset (extracted); `flow/phys/pinorder.tcl` passes: the port order by name is intact |

Two schematic patches of the fault table hold LVS just past its limits,
against the committed layout: `ref_w_1pct` (the reference device W 14.15
in the schematic, 14 drawn: 1.07 %, past netgen's 1 % MOS tolerance; both
runs name the device) and `sch_ports_d3d4` (D3 and D4 swapped in the
schematic's `.subckt` line: netgen pairs pins by name and reports a unique
match; `flow/phys/lvs.tcl`'s own port-order comparison fails it, naming
positions 7 and 8). ixsteer6 has the same two (XMREF0 W 7.58 against 7.5).

`flow/faults.tcl` (`make faults`) builds every knob and requires each check
of the fault table to end FAIL with the named reason; a crash, a singular
matrix or a missing file is an ERROR, not a catch. A generator bug is
planted without a knob (fault source `rewire`): a copy of `layout/` under
`build/<block>/faults/<name>/lib` whose switch rows read the lines of two
cells exchanged (`cc_wired_b34`: caught by `flow/phys/placement.tcl`, LVS
passes). The default layout passes DRC, LVS (both runs), wellcheck and
the placement trace in `make test`.

DRC options: Magic `drc(full)` on the cell read back from the GDS; KLayout
`sky130A_mr.drc` with `feol=1 beol=1 offgrid=1 seal=0 floating_met=0` (the
deck has no density/fill checks; no seal ring in a block).

## Generator library

`layout/` is a library; what is a block's own lives in `blocks/<name>/layout.tcl`.

| file | what |
|---|---|
| `layout/gen.tcl` | Magic driver: sources the library and `$IX_BLOCK_DIR/layout.tcl`, applies the knob `$IX_FAULT`, calls the block's `ix::top`, writes `$IX_OUT/<cell>.mag/.gds`, prints `BBOX_UM` |
| `layout/param.tcl` | `ix::params TEXT` (the block's dict; `#` lines are comments), `ix::p KEY..`, knob look-ups `ix::f`, `ix::devmod` |
| `layout/prims.tcl` | rectangles, origin shift, contacts/vias, MOS strips |
| `layout/map.tcl` | reading the block's `map` (N from its size), `ix::cells_of`, `ix::is_unit` |
| `layout/array.tcl` | N x N source array of the block's `unit` device, IREF bars and spines, drain lanes, replica switch, guard ring, n-well |
| `layout/su.tcl` | switch/driver cell (sizes from the unit netlist: `ix::su_netlist`), row geometry (`sw`), bus `tracks` |
| `layout/block.tcl` | switch rows: p-tap rings, n-wells, rails, metal3 buses (`bits`, shields `SH*`), straps |
| `layout/pins.tcl` | labels and ports in the block's order (`ix::ports`), strap and IREF pin shapes |

A block's parameters: `cell`, `map`, `bits`, `inputs`, `unit {type w l}`,
`array {px py gap}`, `lane {x0 dx}`, `sw {y0 rowh xl xr ybot}` (plus the
cell sizes `wsw wi1p wi1n wi2p wi2n` that `ix::su_netlist` sets), `tracks`,
`straps`, `ports`, and `knobs` (knob name -> modifications: `dev`, `short`,
`guard`, `wellover`, `paint`, `swap`; `layout/param.tcl`). The fault knobs
are therefore generic: a block names where a knob strikes, the library
draws it.

`flow/phys/layout.tcl ?-block NAME? ?--fault KNOB? ?--out DIR? ?--lib DIR?`
(block: `-block`, else `$BLOCK`, else ixsteer; out `build/<NAME>/layout`;
`--lib` a copy of the library, for the planted generator bugs of
`flow/faults.tcl`).

The refactor from the hard-wired generator left ixsteer's geometry
unchanged: `tclsh tests/layout_xor.tcl` takes the old generator from git
(06f1889, `git archive` into `build/xor/`), builds both, and XORs them with
KLayout (`tests/gds_xor.py`: every layer, every label): 0 differences on
all 22 layers, for the default layout and each of the 10 knobs. The
library grew afterwards (rectangular arrays, tap strips, several
references, lifted switch cells, metal4 data tracks, the digital rows);
every addition is a parameter whose default keeps ixsteer as it was, and
the XOR is rerun after each.

Library files added for ixsteer6: `layout/ccmap.tcl` (common-centroid map
generator for binary + unary segments), `layout/spice.tcl` (netlist reader
and flattener), `layout/dig.tcl` (digital rows drawn from the netlist, and
their router).

# ixsteer6 layout (issue M8)

Generator: the same library, run on `blocks/ixsteer6/layout.tcl`
(`make layout BLOCK=ixsteer6`: `tclsh flow/phys/layout.tcl -block ixsteer6`,
output `build/ixsteer6/layout/`). Netlist: `blocks/ixsteer6/netlist/ixsteer6.spice`
(the top; it includes the other netlists of that folder). Bounding box
96.59 x 141.65 um = **0.01368 mm^2** (limit 0.015 mm^2). Everything is painted from kit layers: no kit cell, no
Magic device generator.

## Floorplan (top to bottom)

* **Replicas** of the two reference legs (XMRS0/1, pfet_01v8 0.5/0.2)
  above the array, each in its own n-well with its own tap (as ixsteer's).
* **Source array**: 15 x 7 low-Vt pfet W 7.5 L 5 (inner 13 x 5 = 63 units +
  the 2 reference legs; 40 dummies in the ring, as the netlist has them).
  The unit's W and L, the switch width and the replicas' width are read
  from the netlist (a size change there reaches the layout; the reference
  legs and dummies must be the unit's size). Column pitch 6.0, row pitch
  W + 1.0 = 8.5. Four n-tap strips in 1.0 gaps
  after columns 2, 5, 8, 11 (symmetric about the centre column): every
  pdiff lies within ~10 um of an n-tap (LU.3, 15 um). One n-well covers
  the array, the n-tap guard ring and the ring's nsdm (0.4 beyond the tap;
  `make wellcheck BLOCK=ixsteer6`: `flow/phys/wellcheck.tcl` passes). IREF: the gate bars of the
  five inner rows, two metal2 spines on columns 6 and 8 (the reference
  legs' columns); no metal2 join at the top (the left leg's drain lane
  comes up between the spines; the bars join them): `array join 0`; the
  pin sits on the right spine's top.
* **Switch rows**: one per inner array row (5), one switch/driver cell per
  unit below its column (ixsteer's cell with the switch pair at W 0.5 and
  its well half lifted by `dy` 0.5), row pitch 8.76 (8.0 + the lift n =
  0.76 of its MI1N 1.26, see "Switch/driver cell"). The lines of the
  units in a row get a **metal4 track over the cell** (0.33 wide, 0.63
  pitch, y 0.45..4.23 in the cell: the lift leaves the data tracks in
  place, over the nfets and below the pfets, whose diffusion now starts
  at 4.76); 7 lines in rows 1 and 5, 6 in
  rows 2 and 4, 4 in row 3 (`rowtracks`). Under them a **metal3 VSS
  plane** as in ixsteer (`sw dplane`): the drain lanes of the rows below
  cross the data bands above theirs, and the plane takes the data edges'
  charge that would land on NS. Its top edge stays 0.4 below SH1 (the
  wide-metal spacing; merging the two would make SH1 wide metal beside
  OUTN), and a via hole closer than 0.3 to an edge opens through it.
  Each data track ends at its line's last cell in the row (`sw dtrim`:
  neighbouring tracks couple, T1–T2 43 → 33 fF; a line that switches
  alone charges that coupling, `docs/ixsteer6_hand_analysis.md` 7.2).
  Drain lanes 0.14 wide at 0.75 pitch (`lane {x0 1.05 dx 0.75 w 0.14}`;
  were 0.3 at 0.6), the switch pair and the replicas at L 0.2. Above the
  data tracks, on metal3 as in ixsteer: SH1 (VSS), OUTN, OUTP, SH2 (VSS). The ten lines come down on
  metal3 straps left of the rows (0.63 pitch), VSS metal2 at x 4.9, VDD
  metal2 and OUTN/OUTP metal4 on the right (x 88.55, 89.5, 90.4) down to
  the pins at the bottom edge.
* **Digital rows** (4, pitch 7.6, `layout/dig.tcl`): the cells are drawn
  from the netlist itself. Each leaf subcircuit (inverters, NAND/NOR,
  AOI/OAI, transmission gate, load pad) is one n and one p diffusion strip
  with its gates in the Euler order the block gives (`leaves`); widths,
  lengths and series nodes are read from the netlist and every device of
  the subcircuit must be matched by exactly one drawn column, else the
  generator stops. Rows: FT1..FT4; FT5..FT7, FB2 and three of B2's load
  pads; FB0, FB1, the 13 pads of B0/B1 and B2's fourth; clock buffer and
  decoder beside the input pins, with the binary lines' delay buffers
  (x2 and x8 per line; the flip-flops' x8 output inverter, four fingers,
  made the second row 1.5 um too long for all four pads). The unit
  driver's MI1 nfet at 1.26 lifts each switch row (`ix::su_netlist`):
  bbox 96.59 × 141.65 µm, 0.01368 mm². Routing: every column is a metal1 lane (0.40 pitch), each
  terminal has a straight metal1 stub to one of 12 metal2 tracks over its
  row (two tracks when one cannot serve all of a net's stubs: the clock
  phases are the lower gate of one transmission gate and the upper of the
  next); rows are joined by metal3 verticals and metal4 hops; the ten
  retimed lines leave on metal4 to their straps; the inputs CLK, D0..D5
  leave down on metal3 to their pins. Every candidate shape is checked
  against the spacing of its layer with all shapes of other nets before it
  is placed. No digital shape lies right of x 88: the OUT straps pass no
  digital wire.

Ports (`port make` 1..12): VDD VSS IREF CLK D0..D5 OUTP OUTN; the lines
B0..T7 are labelled on their straps (named nets in the extraction).

## Unit placement and switching sequence

`layout/ccmap.tcl` builds the map from the physical column and row
centres. The inner grid is cut into symmetric atoms: **quads** (+-a, +-b)
mirrored about both axes, and on this odd grid the **axis pairs** (+-a, 0),
(0, +-b) and the centre. Every group of two units or more is made of
whole atoms (Q^2 placement, Van der Plas et al., JSSC 1999), so its
centroid is the array centre: a linear gradient in any direction and the
cross term xy cancel in **every** unary element and binary bit exactly.
B0 is the centre unit, the reference legs the pair beside it (h1). B1, B2
and the seven elements are the partition of the remaining atoms with the
smallest worst quadratic (x^2, y^2) error, found by exhaustive search.
The **switching sequence** T1..T7 is the order of the elements that keeps
the running sum of their residual quadratic errors - the INL of the
thermometer segment against its end-point line - smallest: the principle
of hierarchical symmetric switching (Cong and Geiger, TCAS-II 2003:
elements with opposite errors alternate), here found by trying all
7! = 5040 orders instead of taken from a table.

```
r5  X  T4 T7 T3 T5 T6 T1 T2 T1 T6 T5 T3 T7 T4 X
r4  X  T2 T1 T6 B2 T3 T4 T2 T4 T3 B2 T6 T1 T2 X
r3  X  T5 B1 T7 T5 T7 R  B0 R  T7 T5 T7 B1 T5 X
r2  X  T2 T1 T6 B2 T3 T4 T2 T4 T3 B2 T6 T1 T2 X
r1  X  T4 T7 T3 T5 T6 T1 T2 T1 T6 T5 T3 T7 T4 X
```
(outer ring rows r0, r6: dummies). `tclsh tests/gradient.tcl ixsteer6`
computes, in unit currents under a gradient that is 1 at the outermost
inner column (x terms) or row (y terms), the end-point line removed:

| code | units | lin x | lin y | xy | x^2 | y^2 |
|---|---|---|---|---|---|---|
| B0 | 1 | 0 | 0 | 0 | -0.401 | -0.516 |
| B1 | 2 | 0 | 0 | 0 | 0.615 | -1.032 |
| B2 | 4 | 0 | 0 | 0 | -0.606 | -1.063 |
| T1 | 8 | 0 | 0 | 0 | -0.275 | 0.873 |
| T2 | 8 | 0 | 0 | 0 | 0.789 | -0.627 |
| T3 | 8 | 0 | 0 | 0 | -1.012 | 0.873 |
| T4 | 8 | 0 | 0 | 0 | 0.888 | 0.873 |
| T5 | 8 | 0 | 0 | 0 | 0.289 | -0.127 |
| T6 | 8 | 0 | 0 | 0 | -1.012 | 0.873 |
| T7 | 8 | 0 | 0 | 0 | 0.725 | -0.127 |

Running sums of the thermometer segment (INL at codes 8, 16, .. 56):
x^2 -0.331 0.402 -0.666 0.166 0.399 -0.669 0; y^2 0.500 -0.500 0 0.500 0
0.500 0; linear and xy 0 at every code. Worst 0.669 (x^2), 0.500 (y^2);
over all 5040 orders of the same elements: best 0.669, median 1.500,
worst 2.467 (the test fails unless the chosen order is the best). With
five rows the y^2 errors come in steps of 0.5 (rows at y^2 = 0, 1/4, 1),
so 0.5 is the floor. For comparison, a raster placement (the elements
filling the rows in turn) leaves the linear y gradient at 16 unit
currents of INL and the quadratic at 6.2 (the test fails on it).
These are the map's figures (`tests/gradient.tcl` reads the map, not the
layout); that the generated layout's units are the map's is checked by
`flow/phys/placement.tcl` (Results below).

## Coupling of data to the outputs

`make coupling BLOCK=ixsteer6` (`flow/phys/coupling.tcl
build/ixsteer6/layout/rc/ixsteer6_rc.spice`) sums the extracted coupling
(ext2spice cthresh 0.1 fF) from each data net (the pins CLK, D0..D5, the
retimed lines B0..T7 and their DB/DD drive nets) to OUTP and OUTN. At
commit a1bf01f: T7-OUTN 0.495 fF (T7 has the top metal4 track of rows 1
and 5, nearest the OUT region), B2-OUTP 0.486, T7-OUTP 0.304, B2-OUTN
0.261, T1-OUTP 0.257, T6-OUTN 0.238, B0-OUTP 0.159, T1-OUTN 0.149,
T6-OUTP 0.149; every other pair of a data net and an output (CLK,
D0..D5 and every DB/DD net among them): none (< 0.1 fF). All below the 2 fF limit that the script holds for every
block (ixsteer's worst: D0-OUTP 0.672 fF).
No data wire crosses an OUT wire: the data tracks end below SH1, the data
straps are left of the rows, the OUT straps right, the digital rows end
left of them.

## Results

Each check is a `make` target on the generated GDS
(`build/ixsteer6/layout/ixsteer6.gds`); figures of commit a1bf01f.

| check | result |
|---|---|
| area (`make layout BLOCK=ixsteer6`) | 96.59 x 141.65 um = 0.01368 mm^2 |
| DRC (`make drc BLOCK=ixsteer6`: `flow/phys/drc.tcl GDS`) | Magic drc(full) 0 on the GDS read-back and 0 on the .mag; KLayout sky130A_mr.drc 0 |
| LVS (`make lvs BLOCK=ixsteer6`: `flow/phys/lvs.tcl GDS blocks/ixsteer6/netlist/ixsteer6.spice`) | "Circuits match uniquely" in both runs (kit setup; device by device), no property or port errors: 939 devices (353 nfet_01v8, 481 pfet_01v8, 105 pfet_01v8_lvt), 371 nets (device by device; the kit setup merges parallel devices to 822) |
| placement (`make placement BLOCK=ixsteer6`: `flow/phys/placement.tcl GDS`) | the extraction's 63 units traced to their lines B0..T7 as the map puts them, the 2 reference legs and 40 dummies on the map's cells; every line's centroid at the array centre (44.000, 25.500) um. Planted `cc_wired_b1t5` (B1's unit r3c2 and T5's r3c1 wired to each other's line): B1 offset -3.000 um, T5 +0.750 um in x; LVS passes |
| well/guard (`make wellcheck BLOCK=ixsteer6`: `flow/phys/wellcheck.tcl GDS`) | ring closed around all 105 p-diffusions of the array well, n-well covers the ring's nsdm, encloses the tap by >= 0.18 |
| extraction (`make extract BLOCK=ixsteer6`: `flow/phys/extract.tcl GDS`) | flattened, extresist (VDD/VSS resistance left out, `--full` for it): 4406 resistors, 1881 capacitors |
| pin order (`make pinorder BLOCK=ixsteer6`: `flow/phys/pinorder.tcl`) | VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN on the LVS and the RC netlist |
| smoke (inside `flow/phys/extract.tcl`, skipped with `--nosmoke`) | the extracted netlist only, tt (27 C): code 21 (D0, D2, D4 high), one CLK edge at 5 ns, currents read at 40 ns: I(OUTP) 104.71 uA, I(OUTN) 210.22 uA against code x 5 uA = 105 and (63 - code) x 5 uA = 210; the limit is 10 % |

## Fault knobs (ixsteer6)

The knobs are `knobs` in `blocks/ixsteer6/layout.tcl` (`tclsh
flow/phys/layout.tcl -block ixsteer6 --fault KNOB`). `make faults
BLOCK=ixsteer6` (`flow/faults.tcl`) runs the block's fault table
`blocks/ixsteer6/faults.tcl`: it builds each fault and requires every
check its entry names to end FAIL for the named reason (or PASS where
the entry says so); the clean layout passes DRC, LVS, wellcheck and the
placement trace. Each knob is planted by the entry named in the second
column:

| knob | entry | what it does | caught by (the entry's expected catches) |
|---|---|---|---|
| `unary_w25` | `unary_w25_lay` | the 8 sources of element T4 drawn W 2.5 | LVS (property w: layout w=2.5 vs schematic w=7.5) |
| `unary_drain_open` | `unary_drain_open` | no via1 from one T4 unit's drain jog to its lane | LVS kit setup (a layout net with one pfet_01v8_lvt S/D and no schematic net); DNL on the extracted view, worst at step 32 (`dnl_lsb`, supply 1.8 V) |
| `short_therm` | `short_therm` | metal4 bridge between the T1 and T2 tracks of switch row 1 | LVS kit setup (net T1: 16 gates vs 8; schematic T2 has no layout net); INL on the extracted view (`inl_lsb`, supply 1.8 V) |
| `poly_space_cut` | `poly_space_cut` | poly 0.17 below dummy (0,0) | DRC (Magic and KLayout poly.2) |
| `no_guardring` | `no_guardring` | no n-tap ring or strips | wellcheck (guard ring missing) |
| `no_nwell_overlap` | `no_nwell_overlap` | n-well inside the ring: nsdm uncovered | wellcheck (nsdm not covered, enclosure short) |
| `decoder_stuck` | `decoder_stuck_lay` | the decoder's T4 output (XDIG/XDEC/XT4, an inverter; net DT4) tied to VSS by li | LVS kit setup (net VSS: 1 nfet_01v8 gate layout vs 0 schematic; the schematic's DT4 has no layout net) |
| `outpn_labels` | `outpn_labels` | OUTP/OUTN labels on each other's strap | LVS (pins do not correspond); the pin-order check passes (the port order by name is intact) |

The same faults planted in the schematic are further entries of the
table: `unary_w25` (T4's 8 sources at W 2.5 in `ixsteer6_core.spice`)
is caught by DNL on the schematic view, worst at step 32;
`decoder_stuck` (XT4's input on VDD: T4 stuck at 0) by
`tests/test_ixsteer6_decoder_spice.tcl` (code 32, line T4) and by DNL on
the schematic view at step 32. The table also holds `ref_w_1pct` and
`sch_ports_d3d4` (LVS just past its limits, see "Checks and fault
knobs"), `cc_wired_b1t5` (placement, Results), `pins_swapped` (pin
order, position 11) and `lint_w_u` (lint).

Measured on 2026-12-16 (commit e5d2562, the layout of 96.59 x 137.85 um,
before the MI1 resize, the L 0.2 switch pair and the delay buffers on the
binary lines), with a smoke script no longer in the repository, on the
extracted `unary_w25` layout at tt 27: code 31 gave 155.09 uA, code 32
134.13 uA (the step from 31 to 32, which turns T4 on and the binary
segment off, went down by 4.2 LSB: DNL -5.2 LSB), code 42 184.16 uA
instead of 210, full scale 289.21 instead of 315; the clean extracted
layout gave 155.09 and 160.09 uA at codes 31 and 32. Not re-measured on
the current design.
