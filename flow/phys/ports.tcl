# flow/phys/ports.tcl -- the port list of a .subckt in a SPICE file and the
# comparison of two such lists position by position (flow/phys/pinorder.tcl,
# flow/phys/lvs.tcl, flow/kpex/kpex.tcl). netgen pairs pins by name, so a
# port order that differs (in the extracted netlist, or in the schematic's
# .subckt line) passes its comparison; every bench and every parent
# instantiates the cell by position.
namespace eval ports {}

# the ports of .subckt CELL in FILE (continuation lines joined; parameters
# name=value end the list); dies when the file holds no such .subckt
proc ports::of {file cell} {
    if {![file exists $file]} { ix::die "missing $file" }
    set txt [ix::slurp $file]
    regsub -all {\n\+} $txt { } txt
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set p {}
            foreach t [lrange $w 2 end] {
                if {[string match *=* $t]} break
                lappend p $t
            }
            return $p
        }
    }
    ix::die "no .subckt $cell in $file"
}

# every position where lists a (named an) and b (named bn) differ (names
# compared without case), one line each; empty = the same order
proc ports::differ {a an b bn} {
    set out {}
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $a $i]; set y [lindex $b $i]
        if {![string equal -nocase $x $y]} { lappend out "port position [expr {$i+1}]: $an '$x', $bn '$y'" }
    }
    return $out
}
