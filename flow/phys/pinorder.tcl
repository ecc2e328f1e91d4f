#!/usr/bin/env tclsh
# flow/phys/pinorder.tcl SCHEM.spice EXTRACTED.spice ?CELL? -- compare the port
# lists of .subckt CELL (default ixsteer) in both files, position by position.
# netgen matches pins by name, so a swapped port order in the extracted
# netlist would pass LVS but break every bench that instantiates it.
# What it cannot see: which strap a label sits on. With the OUTP and OUTN
# labels exchanged in the layout, the extracted port list is still in the
# contract order (the ports' `port make` indices set it), so this check
# passes; LVS catches that fault (netgen: the pins do not correspond, "Top
# level cell failed pin matching") and so does the spec (LSB -9.9 uA, offset
# -31 LSB on the extracted view). flow/faults.tcl: outpn_labels.
source [file join [file dirname [info script]] .. common.tcl]
proc ports {file cell} {
    if {![file exists $file]} { ix::die "missing $file" }
    set f [open $file]; set txt [read $f]; close $f
    # join SPICE continuation lines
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
lassign [lindex [ix::posargs "tclsh flow/phys/pinorder.tcl SCHEM.spice EXTRACTED.spice ?CELL?" 2 3] 1] sch ext cell
if {$cell eq ""} { set cell [ix::b subckt] }
set a [ports $sch $cell]; set b [ports $ext $cell]
set n [expr {max([llength $a], [llength $b])}]
for {set i 0} {$i < $n} {incr i} {
    set x [lindex $a $i]; set y [lindex $b $i]
    if {![string equal -nocase $x $y]} {
        ix::die "port position [expr {$i+1}]: schematic '$x', extracted '$y'"
    }
}
puts "PASS pin order $cell: $a"
