# flow/mc/mc_variant.tcl -- build-time variants of a block's committed schematic
# for the mismatch study. Text substitution only: the netlists are read,
# never written. The names (top netlist, unit cell and its file, unit source,
# reference) come from the block table (flow/mc/mc_block.tcl). Every pfet/nfet instance is redirected to the mismatch-free
# wrappers (netlist/pfet_nomm.spice, pfet_lvt_nomm.spice, nfet_nomm.spice)
# except the devices
# named in `keep`:
#   <ref_dev>    the reference (mirror) transistor of the top (XMREF)
#   <unit inst>  the unit source <unit_dev> (XMCS) of that one unit
#                instance, e.g. XU0_0 (its switches and inverters stay
#                mismatch-free)
# keep = "all" returns the committed netlist unchanged (full MC).
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] mc_block.tcl]

namespace eval mcvar {}

# returns the path of the top netlist to include
proc mcvar::write {dir b keep} {
    set top0 [block::path $b sch]
    set net [file dirname $top0]
    if {$keep eq "all"} { return $top0 }
    set ucell [dict get $b unit_cell]; set udev [dict get $b unit_dev]
    set wrap [file join $ix::root netlist]
    file mkdir $dir
    set nomm "* mismatch-free wrappers\n.include [file join $wrap pfet_nomm.spice]\n.include [file join $wrap pfet_lvt_nomm.spice]\n.include [file join $wrap nfet_nomm.spice]\n"
    # the low-Vt name first: string map takes the first key that matches
    set map [list sky130_fd_pr__pfet_01v8_lvt pfet_lvt_nomm sky130_fd_pr__pfet_01v8 pfet_nomm sky130_fd_pr__nfet_01v8 nfet_nomm]
    set unmap {pfet_lvt_nomm sky130_fd_pr__pfet_01v8_lvt pfet_nomm sky130_fd_pr__pfet_01v8 nfet_nomm sky130_fd_pr__nfet_01v8}
    # unit: all devices wrapped; the _mm copy keeps the unit source with mismatch
    set unit [ix::slurp [file join $net [dict get $b unit_file]]]
    set uall [string map $map $unit]
    set umm {}; set n 0
    foreach line [split $uall \n] {
        if {[regexp "^$udev " $line]} { set line [string map $unmap $line]; incr n }
        lappend umm $line
    }
    set umm [regsub -all "\\m${ucell}\\M" [join $umm \n] ${ucell}_mm]
    if {$n != 1} { ix::die "mc_variant: $udev line not found in [dict get $b unit_file]" }
    ix::spit [file join $dir [dict get $b unit_file]] "$nomm$uall\n$umm\n"
    # top level
    set out {}; set hit 0
    foreach line [split [ix::slurp $top0] \n] {
        if {[regexp -nocase "^\\.include\\s+[dict get $b unit_file]" $line]} {
            set line ".include [file join [file normalize $dir] [dict get $b unit_file]]"
        } elseif {[regexp {^(X\S+)\s} $line -> name]} {
            if {$name in $keep && [string match [dict get $b unit_inst] $name]} {
                set line [regsub "$ucell\\s*\$" [string trimright $line] ${ucell}_mm]
                incr hit
            } elseif {$name in $keep} {
                incr hit
            } else {
                set line [string map $map $line]
            }
        }
        lappend out $line
    }
    if {$hit != [llength $keep]} { ix::die "mc_variant: not every device of '$keep' found in [dict get $b sch]" }
    set top [file join $dir [file tail $top0]]
    ix::spit $top [join $out \n]
    return $top
}
