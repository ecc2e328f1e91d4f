# blocks/ixsteer/layout.tcl -- ixsteer's layout: its parameters for the
# generator library (layout/) and the top procedure that assembles it.
# Run by layout/gen.tcl (flow/phys/layout.tcl -block ixsteer); docs/layout.md.
ix::params {
    cell ixsteer
    # common-centroid assignment of the 8x8 source array, top row (r7)
    # first, column 0 on the left.  0..4 = unit of bit k, R = reference
    # (diode), X = dummy.  Inner 6x6: bit0 and R share the centre 2x2 with
    # bit1; bit2 on the (2,2) diagonal square; bit3 a ring around the
    # centre; bit4 the rest; the four inner corners are dummies.  Every bit
    # set is point-symmetric about the array centre (3.5,3.5) except the
    # single devices bit0 and R (tests/centroid.tcl).
    map {
        {X X X X X X X X}
        {X X 4 4 4 4 X X}
        {X 4 2 3 3 2 4 X}
        {X 4 3 0 1 3 4 X}
        {X 4 3 1 R 3 4 X}
        {X 4 2 3 3 2 4 X}
        {X X 4 4 4 4 X X}
        {X X X X X X X X}
    }
    # bit k = map code k; its data bus and pin
    bits {D0 D1 D2 D3 D4}
    inputs {D0 D1 D2 D3 D4}
    # unit source: low-Vt pfet (sky130_fd_pr__pfet_01v8_lvt) W 14 L 5
    unit {type plvt w 14 l 5}
    # column pitch 6.0, row pitch 15.0, 1.0 extra between columns 3 and 4
    array {px 6.0 py 15.0 gap 1.0}
    # drain lanes (metal2): 0.14 wide at 0.69 pitch, x 0.71..4.16 in the
    # column, between the IREF spine and the switch cell's OUT stubs; the
    # narrow, far-apart lanes keep the switch pair's source node NS small
    # (its capacitance delays a unit whose D rises and advances one whose D
    # falls: docs/hand_analysis.md 13.8)
    lane {x0 0.71 dx 0.69 w 0.14}
    # switch rows: row r (1..6) at y0 - rowh r; row x extent; pin y.
    # rowh, ybot and the tracks above the data tracks are those of the
    # switch cell with 0.5 nfets; the cell's sizes come from the netlist
    # (below) and its wider nfets add their lift (layout/su.tcl).  Data
    # tracks on metal4 over a metal3 VSS plane (dplane): the lanes that
    # cross a row's data tracks lie under the plane
    sw {y0 -3.0 rowh 7.4 xl 4.6 xr 43.2 ybot -49.0 dlayer metal4 dplane 1}
    # tracks of a switch row (track centre lines): D0..D4 on metal4 (0.33
    # wide, 0.8 pitch); on metal3 (0.5 wide, 0.3 apart) a VSS shield SH1
    # between the data band and OUTN, OUTN, OUTP, and a VSS shield SH2 on
    # top, between OUTP and the D0 track of the next row up: no D track is
    # adjacent to an OUT track
    tracks {D0 0.5 D1 1.3 D2 2.1 D3 2.9 D4 3.7 SH1 4.5 OUTN 5.3 OUTP 6.1 SH2 6.9}
    # vertical straps: D0..D4 metal3 left (0.85 pitch, clear of the shields'
    # VSS tie at 4.9), VSS metal2 left, VDD metal2 and OUTN/OUTP metal4 right
    straps {D0 0.5 D1 1.35 D2 2.2 D3 3.05 D4 3.9 VSS 4.9 VDD 43.55 OUTN 44.5 OUTP 45.4}
    ports {VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN}
    # fault knobs (flow/phys/layout.tcl --fault; flow/faults.tcl says what
    # catches each): name -> modifications (layout/param.tcl)
    knobs {
        none {}
        drain_open       {dev {{1 2} {drainvia 0}}}
        gate_short_b34   {short {{3 20.0 D3 D4}}}
        short_d2d3       {short {{4 26.0 D2 D3}}}
        poly_space_cut   {paint {{poly 0 -0.50 1 -0.30}}}
        no_guardring     {guard 0}
        no_nwell_overlap {wellover 0}
        dummy_w12        {dev {{0 0} {w 12}}}
        dummy_gate_bias  {dev {{1 1} {dummybias 1}}}
        gate_open_msb    {dev {{1 2} {gcon 0}}}
        outpn_labels     {swap {OUTP OUTN}}
    }
}

# the switch cell's device sizes from the unit subcircuit (switch pair,
# inverters MI1/MI2; docs/hand_analysis.md 13.3 for MI1): a size change in
# the netlist reaches the layout, and the six switch rows grow with the
# cell (the array's unit W/L stays 14/5: LVS checks it device by device)
apply {{} {
    set subs [ix::sp_read [file join [file dirname [file normalize [info script]]] netlist ixsteer.spice]]
    ix::su_netlist $subs ixsteer_unit 6
    # the reference's replica switch XMRS (the unit's switch, drawn above
    # the array)
    foreach k {w l} { dict set ix::P replica $k [ix::sp_devpar $subs ixsteer XMRS $k] }
}}

# the block: array (with replica and ring), switch rows, ports
proc ix::top {} {
    ix::array
    ix::block
    set rects [dict create IREF [ix::iref_pin]]
    foreach b {D0 D1 D2 D3 D4} { dict set rects $b [ix::strap_pin $b metal3 0.15] }
    foreach b {OUTP OUTN} { dict set rects $b [ix::strap_pin $b metal4 0.25] }
    foreach b {VDD VSS} { dict set rects $b [ix::strap_pin $b metal2 0.16] }
    ix::ports [ix::p ports] $rects
}
