# ixsteer.tcl -- Magic Tcl generator of the ixsteer layout (headless).
# Environment: IX_OUT (output directory, required), IX_FAULT (fault knob or
# "none").  Writes $IX_OUT/ixsteer.mag and $IX_OUT/ixsteer.gds.
# Fault knobs (for CI only, default none): drain_open gate_short_b34
# poly_space_cut no_guardring no_nwell_overlap dummy_w12 dummy_gate_bias
# short_d2d3 gate_open_msb outpn_labels (flow/faults.tcl says what each is)
snap internal
set here [file dirname [info script]]
foreach f {prims map array su block} { source [file join $here $f.tcl] }

set fault [expr {[info exists env(IX_FAULT)] ? $env(IX_FAULT) : "none"}]
set out $env(IX_OUT)
set knobs {none drain_open gate_short_b34 poly_space_cut no_guardring no_nwell_overlap
           dummy_w12 dummy_gate_bias short_d2d3 gate_open_msb outpn_labels}
if {[lsearch $knobs $fault] < 0} { puts "FAIL unknown fault knob $fault"; exit 1 }

cd $out
drc off
file delete -force ixsteer.mag ixsteer.gds
load ixsteer
set ybot -49.0
ix::array $fault
ix::block $fault $ybot
if {$fault eq "poly_space_cut"} {
    # poly 0.17 below device (0,0): below poly.2 (0.21)
    ix::R poly 0 -0.50 1 -0.30
}

# ports, in the interface order
set pins {}
foreach b {D0 D1 D2 D3 D4 OUTP OUTN} {
    set x [ix::strapx $b]
    lappend pins $b metal4 [expr {$x-0.25}] $ybot [expr {$x+0.25}] [expr {$ybot+0.5}]
}
foreach b {VDD VSS} {
    set x [ix::strapx $b]
    lappend pins $b metal2 [expr {$x-0.16}] $ybot [expr {$x+0.16}] [expr {$ybot+0.5}]
}
lappend pins IREF metal2 [expr {[ix::colx 3]+0.2}] 121.2 [expr {[ix::colx 4]+0.5}] 121.6
set order {VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN}
foreach {n l a b c d} $pins { set P($n) [list $l $a $b $c $d] }
if {$fault eq "outpn_labels"} {
    # fault: the OUTP and OUTN labels (and ports) sit on each other's strap
    set t $P(OUTP); set P(OUTP) $P(OUTN); set P(OUTN) $t
}
set i 0
foreach n $order {
    incr i
    lassign $P($n) l a b c d
    box values [ix::u $a] [ix::u $b] [ix::u $c] [ix::u $d]
    label $n c $l
    port make $i
    if {$n eq "VDD" || $n eq "VSS"} {
        port use [expr {$n eq "VDD" ? "power" : "ground"}]
        port class inout
    } elseif {[string match D* $n]} {
        port class input; port use signal
    } else {
        port class inout; port use analog
    }
}
select top cell
set bb [box values]
puts [format "BBOX_UM %.3f %.3f %.3f %.3f" {*}[lmap v $bb {expr {$v/200.0}}]]
save ixsteer
gds write ixsteer.gds
quit -noprompt
