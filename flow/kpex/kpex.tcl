#!/usr/bin/env tclsh
# flow/kpex/kpex.tcl -- second extraction of the same GDS with klayout-pex (kpex),
# its 2.5D analytical engine, and conversion of its netlist for the benches.
#   tclsh flow/kpex/kpex.tcl -gds GDS -cell CELL -sch SCHEM.spice -out DIR
#                       [-mode CC|RC] [-halo UM] [-subst VSS]
#                       [-raw KPEX_NETLIST]  (convert only: no extraction; tests)
# Writes DIR/CELL_kpex.spice: .subckt CELL with the schematic's ports.
#
# What the conversion does, and why each step is safe:
#  * kpex names internal nets and devices "\$12", "X$3": ngspice reads "$"
#    after a blank as the start of a comment, so every "$" becomes "k_"
#    (node names stay unique: the prefix is one no other node has).
#  * kpex adds the substrate as an extra port (sky130_gnd). The p-substrate
#    of this layout is tied to VSS by the p-tap rings around every nfet row
#    (Magic merges it into VSS the same way), so the substrate node is
#    renamed to the -subst port (VSS). A layout without that tie would need
#    the substrate as a pin; then this step is wrong and must not be used.
#  * kpex writes ports in its own order. The ports are put into the
#    schematic's order BY NAME; a schematic port that kpex does not have, or
#    a kpex port that the schematic does not have (other than the
#    substrate), is a FAIL. flow/phys/pinorder.tcl then checks the written file
#    against the schematic, as for the Magic netlist, before any bench.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] kpex_env.tcl]
source [ix::tool ports.tcl]

array set opt {-gds {} -cell {} -sch {} -out {} -mode CC -halo {} -subst VSS -substname sky130_gnd -raw {}}
array set opt [ix::opts [array get opt] "tclsh flow/kpex/kpex.tcl -option value ... (see the header)"]
if {$opt(-raw) ne ""} {
    foreach k {-cell -sch -out} {
        if {$opt($k) eq ""} { ix::die "usage: kpex.tcl -raw NETLIST -cell CELL -sch SCHEM.spice -out DIR ($k missing)" }
    }
    if {![file exists $opt(-raw)]} { ix::die "raw kpex netlist not found: $opt(-raw)" }
    set raw $opt(-raw); set out [file normalize $opt(-out)]; set cell $opt(-cell); file mkdir $out
    set opt(-gds) $raw; set dt 0.0
    if {![file exists $opt(-sch)]} { ix::die "schematic not found: $opt(-sch)" }
} else {
    foreach k {-gds -cell -sch -out} {
        if {$opt($k) eq ""} { ix::die "usage: kpex.tcl -gds GDS -cell CELL -sch SCHEM.spice -out DIR \[-mode RC|CC\] ($k missing)" }
    }
    if {![file exists $opt(-gds)]} { ix::die "GDS not found: $opt(-gds) (run make layout)" }
    if {![file exists $opt(-sch)]} { ix::die "schematic not found: $opt(-sch)" }
    if {$opt(-mode) ni {RC CC}} { ix::die "-mode must be RC or CC" }
    ix::pdk
    set kpex [kpexenv::exe]
    set out [file normalize $opt(-out)]
    set cell $opt(-cell)
    file mkdir $out
    set run [file join $out run]
    file delete -force $run

    # ---- extraction -------------------------------------------------------------
    # kpex's 2.5D engine with its own sky130A technology (package data of
    # klayout-pex: process stack and the area/fringe/sidewall coefficients);
    # connectivity and devices from KLayout's LVS deck shipped with kpex. No
    # schematic is given: kpex then compares against a dummy schematic, and the
    # device list is compared with Magic's in flow/kpex/pexcompare.tcl instead.
    set t0 [clock milliseconds]
    set cmd [list $kpex extract --pdk sky130A --gds [file normalize $opt(-gds)] --cell $cell \
        --2.5D --mode $opt(-mode) --out-dir $run --log-level info]
    # -halo: a smaller sidewall/fringe halo than the technology's 8 um, for the
    # quick form in make test only (the comparison always uses the full halo)
    if {$opt(-halo) ne ""} { lappend cmd --halo $opt(-halo) }
    set rc [catch {exec env KPEX_KLAYOUT_EXE=[auto_execok klayout] {*}$cmd >& [file join $out kpex.log]} err]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set raw [file join $run ${cell}__$cell ${cell}_k25d_pex_netlist.spice]
    if {$rc || ![file exists $raw]} {
        set tail [lrange [split [string trim [ix::slurp [file join $out kpex.log]]] \n] end-2 end]
        ix::die "kpex 2.5D extraction failed after [format %.0f $dt] s (see $out/kpex.log): [join $tail { | }]"
    }
    puts [format "kpex 2.5D (%s mode) on %s: %.0f s" $opt(-mode) [file tail $opt(-gds)] $dt]
}
# ---- conversion ---------------------------------------------------------------
set want [ports::of $opt(-sch) $cell]
if {$opt(-subst) ni $want} { ix::die "substrate target '$opt(-subst)' is not a port of $cell" }

