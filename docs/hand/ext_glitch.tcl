# docs/hand/ext_glitch.tcl -- where the extracted view's carry glitch comes
# from (docs/hand_analysis.md 13.9). Takes the block's Magic extraction
# (build/<block>/layout/rc/<block>_rc.spice, `make extract`), writes
# variants with one class of parasitic capacitors removed, runs the
# transient bench (short form) on each at one corner and prints the worst
# differential impulse (bits aligned) and the skew tolerance of each.
#   tclsh docs/hand/ext_glitch.tcl ?-block ixsteer? ?-corner {fs 125}? ?-jobs 3?
# Classes, by the devices on a node: NS = the switch pair's common source
# (and the drain lane to the source), DB/DD = the nodes the unit's two
# inverters drive, D = the data nets. Not a sign-off view: it says which
# parasitics the glitch follows.
source [file join [file dirname [info script]] .. .. flow common.tcl]
array set opt [ix::opts {-corner {fs 125} -jobs 3} "tclsh docs/hand/ext_glitch.tcl ?-block NAME? ?-corner {C T}? ?-jobs N?"]
ix::need ngspice
set cell [ix::b subckt]
set rc [ix::bld layout rc ${cell}_rc.spice]
if {![file exists $rc]} { ix::die "no $rc (make extract BLOCK=$cell)" }
set out [ix::bld hand ext_glitch]
file delete -force $out; file mkdir $out
proc base {n} { return [lindex [split $n .] 0] }
set text [ix::slurp $rc]
# node classes from the devices: the pair's source (a pfet whose other
# terminal is an output), the inverter outputs (the L 0.15 driver devices)
set NS [dict create]; set DBD [dict create]
foreach line [split $text \n] {
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> d g s m w l]} continue
    set d [base $d]; set s [base $s]
    if {$m eq "sky130_fd_pr__pfet_01v8" && ([string match OUT* $d] || [string match OUT* $s])} {
        foreach x [list $d $s] { if {[string match a_* $x]} { dict set NS $x 1 } }
    }
}
foreach line [split $text \n] {
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> d g s m w l]} continue
    set d [base $d]; set s [base $s]
    if {$l == 0.15 && $m in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
        foreach x [list $d $s] { if {[string match a_* $x] && ![dict exists $NS $x]} { dict set DBD $x 1 } }
    }
}
proc cls {n} {
    if {[dict exists $::NS $n]} { return NS }
    if {[dict exists $::DBD $n]} { return DBD }
    if {[regexp {^D\d+$} $n]} { return D }
    return other
}
puts "[dict size $NS] NS nodes, [dict size $DBD] DB/DD nodes"
set variants {asis "as extracted" {} noNS "NS capacitors removed" NS noDBD "DB/DD capacitors removed" DBD noD "D net capacitors removed" D}
set jobs {}
foreach {name desc drop} $variants {
    set keep {}; set n 0; set fF 0.0
    foreach line [split $text \n] {
        if {$drop ne "" && [regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)f$} $line -> a b v]} {
            if {[cls [base $a]] eq $drop || [cls [base $b]] eq $drop} { incr n; set fF [expr {$fF + $v}]; continue }
        }
        lappend keep $line
    }
    ix::spit [file join $out $name.spice] [join $keep \n]
    dict set removed $name [format "%d caps, %.0f fF" $n $fF]
}
lassign $opt(-corner) c t
foreach {name desc drop} $variants {
    set cmd [list tclsh [file join $ix::root flow char run_corners.tcl] -view ext -dut [file join $out $name.spice] \
        -set short -form short -out [file join $out $name] -benches transient -corners [list [list $c $t]] -jobs 1]
    lappend jobs [open "|$cmd 2>@1" r]
}
foreach fh $jobs { read $fh; catch {close $fh} }
puts "\n$cell extracted, $c $t C, transient bench (short form), bits aligned"
puts [format "%-28s %-18s %10s %10s" variant removed "worst G" "skew tol"]
set bad 0
foreach {name desc drop} $variants {
    set tsv [file join $out $name results.tsv]
    set g ""; set s ""
    if {[file exists $tsv]} {
        foreach line [split [ix::slurp $tsv] \n] {
            lassign [split $line \t] v cc tt m val
            if {$m eq "glitch_diff_pvs"} { set g [format %.1f $val] }
            if {$m eq "glitch_skew_ps"} { set s [format %.1f $val] }
        }
    }
    if {$g eq ""} { set g MISSING; incr bad }
    puts [format "%-28s %-18s %10s %10s" $desc [dict get $removed $name] $g $s]
}
if {$bad} { puts "FAIL ext_glitch: $bad variant(s) without a glitch figure"; exit 1 }
puts "PASS ext_glitch"
