#!/usr/bin/env tclsh
# flow/cosim/cosim.tcl -- mixed-signal co-simulation of a block against its
# all-transistor view (issue M9), code by code and corner by corner.
#   tclsh flow/cosim/cosim.tcl ?-block NAME? ?-form full|short?
#         ?-corners {{tt 27} ...}? ?-plant LINE:CODE? ?-jobs N?
#   full  (make cosim): tt 27, ss 125, ff -40; the DC staircase through all
#         codes, then every step of the descriptor (major carry, segment
#         boundaries, full scale)
#   short (make test): tt 27; the staircase and its one step (the carry)
#   -plant LINE:CODE  the Verilog decoder with output LINE inverted at CODE
#         (a patched copy in build/): the comparison must fail naming CODE
#         (tests/test_cosim_fault.tcl)
#
# Per corner three decks (flow/cosim/bench.tcl): the flip-flop edge deck
# first (the dac_bridges take its edge), then the all-transistor block and
# the co-simulated block (Verilog digital part in d_cosim, built by
# vlnggen, driving the transistor core of the same netlist). At most -jobs
# ngspice at once, .spiceinit num_threads=1 in every run dir
# (flow/jobs.tcl). Every cosim deck is checked for exactly one d_cosim
# instance with delay=1p before it runs (flow/cosim/deckcheck.tcl).
#
# Figures and tolerances (docs/cosim.md gives the reasons and the
# measured numbers):
#   DC     I(OUTP), I(OUTN) per code at the end of its period: the two views
#          agree within 0.01 LSB
#   settle settling to +-0.5 LSB, measured from the CLK edge and from the
#          mean switching time of the lines (tsw). The Verilog flip-flops
#          switch all lines together at the edge; the transistor ones one
#          clock-to-Q later and spread by the flops' differences. Checked:
#          the settling from tsw agrees within the transistor lines' tcq
#          spread + 25 ps
#   glitch differential impulse against the RC response to the ideal step
#          put at tsw (cwave::step). Checked: agreement within the impulse
#          the transistor lines' skew can make (sum |dVd_k| |t_k - tsw|)
#          + 0.05 pV s
# A crashed or non-converged run, a missing waveform or a figure that
# cannot be measured is a FAIL naming corner and view. Results:
# build/<block>/cosim/<form>/report.txt.
source [file join [file dirname [info script]] .. jobs.tcl]
source [file join [file dirname [info script]] cosim_env.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deckcheck.tcl]
set usage "tclsh flow/cosim/cosim.tcl ?-block NAME? ?-form full|short? ?-corners {{tt 27} ...}? ?-plant LINE:CODE? ?-jobs N?"
set o [ix::opts {-form full -corners "" -plant "" -jobs 3} $usage]
set form [dict get $o -form]
if {$form ni {full short}} { ix::usage $usage "no form '$form'" }
set corners [dict get $o -corners]
if {$corners eq ""} { set corners [expr {$form eq "short" ? {{tt 27}} : $ix::corners_short}] }
foreach c $corners {
    if {[llength $c] != 2 || [lindex $c 0] ni {tt ss ff sf fs} || ![string is integer -strict [lindex $c 1]]} {
        ix::usage $usage "bad corner '$c'"
    }
}
set jobs [dict get $o -jobs]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} { ix::usage $usage "-jobs must be 1..3 (the machine is shared)" }
set why [ix::takes cosim]
if {$why ne ""} { ix::die "block $ix::block has no co-simulation: $why" }
set plant [dict get $o -plant]
if {$plant ne "" && ![regexp {^(\w+):(\d+)$} $plant -> pline pcode]} { ix::usage $usage "bad -plant '$plant' (e.g. T5:37)" }
ix::pdk; ix::need ngspice
# what vlnggen needs, before any ngspice starts (one FAIL line)
cosimenv::check
set t00 [clock seconds]

# tolerances (docs/cosim.md gives the reasons)
#   DC: 0.01 LSB (the issue's figure; measured agreement ~2e-4 LSB)
#   glitch: the two views differ by the line skew's impulse (the Verilog
#     lines switch together, the transistor flops' do not), which each
#     view's measured line times predict (cwave::step "skew"); the rest
#     is the edge shape (the bridge's ramp and the flop's edge share their
#     50 % point and 10-90 % time, not their shape: each switching unit's
#     switch moves by up to edge_frac of the edge time) and the numerics
#     (glitch_floor: the spread of the figure over time-step settings)
#   settling (from the lines' switching): the lines' tcq spread in each
#     view, plus the glitch tolerance turned into time at the step's
#     height (an impulse difference dG moves the tail by dG / dVd)
set tol_dc_lsb   0.01
set edge_frac    0.05
set glitch_floor 0.3e-12