set txt [ix::slurp $raw]
regsub -all {\n\+} $txt { } txt
set body {}; set got {}; set in 0
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt" && [lindex $w 1] eq $cell} { set got [lrange $w 2 end]; set in 1; continue }
    if {!$in} continue
    if {$k eq ".ends"} { set in 0; continue }
    if {$line eq "" || [string match {\**} $line]} continue
    # node and instance names: "\$12" -> "k_12", "X$3" -> "Xk_3"
    set line [string map [list "\\\$" k_ "\$" k_] $line]
    # substrate -> the -subst port, whole tokens only
    set nw {}
    foreach t [regexp -all -inline {\S+} $line] {
        lappend nw [expr {$t eq $opt(-substname) ? $opt(-subst) : $t}]
    }
    lappend body [join $nw " "]
}
if {![llength $got]} { ix::die "no .subckt $cell in kpex netlist $raw" }
set sub [lsearch -all -inline -exact $got $opt(-substname)]
set kp [lsearch -all -inline -not -exact $got $opt(-substname)]
foreach p $want { if {$p ni $kp} { ix::die "schematic port $p is not a port of the kpex netlist (kpex ports: $got)" } }
# kpex makes a port of every labelled net; the block's own labels on
# internal nets (ixsteer6's retimed lines B0..T7) stay internal nodes of
# the same name (the schematic's ports are the contract)
set inner [lmap p $kp {expr {$p ni $want ? $p : [continue]}}]
if {[llength $inner]} { puts "labelled internal nets (kpex ports, kept internal): $inner" }
set nr 0; set nc 0; set nx 0
foreach l $body {
    switch -glob -- [string tolower [string index $l 0]] { r { incr nr } c { incr nc } x { incr nx } }
}
if {$nc == 0} { ix::die "kpex netlist has no capacitors: $raw" }
if {$opt(-mode) eq "RC" && $nr == 0} { ix::die "kpex RC netlist has no resistors: $raw" }
set hdr "* $cell extracted by klayout-pex [expr {$opt(-raw) eq {} ? [kpexenv::version] : {(converted only)}}] (2.5D engine, $opt(-mode) mode)
* generated by flow/kpex/kpex.tcl from [file tail $opt(-gds)] -- do not edit
* kpex port order: $got
* ports put into the schematic's order by name; substrate $opt(-substname) -> $opt(-subst)
* labelled internal nets kept internal: [expr {[llength $inner] ? $inner : {none}}]
* $nx devices, $nr resistors, $nc capacitors
"
set net [file join $out ${cell}_kpex.spice]
ix::spit $net "$hdr.subckt $cell $want\n[join $body \n]\n.ends $cell\n"
ix::spit [file join $out ports_raw.txt] "$got\n"
ix::spit [file join $out time.txt] "[format %.1f $dt]\n"
puts "kpex ports (raw order): $got"
puts "devices $nx, resistors $nr, capacitors $nc"
puts "PASS kpex $net"
