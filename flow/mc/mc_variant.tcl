# flow/mc/mc_variant.tcl -- build-time variants of the committed netlist for the
# mismatch study. Text substitution only: netlist/ixsteer*.spice are read,
# never written. Every pfet/nfet instance is redirected to the mismatch-free
# wrappers (netlist/pfet_nomm.spice, pfet_lvt_nomm.spice, nfet_nomm.spice)
# except the devices
# named in `keep`:
#   XMREF        the reference (mirror) transistor in ixsteer
#   XU<b>_<n>    the source XMCS of that one unit (its switches and
#                inverters stay mismatch-free)
# keep = "all" returns the committed netlist unchanged (full MC).
source [file join [file dirname [info script]] .. common.tcl]

namespace eval mcvar {}

# returns the path of the top netlist to include
proc mcvar::write {dir keep} {
    set net [ix::bpath netlist]
    set wrap [file join $ix::root netlist]
    if {$keep eq "all"} { return [file join $net ixsteer.spice] }
    file mkdir $dir
    set nomm "* mismatch-free wrappers\n.include [file join $wrap pfet_nomm.spice]\n.include [file join $wrap pfet_lvt_nomm.spice]\n.include [file join $wrap nfet_nomm.spice]\n"
    # the low-Vt name first: string map takes the first key that matches
    set map [list sky130_fd_pr__pfet_01v8_lvt pfet_lvt_nomm sky130_fd_pr__pfet_01v8 pfet_nomm sky130_fd_pr__nfet_01v8 nfet_nomm]
    # unit: all devices wrapped; the _mm copy keeps XMCS with mismatch
    set unit [ix::slurp [file join $net ixsteer_unit.spice]]
    set uall [string map $map $unit]
    set umm {}
    foreach line [split $uall \n] {
        if {[regexp {^XMCS } $line]} { set line [string map {pfet_lvt_nomm sky130_fd_pr__pfet_01v8_lvt pfet_nomm sky130_fd_pr__pfet_01v8} $line] }
        lappend umm $line
    }
    set umm [string map {ixsteer_unit ixsteer_unit_mm} [join $umm \n]]
    set n 0
    foreach line [split $umm \n] { if {[regexp {^XMCS .*sky130_fd_pr__pfet_01v8} $line]} { incr n } }
    if {$n != 1} { ix::die "mc_variant: XMCS line not found in ixsteer_unit.spice" }
    ix::spit [file join $dir ixsteer_unit.spice] "$nomm$uall\n$umm\n"
    # top level
    set out {}; set hit 0
    foreach line [split [ix::slurp [file join $net ixsteer.spice]] \n] {
        if {[regexp -nocase {^\.include\s+ixsteer_unit\.spice} $line]} {
            set line ".include [file join [file normalize $dir] ixsteer_unit.spice]"
        } elseif {[regexp {^(X\S+)\s} $line -> name]} {
            if {$name in $keep && [string match XU* $name]} {
                set line [regsub {ixsteer_unit\s*$} [string trimright $line] ixsteer_unit_mm]
                incr hit
            } elseif {$name in $keep} {
                incr hit
            } else {
                set line [string map $map $line]
            }
        }
        lappend out $line
    }
    if {$hit != [llength $keep]} { ix::die "mc_variant: not every device of '$keep' found in ixsteer.spice" }
    set top [file join $dir ixsteer.spice]
    ix::spit $top [join $out \n]
    return $top
}