# ---- decks and runs ----------------------------------------------------------------
# Per corner: the edge deck and the all-transistor deck start at once; the
# Verilator model is built while they run; each corner's cosim deck is
# written (with that corner's flip-flop edge) and queued when its edge
# deck has finished. At most -jobs ngspice at once.
lassign [cbench::sequence $form] codes steps
set out [ix::bld cosim $form]
proc cname {c} { return "[lindex $c 0]_[lindex $c 1]" }

# the all-transistor view is rerun only when its deck or the netlist
# changed (key.txt: the deck, every netlist file of the block, the model
# library's date): the planted-fault test compares against the same run
proc netkey {deck} {
    set k $deck
    foreach f [lsort [glob -nocomplain [ix::bpath netlist *.spice]]] { append k "== $f\n[ix::slurp $f]" }
    append k "models [file mtime [ix::models]]\n"
    return $k
}
proc runlog {name dir rc} {
    set log [file join $dir ngspice.log]
    set text [expr {[file exists $log] ? [ix::slurp $log] : ""}]
    set why [ix::log_problems $text $rc]
    if {[llength $why]} { ix::die "$name: [join $why {; }] (see $log)" }
    return $text
}
set queue {}; set reused {}
foreach c $corners {
    set dir [file join $out [cname $c] edge]
    file delete -force $dir; file mkdir $dir
    ix::spit [file join $dir deck.spice] [cbench::deck_edge {*}$c]
    lappend queue [list [cname $c]:edge $dir]
}
foreach c $corners {
    set dir [file join $out [cname $c] tran]
    set deck [cbench::deck_tran {*}$c $codes $steps]
    set kf [file join $dir key.txt]
    if {[file exists $kf] && [ix::slurp $kf] eq [netkey $deck] && [file exists [file join $dir wave.txt]]} {
        lappend reused [cname $c]:tran
        continue
    }
    file delete -force $dir; file mkdir $dir
    ix::spit [file join $dir deck.spice] $deck
    lappend queue [list [cname $c]:tran $dir]
}
if {[llength $reused]} { puts "reused (deck and netlist unchanged): [join $reused {, }]" }
puts "[llength $corners] corner(s), [llength $codes] periods of [expr {$cbench::T * 1e9}] ns, [llength $steps] step(s) evaluated; at most $jobs ngspice at once"
set active [dict create]; set timing [dict create]
proc startjobs {} {
    global queue active jobs
    while {[llength $queue] && [dict size $active] < $jobs} {
        lassign [lindex $queue 0] name dir
        set queue [lrange $queue 1 end]
        dict set active $name [list $dir [mcjobs::start $name $dir]]
    }
}
startjobs

# the Verilator model (built while the first decks run)
set cs [ix::b cosim]
set srcs [lmap f [dict get $cs verilog] {ix::bpath $f}]
set vname design
if {$plant ne ""} {
    lassign [dict get $cs decoder] dfile dmod
    set dsrc [ix::bpath $dfile]
    set pdir [ix::bld cosim plant_src ${pline}_$pcode]
    file mkdir $pdir
    set patched [cosimenv::plant $dsrc $pdir $pline $pcode [ix::b bits]]
    set srcs [lmap f $srcs {expr {$f eq $dsrc ? $patched : $f}}]
    set vname plant_${pline}_$pcode
}
set t0 [clock seconds]
set model [cosimenv::build [ix::bld cosim model $vname] [dict get $cs top] $srcs]
puts [format "  Verilator model %s: %s (%d s)" $vname [dict get $model so] [expr {[clock seconds] - $t0}]]

