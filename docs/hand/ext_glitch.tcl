# docs/hand/ext_glitch.tcl -- where the extracted view's glitch comes from
# (docs/hand_analysis.md section 13.7). Takes the Magic extraction of the
# current layout (build/layout/rc/ixsteer_rc.spice, `make extract`), writes
# the interim view of the netlist's driver (the MI1 devices, gate on a D bus,
# resized to the unit netlist's W; parasitics as drawn) and variants with
# classes of coupling capacitors removed, runs the glitch part of the
# transient (skew 0) at one corner and prints the worst differential impulse
# and the fitted delays of OUTP and OUTN.
#   tclsh docs/hand/ext_glitch.tcl ?-corner {tt 27}? ?-jobs 3?
# Not a sign-off view: it says which layout coupling to remove.
source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. flow metrics.tcl]
source [file join [file dirname [info script]] .. .. flow jobs.tcl]
array set opt [ix::opts {-corner {tt 27} -jobs 3} "tclsh docs/hand/ext_glitch.tcl ?-corner {C T}? ?-jobs N?"]
ix::need ngspice
set rc [file join $ix::root build layout rc ixsteer_rc.spice]
if {![file exists $rc]} { ix::die "no $rc (make extract)" }
set out [file join $ix::root build hand ext_glitch]
file mkdir $out
# the unit netlist's MI1 sizes
set u [ix::slurp [file join $ix::root netlist ixsteer_unit.spice]]
if {![regexp {XMI1P [^\n]*w=(\S+) l=0\.15} $u -> wp] || ![regexp {XMI1N [^\n]*w=(\S+) l=0\.15} $u -> wn]} {
    ix::die "no MI1P/MI1N in netlist/ixsteer_unit.spice"
}
proc base {n} { return [lindex [split $n .] 0] }
# S/D area and perimeter of a W x 0.29 um diffusion end, as Magic draws it
proc sd {w} { return [format "ad=%.4g pd=%.4g as=%.4g ps=%.4g w=%s" [expr {$w * 0.29}] [expr {2 * ($w + 0.29)}] [expr {$w * 0.29}] [expr {2 * ($w + 0.29)}] $w] }
set lines {}; set nmi 0
set NS [dict create]; set DB [dict create]
foreach line [split [ix::slurp $rc] \n] {
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> d g s m w l]} {
        set d [base $d]; set g [base $g]; set s [base $s]
        if {[regexp {^D\d+$} $g] && $l == 0.15 && $m in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
            set nw [expr {$m eq "sky130_fd_pr__nfet_01v8" ? $wn : $wp}]
            regsub {ad=\S+ pd=\S+ as=\S+ ps=\S+ w=\S+} $line [sd $nw] line
            incr nmi
            foreach x [list $d $s] { if {[string match a_* $x]} { dict set DB $x 1 } }
        }
        if {$m eq "sky130_fd_pr__pfet_01v8" && $l == 0.15 && ([string match OUT* $d] || [string match OUT* $s])} {
            foreach x [list $d $s] { if {[string match a_* $x]} { dict set NS $x 1 } }
        }
    }
    lappend lines $line
}
puts "interim view: $nmi MI1 devices resized to n $wn / p $wp, [dict size $NS] NS nodes, [dict size $DB] DB nodes"
proc isD {n} { regexp {^D\d+$} $n }
# variants: name, description, which C to drop (a b: base net names)
set variants {
    asis  "as extracted (MI1 resized)"              {0}
    nDNS  "D bus - NS caps removed"                 {([isD $a] && [dict exists $::NS $b]) || ([isD $b] && [dict exists $::NS $a])}
    nNSNS "NS - NS caps removed"                    {[dict exists $::NS $a] && [dict exists $::NS $b]}
    nboth "both removed"                            {([isD $a] && [dict exists $::NS $b]) || ([isD $b] && [dict exists $::NS $a]) || ([dict exists $::NS $a] && [dict exists $::NS $b])}
    nall  "both, and D bus - DB caps removed"       {([isD $a] && ([dict exists $::NS $b] || [dict exists $::DB $b])) || ([isD $b] && ([dict exists $::NS $a] || [dict exists $::DB $a])) || ([dict exists $::NS $a] && [dict exists $::NS $b])}
}
# the glitch part at skew 0, after the two full-scale steps of the fit
proc stim::events {} {
    set ev {}
    foreach c [list 0 0 [stim::fullscale] 0 [lindex [stim::carry_steps] 0 0]] { lappend ev [list $c 0 {}] }
    return [concat $ev [stim::glitch_events {0}]]
}
set ev [stim::events]
lassign $opt(-corner) c t
set jobs {}
foreach {name desc rule} $variants {
    set keep {}; set n 0
    foreach line $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+\S+} $line -> a b]} {
            set a [base $a]; set b [base $b]
            if $rule { incr n; continue }
        }
        lappend keep $line
    }
    set dir [file join $out $name]
    file mkdir $dir
    ix::spit [file join $dir ixsteer_rc.spice] [join $keep \n]
    ix::spit [file join $dir tr_stim.spice] [stim::pwl]
    set deck "* interim extracted view: $desc\n.lib [ix::models] $c\n.temp $t\n.options klu\n"
    append deck ".include [file join $dir ixsteer_rc.spice]\n[ix::slurp [file join $ix::root bench fixture.spice]]\n"
    append deck ".control\noption trtol=1 reltol=1e-4\ntran 10p [expr {[llength $ev] * $stim::T}] 0 100p\n"
    append deck "wrdata tr_wave.txt v(outp) v(outn) i(vvdd)\necho \"@@end\"\nquit\n.endc\n.end\n"
    ix::spit [file join $dir deck.spice] $deck
    lappend jobs [list $name $dir]
    dict set removed $name $n
}
mcjobs::run $jobs $opt(-jobs)
puts "\n$c $t C, bits aligned, VDD 1.8 V"
puts [format "%-40s %8s %-12s %s" netlist caps "worst |G|" "td OUTP / OUTN (ps)"]
set bad 0
foreach {name desc rule} $variants {
    set wf [file join $out $name tr_wave.txt]
    if {![file exists $wf]} { puts "$desc: MISSING (no waveform)"; incr bad; continue }
    lassign [metrics::read_wave $wf] tt p n
    set outs [dyn::outputs $p $n]
    set fits [dyn::fit $tt $outs $ev]
    if {[dict size $fits] != 3} { puts "$desc: MISSING (no fit)"; incr bad; continue }
    set g [dyn::glitches $tt $outs $ev $fits {}]
    set w [dyn::worst $g diff {0} {}]
    puts [format "%-40s %8s %6.1f %-6s %4.0f / %4.0f" $desc -[dict get $removed $name] [lindex $w 0] [lindex $w 1] \
        [expr {[lindex [dict get $fits OUTP] 0] * 1e12}] [expr {[lindex [dict get $fits OUTN] 0] * 1e12}]]
}
if {$bad} { puts "FAIL ext_glitch: $bad variant(s) missing"; exit 1 }
puts "PASS ext_glitch"
