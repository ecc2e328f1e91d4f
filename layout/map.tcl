# map.tcl -- common-centroid assignment of the 8x8 source array (docs/layout.md).
# Row r = 0 (bottom) .. 7 (top), column c = 0 (left) .. 7.  Codes:
#   0..4 = unit of bit k, R = reference (diode), X = dummy.
# Inner 6x6: bit0 and R share the centre 2x2 with bit1; bit2 on the (2,2)
# diagonal square; bit3 a ring around the centre; bit4 the rest; the four
# inner corners are dummies.  Every bit set is point-symmetric about the
# array centre (3.5,3.5) except the single devices bit0 and R (see docs).
namespace eval ix {}
set ix::MAP {
    {X X X X X X X X}
    {X X 4 4 4 4 X X}
    {X 4 2 3 3 2 4 X}
    {X 4 3 0 1 3 4 X}
    {X 4 3 1 R 3 4 X}
    {X 4 2 3 3 2 4 X}
    {X X 4 4 4 4 X X}
    {X X X X X X X X}
}
# the list above is written top row first; ix::cell r c returns the code
proc ix::cell {r c} { return [lindex [lindex $ix::MAP [expr {7 - $r}]] $c] }