set edges [dict create]
while {[llength $queue] || [dict size $active]} {
    startjobs
    after 500
    dict for {name v} $active {
        lassign $v dir t0
        set rcf [file join $dir ngspice.rc]
        if {![file exists $rcf]} continue
        set rc [string trim [ix::slurp $rcf]]
        if {![string is integer -strict $rc]} { set rc 255 }
        dict unset active $name
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        dict set timing $name $dt
        puts [format "  %-16s %s (%.0f s)" $name [expr {$rc ? "ngspice exit $rc" : "finished"}] $dt]
        flush stdout
        set text [runlog $name $dir $rc]
        lassign [split $name :] cn view
        switch $view {
            edge {
                if {![regexp {@@edge (\S+) (\S+)} $text -> r f] || ![string is double -strict $r]
                    || ![string is double -strict $f] || $r <= 0 || $f <= 0} {
                    ix::die "$name: no flip-flop edge measured (see [file join $dir ngspice.log])"
                }
                dict set edges $cn [dict create rise $r fall $f]
                set c [string map {_ " "} $cn]
                set cdir [file join $out $cn cosim_$vname]
                file delete -force $cdir; file mkdir $cdir
                set dk [file join $cdir deck.spice]
                ix::spit $dk [cbench::deck_cosim {*}$c $codes $steps $model [dict get $edges $cn]]
                set why [cdeck::check $dk]
                if {$why ne ""} { ix::die "generated deck: $why" }
                lappend queue [list $cn:cosim $cdir]
            }
            tran { ix::spit [file join $dir key.txt] [netkey [ix::slurp [file join $dir deck.spice]]] }
        }
    }
}

# ---- comparison --------------------------------------------------------------------
set lsb [ix::b lsb]
set fails {}
set rep "co-simulation of $ix::block ($form form, model $vname): [dict get $cs top].v in d_cosim + [dict get $cs core] vs all-transistor [ix::b subckt]\n"
proc ps {x} { return [format %.1f [expr {$x * 1e12}]] }
foreach c $corners {
    set cn [cname $c]
    set w {}
    foreach v [list tran cosim] d [list tran cosim_$vname] {
        set wf [file join $out $cn $d wave.txt]
        set x [expr {[file exists $wf] ? [cwave::read $wf] : {}}]
        if {$x eq {}} { ix::die "$cn:$v: no or short waveform ($wf)" }
        dict set w $v $x
    }
    # DC per code
    set dt [cwave::dc [dict get $w tran] $codes]
    set dc [cwave::dc [dict get $w cosim] $codes]
    set worst 0.0; set wcode 0; set nbad 0
    append rep "\n== $cn\nflip-flop edge (10-90 %, bridges): rise [ps [dict get $edges $cn rise]] ps, fall [ps [dict get $edges $cn fall]] ps\n"
    append rep "DC per code: I(OUTP) tran, cosim (uA), difference (LSB) on OUTP and OUTN\n"
    for {set k 0} {$k < [ix::b ncodes]} {incr k} {
        if {![dict exists $dt $k] || ![dict exists $dc $k]} { ix::die "$cn: code $k not read" }
        lassign [dict get $dt $k] tp tn; lassign [dict get $dc $k] cp cn_
        set ep [expr {($cp - $tp) / $lsb}]; set en [expr {($cn_ - $tn) / $lsb}]
        set e [expr {max(abs($ep), abs($en))}]
        append rep [format "  code %2d  %9.4f %9.4f  %+.5f %+.5f\n" $k [expr {$tp * 1e6}] [expr {$cp * 1e6}] $ep $en]
        if {$e > $worst} { set worst $e; set wcode $k }
        if {$e > $tol_dc_lsb} {
            incr nbad
            lappend fails "$cn code $k: DC differs by [format %+.3f [expr {abs($ep) >= abs($en) ? $ep : $en}]] LSB on [expr {abs($ep) >= abs($en) ? "OUTP" : "OUTN"}] (cosim [format %.3f [expr {$cp * 1e6}]] uA vs transistor [format %.3f [expr {$tp * 1e6}]] uA; limit $tol_dc_lsb LSB)"
        }
    }
    append rep [format "DC worst |difference| %.2e LSB at code %d (limit %.2f LSB), %d code(s) outside\n" $worst $wcode $tol_dc_lsb $nbad]
    set dcsum($cn) [list $worst $wcode $nbad]
    # steps
    append rep "steps: settling (ns, from the CLK edge) tran / cosim; settling from tsw: difference, limit (ps);\n"
    append rep "       glitch (pV s) tran / cosim, difference, limit; transistor tcq min..max (ps); bridge tcq (ps)\n"
    foreach s $steps {
        lassign $s n a b
        set r [dict create]
        foreach v {tran cosim} {
            set x [cwave::step [dict get $w $v] $v $n $a $b]
            if {[dict exists $x error]} { lappend fails "$cn step $a->$b ($v): [dict get $x error]"; set r {}; break }
            dict set r $v $x
        }
        if {$r eq {}} continue
        set T_ [dict get $r tran]; set C_ [dict get $r cosim]
        # the same lines must switch, the same way
        set lt [lsort [dict keys [dict get $T_ lines]]]; set lc [lsort [dict keys [dict get $C_ lines]]]
        if {$lt ne $lc} {
            lappend fails "$cn step $a->$b: lines switching differ (transistor: $lt; cosim: $lc)"
            continue
        }
        set tq [dict get $T_ tcq]; set cq [dict get $C_ tcq]
        set spt [expr {[tcl::mathfunc::max {*}$tq] - [tcl::mathfunc::min {*}$tq]}]
        set spc [expr {[tcl::mathfunc::max {*}$cq] - [tcl::mathfunc::min {*}$cq]}]
        set vlsb [expr {$lsb * $cbench::RL}]
        set nsw 0
        foreach l $lt { incr nsw [dict get $cs lines $l] }
        set tedge [expr {([dict get $edges $cn rise] + [dict get $edges $cn fall]) / 2}]
        set dskew [expr {[dict get $C_ skew] - [dict get $T_ skew]}]
        set dg [expr {[dict get $C_ glitch] - [dict get $T_ glitch]}]
        set tolg [expr {abs($dskew) + $nsw * 2 * $vlsb * $edge_frac * $tedge + $glitch_floor}]
        set ds [expr {[dict get $C_ settle_sw] - [dict get $T_ settle_sw]}]
        set dvd [expr {max(abs([dict get $T_ dvd]), $vlsb)}]
        set tols [expr {$spt + $spc + $tolg / $dvd}]
        append rep [format "  %2d->%-2d settle %.3f / %.3f  d(sw) %+6.1f lim %6.1f | glitch %+7.3f / %+7.3f  d %+.3f lim %.3f (skew t %+.3f c %+.3f) | tcq %s..%s | bridge %s..%s\n" \
            $a $b [expr {[dict get $T_ settle] * 1e9}] [expr {[dict get $C_ settle] * 1e9}] [ps $ds] [ps $tols] \
            [expr {[dict get $T_ glitch] * 1e12}] [expr {[dict get $C_ glitch] * 1e12}] [expr {$dg * 1e12}] [expr {$tolg * 1e12}] \
            [expr {[dict get $T_ skew] * 1e12}] [expr {[dict get $C_ skew] * 1e12}] \
            [ps [tcl::mathfunc::min {*}$tq]] [ps [tcl::mathfunc::max {*}$tq]] [ps [tcl::mathfunc::min {*}$cq]] [ps [tcl::mathfunc::max {*}$cq]]]
        lappend stepsum($cn) [list $a $b [dict get $T_ settle] [dict get $C_ settle] $ds $tols [dict get $T_ glitch] [dict get $C_ glitch] $dg $tolg $tq]
        if {abs($ds) > $tols} {
            lappend fails "$cn step $a->$b (code $b): settling from the line switching differs by [ps $ds] ps (transistor [format %.3f [expr {[dict get $T_ settle_sw] * 1e9}]] ns, cosim [format %.3f [expr {[dict get $C_ settle_sw] * 1e9}]] ns; limit [ps $tols] ps)"
        }
        if {abs($dg) > $tolg} {
            lappend fails "$cn step $a->$b (code $b): glitch differs by [format %+.3f [expr {$dg * 1e12}]] pV s (transistor [format %+.3f [expr {[dict get $T_ glitch] * 1e12}]], cosim [format %+.3f [expr {[dict get $C_ glitch] * 1e12}]]; limit [format %.3f [expr {$tolg * 1e12}]] pV s)"
        }
    }
}
append rep "\nrun times (s):"
dict for {k v} $timing { append rep [format " %s %.0f" $k $v] }
append rep "\n"
set dt [expr {[clock seconds] - $t00}]
append rep "\nrun time $dt s\n"
file mkdir $out
set rf [file join $out report_$vname.txt]
ix::spit $rf $rep
puts -nonewline $rep
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    ix::die "[llength $fails] disagreement(s) between co-simulation and transistor level: [lindex $fails 0] (report $rf)"
}
set w {}
foreach c $corners { lassign $dcsum([cname $c]) x k; lappend w "[cname $c] [format %.1e $x] LSB (code $k)" }
puts "PASS cosim: $ix::block ($form, [llength $corners] corner(s), [llength $steps] step(s)): DC per code within $tol_dc_lsb LSB (worst [join $w {, }]), settling and glitch within their limits; report $rf ($dt s)"
