# flow/char/audit.tcl -- what a characterisation run really simulated.
# A figure is only as good as its set-up: a deck that loads the typical
# models under a corner's name, a view called "extracted" that carries no
# parasitics, or a fixture whose load is not the one the spec rows state
# all give plausible figures that the spec check alone cannot tell from
# the real ones. Each run therefore leaves what it simulated in results.tsv
# (rows setup_*, written by flow/char/run_corners.tcl), and flow/check.tcl
# holds them against the corner's name, the view and the block's stated
# bench conditions (blocks/<block>/spec.tcl, spec::conditions):
#   models      setup_lib / setup_temp: the deck's .lib section and .temp;
#               setup_wit_n / setup_wit_p: the drain current of a witness
#               nfet and pfet (W/L 1/0.15, |Vgs| = |Vds| = 0.9 V) solved
#               in the same ngspice process as the benches. The checker
#               solves the same two devices in a deck of its own at the
#               corner's section and temperature (audit::reference): a deck
#               that loaded other models, or ran at another temperature,
#               gives other currents (tt/ss/ff/sf/fs differ by 5-40 %,
#               27 vs 125 C by ~20 %).
#   DUT         setup_dut: the netlist that defines the block's subckt;
#               setup_dut_r / setup_dut_c: its R and C elements (a Magic
#               RC extraction has thousands, the LVS netlist and the
#               schematic none).
#   fixture     setup_vdd, setup_iref: the DC values of the sources on the
#               VDD and IREF pins; setup_rload_<out> / setup_cload_<out>:
#               resistance and capacitance from each output to AC ground
#               (ideal voltage sources are AC ground, 0 V sources
#               ammeters); setup_other_<out>: any other element on an
#               output; setup_period_ns / setup_edge_ps: the data
#               update period (the commonest gap between updates) and
#               edge (every ramp's duration) of the transient stimulus;
#               setup_clk_period_ns / setup_clk_edge_ps (clocked blocks);
#               setup_supplies: every supply value the control section
#               sets (alter vvdd, foreach vsup).
# Everything here reads the files ngspice read (deck.spice and what it
# includes) and the log it wrote; nothing is taken from the flow's own
# variables, so an error in the deck writer shows.
source [file join [file dirname [info script]] .. common.tcl]

namespace eval audit {
    # the witness devices: {name model drain gate source/bulk vd vg vs}
    variable witness {
        n sky130_fd_pr__nfet_01v8 0.9 0.9 0
        p sky130_fd_pr__pfet_01v8 0.9 0.9 1.8
    }
    # relative agreement the witness currents must reach (same models, same
    # device: the two decks differ only in the bench's rshunt and gmin)
    variable wit_tol 1e-3
}

# ---- the witness ----------------------------------------------------------
# circuit lines (bench only: ideal sources on nodes of their own)
proc audit::witness_circuit {} {
    variable witness
    set t "* model witness (flow/char/audit.tcl): two kit devices on nodes of their own\n"
    foreach {k model vd vg vs} $witness {
        append t "vaud_d$k aud_d$k 0 $vd\nvaud_g$k aud_g$k 0 $vg\nvaud_s$k aud_s$k 0 $vs\n"
        append t "Xaud_$k aud_d$k aud_g$k aud_s$k aud_s$k $model W=1 L=0.15\n"
    }
    return $t
}
# control lines: one operating point, the drain currents (A) to the log
proc audit::witness_control {} {
    variable witness
    set t "* ---- model witness (flow/char/audit.tcl) ----\nop\n"
    foreach {k model vd vg vs} $witness {
        append t "let aud_$k = abs(i(vaud_d$k))\necho \"@@audit wit_$k \$&aud_$k\"\n"
    }
    return "${t}destroy all\n"
}
# the witness currents from a log: dict n|p -> A
proc audit::witness_of_log {log} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^@@audit wit_(\w+) (\S+)\s*$} $log] {
        if {[ix::finite $v]} { dict set d $k $v }
    }
    return $d
}
# the checker's own solution of the witness at a model section and
# temperature: a deck of its own, run once and kept under build/audit/
# (keyed by the model file, section, temperature and the witness itself)
proc audit::reference {lib temp} {
    set models [ix::models]
    set text "* witness reference (flow/char/audit.tcl): $lib, $temp C\n.lib $models $lib\n.temp $temp\n"
    append text [audit::witness_circuit]
    append text ".control\n[audit::witness_control]echo \"@@end\"\nquit\n.endc\n.end\n"
    set key [lindex [exec md5sum << "$models\n$text"] 0]
    set dir [file join $ix::root build audit ${lib}_${temp}_[string range $key 0 11]]
    set res [file join $dir witness.txt]
    if {![file exists $res]} {
        ix::need ngspice
        ix::spit [file join $dir deck.spice] $text
        ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
        set rc [catch {exec sh -c "cd [list $dir] && ngspice -b deck.spice 2>&1"} log]
        set why [ix::log_problems $log $rc]
        set w [audit::witness_of_log $log]
        if {[llength $why] || [dict size $w] != 2} {
            error "witness reference at $lib $temp did not run: [join $why {; }] (deck in $dir)"
        }
        ix::spit $res "$w\n"
    }
    return [string trim [ix::slurp $res]]
}

# ---- the deck as ngspice read it ------------------------------------------
# parse: dict with keys libs {{path section} ..}, temp, top {{name nodes
# value} ..} (top-level elements, lower case), subckts (name -> {file
# nR nC}), control (lines), files (every file read)
proc audit::parse {deck} {
    set st [dict create libs {} temp {} top {} subckts {} control {} files {}]
    audit::parse_file $deck st
    return $st
}
proc audit::parse_file {path stv} {
    upvar 1 $stv st
    set path [file normalize $path]
    dict lappend st files $path
    if {![file exists $path]} { dict lappend st missing $path; return }
    # continuation lines ("+") joined to the line before
    set lines {}
    foreach l [split [ix::slurp $path] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set sub {}; set ctl 0
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string match {\**} $l]} continue
        set w [regexp -all -inline {\S+} [string tolower $l]]
        set k [lindex $w 0]
        if {$ctl} {
            if {$k eq ".endc"} { set ctl 0 } else { dict lappend st control $l }
            continue
        }
        switch -glob -- $k {
            .control { set ctl 1 }
            .include - .inc {
                set f [string trim [lindex [regexp -inline {\S+\s+(.*)} $l] 1] "\"' "]
                if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $path] $f] }
                audit::parse_file $f st
            }
            .lib { dict lappend st libs [list [file normalize [lindex $w 1]] [lindex $w 2]] }
            .temp { dict set st temp [lindex $w 1] }
            .subckt { set sub [lindex $w 1]; dict set st subckts $sub [list $path 0 0] }
            .ends { set sub {} }
            .* { }
            default {
                if {$sub ne ""} {
                    set c [string index $k 0]
                    if {$c in {r c}} {
                        lassign [dict get $st subckts $sub] f nr nc
                        if {$c eq "r"} { incr nr } else { incr nc }
                        dict set st subckts $sub [list $f $nr $nc]
                    }
                } else {
                    dict lappend st top $w
                }
            }
        }
    }
}

# a SPICE number (1.8, 10u, 2k, 1p, 3e-9) as a double, or "" if it is not
proc audit::num {s} {
    if {[ix::finite $s]} { return [expr {double($s)}] }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $s -> m sfx]} {
        set mul [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $sfx]]
        return [expr {$m * $mul}]
    }
    return ""
}
# the DC value of a source's tokens after its nodes ("dc 0 pwl(...)", "1.8", "10u")
proc audit::dc_of {toks} {
    set i [lsearch -exact $toks dc]
    set v [expr {$i >= 0 ? [lindex $toks [expr {$i + 1}]] : [lindex $toks 0]}]
    return [audit::num $v]
}
# the points of a pwl(...) or the parameters of a pulse(...) in an element
proc audit::wave {elem kind} {
    set s [join [lrange $elem 3 end] " "]
    if {![regexp "${kind}\\s*\\((\[^)\]*)\\)" $s -> args]} { return {} }
    return [regexp -all -inline {\S+} [string map {, " "} $args]]
}

# the class of node n (union-find over dict cls: node -> parent)
proc audit::root {cls n} {
    while {[dict exists $cls $n]} { set n [dict get $cls $n] }
    return $n
}

# ---- the set-up of one run --------------------------------------------------
# dict setup_* -> value of the run in dir (deck.spice, ngspice.log); sub
# and pins: the DUT's subckt and its pins (default the block's; the
# Monte Carlo of a clocked block's schematic runs its analog core).
# A corner run in parts (flow/char/deck.tcl, deck::parts: dir/part_*/, each
# with its own deck and log) is held part by part: the supplies its
# control sections set are joined, and every other item must be the same
# in every part -- where parts differ the values are joined with "|", which
# no check accepts (a part that loaded other models is caught like a
# whole run that did).
proc audit::of_run {dir {sub {}} {pins {}}} {
    set pds [audit::part_dirs $dir]
    if {![llength $pds]} { return [audit::of_deck $dir $sub $pins] }
    set all [dict create]
    foreach pd $pds {
        dict for {k v} [audit::of_deck $pd $sub $pins] { dict lappend all $k $v }
    }
    set out [dict create]
    dict for {k vs} $all {
        if {[llength $vs] != [llength $pds]} { lappend vs "(missing in a part)" }
        if {$k eq "setup_supplies"} {
            set nums [lsearch -all -inline -not -exact [split [join $vs ,] ,] ""]
            set bad [lmap v $nums {expr {[ix::finite $v] ? [continue] : $v}}]
            dict set out $k [join [concat [lsort -real -unique [lmap v $nums {expr {[ix::finite $v] ? $v : [continue]}}]] $bad] ,]
        } else {
            dict set out $k [join [lsort -unique $vs] |]
        }
    }
    return $out
}
# the part directories of a corner's run (flow/char/deck.tcl, deck::write;
# none: the run is one deck in dir itself)
proc audit::part_dirs {dir} { return [lsort [glob -nocomplain -type d [file join $dir part_*]]] }
proc audit::of_deck {dir {sub {}} {pins {}}} {
    if {$sub eq ""} { set sub [ix::b subckt] }
    if {$pins eq ""} { set pins [ix::b pins] }
    set deck [file join $dir deck.spice]
    if {![file exists $deck]} { return {} }
    set st [audit::parse $deck]
    set out [dict create]
    dict set out setup_lib [join [lmap l [dict get $st libs] {lindex $l 1}] ,]
    dict set out setup_temp [dict get $st temp]
    set lf [file join $dir ngspice.log]
    if {[file exists $lf]} {
        dict for {k v} [audit::witness_of_log [ix::slurp $lf]] { dict set out setup_wit_$k $v }
    }
    set top [dict get $st top]
    # the DUT: the instance of the block's subckt, the file that defines it
    set sub [string tolower $sub]
    set duts [lsearch -all -inline -index end -exact $top $sub]
    if {[dict exists $st subckts $sub]} {
        set f [lindex [dict get $st subckts $sub] 0]
        # a flat extraction holds its parasitics in the top subckt; a
        # hierarchical netlist in its children (counted over the file)
        set nr 0; set nc 0
        dict for {s v} [dict get $st subckts] {
            if {[lindex $v 0] eq $f} { incr nr [lindex $v 1]; incr nc [lindex $v 2] }
        }
        dict set out setup_dut $f
        dict set out setup_dut_r $nr
        dict set out setup_dut_c $nc
    }
    dict set out setup_duts [llength $duts]
    # node classes: ideal voltage sources are AC ground (0 V ones are the
    # ammeters of the loads); nodes joined by a V source share a class
    set cls [dict create]
    foreach e $top {
        if {[string index [lindex $e 0] 0] eq "v"} {
            set a [audit::root $cls [lindex $e 1]]; set b [audit::root $cls [lindex $e 2]]
            if {$a ne $b} { dict set cls $a $b }
        }
    }
    set gnd [audit::root $cls 0]
    # pins of the DUT instance: node of each contract pin
    set pinnode [dict create]
    if {[llength $duts] == 1} {
        set d [lindex $duts 0]
        foreach p $pins n [lrange $d 1 end-1] { dict set pinnode $p $n }
    }
    # the supply: the voltage sources on the VDD pin; the reference: the
    # current sources on the IREF pin (a bench's other sources hanging off
    # VDD, e.g. the sink mirror's feed, are not the supply)
    foreach {pin key type} {VDD vdd v IREF iref i} {
        if {![dict exists $pinnode $pin]} continue
        set n [dict get $pinnode $pin]
        set vals {}
        foreach e $top {
            set t [string index [lindex $e 0] 0]
            if {$t ne $type || $n ni [lrange $e 1 2]} continue
            lappend vals [audit::dc_of [lrange $e 3 end]]
        }
        dict set out setup_$key [join $vals ,]
    }
    foreach pin [lsearch -all -inline -glob $pins OUT*] {
        if {![dict exists $pinnode $pin]} continue
        set n [dict get $pinnode $pin]
        set p [string tolower $pin]
        set g 0.0; set c 0.0; set other {}
        foreach e $top {
            set name [lindex $e 0]
            if {[lsearch -exact $duts $e] >= 0 || $n ni [lrange $e 1 2]} continue
            set far [lindex [lrange $e 1 2] [expr {[lindex $e 1] eq $n ? 1 : 0}]]
            set t [string index $name 0]
            set v [audit::num [lindex $e 3]]
            if {$t in {r c} && [audit::root $cls $far] eq $gnd && $v ne ""} {
                if {$t eq "r"} { set g [expr {$g + 1.0 / $v}] } else { set c [expr {$c + $v}] }
            } else { lappend other $name }
        }
        if {[audit::root $cls $n] eq $gnd} { lappend other "(tied to a voltage source)" }
        dict set out setup_rload_$p [expr {$g > 0 ? 1.0 / $g : "none"}]
        dict set out setup_cload_$p $c
        dict set out setup_other_$p [expr {[llength $other] ? [join $other ,] : "none"}]
    }
    return [dict merge $out [audit::stimulus $top [dict get $st control]]]
}

# the stimulus of a deck's top-level elements and control lines: data
# period and edges (the data sources' pwl), the clock's pulse, the supply
# values the control section sets
proc audit::stimulus {top control} {
    set out [dict create]
    # data stimulus: ramps of the data sources' pwl
    set starts {}; set edges {}
    foreach e $top {
        if {![string match {vd[0-9]*} [lindex $e 0]]} continue
        set pts [audit::wave $e pwl]
        for {set i 2} {$i + 3 < [llength $pts]} {incr i 2} {
            set t0 [audit::num [lindex $pts $i]]; set t1 [audit::num [lindex $pts [expr {$i + 2}]]]
            if {[lindex $pts [expr {$i + 1}]] ne [lindex $pts [expr {$i + 3}]] && $t0 ne "" && $t1 ne ""} {
                lappend starts $t0; lappend edges [expr {$t1 - $t0}]; incr i 2
            }
        }
    }
    if {[llength $starts]} {
        # transitions within 1 ns of each other belong to one update (the
        # carry bit's skew moves one bit by up to 200 ps); the period is
        # the gap between updates that occurs most often (a skewed update
        # shortens or lengthens the gaps next to it)
        set starts [lsort -real -unique $starts]
        set groups [list [lindex $starts 0]]
        foreach t [lrange $starts 1 end] { if {$t - [lindex $groups end] > 1e-9} { lappend groups $t } }
        set count [dict create]
        for {set i 1} {$i < [llength $groups]} {incr i} {
            dict incr count [format %.6g [expr {([lindex $groups $i] - [lindex $groups $i-1]) * 1e9}]]
        }
        if {[dict size $count]} {
            set best {}
            dict for {g n} $count { if {$best eq {} || $n > [dict get $count $best]} { set best $g } }
            dict set out setup_period_ns $best
        }
        dict set out setup_edge_ps [join [lsort -unique [lmap x $edges {format %.6g [expr {$x * 1e12}]}]] ,]
    }
    if {[ix::b clock] ne ""} {
        set clk [string tolower [ix::b clock]]
        foreach e $top {
            if {[lindex $e 1] ne $clk} continue
            set pp [audit::wave $e pulse]
            if {[llength $pp] >= 7} {
                dict set out setup_clk_period_ns [format %.6g [expr {[audit::num [lindex $pp 6]] * 1e9}]]
                dict set out setup_clk_edge_ps [join [lsort -unique [lmap x [lrange $pp 3 4] {format %.6g [expr {[audit::num $x] * 1e12}]}]] ,]
            }
        }
    }
    # supplies the control section sets
    set sup {}
    foreach l $control {
        if {[regexp -nocase {^alter\s+vvdd\s+dc\s*=\s*(\S+)} $l -> v] && [audit::num $v] ne ""} { lappend sup [audit::num $v] }
        if {[regexp -nocase {^foreach\s+vsup\s+(.*)$} $l -> vs]} {
            foreach v $vs { if {[audit::num $v] ne ""} { lappend sup [audit::num $v] } }
        }
    }
    dict set out setup_supplies [join [lsort -real -unique $sup] ,]
    return $out
}

# ---- holding a run's set-up -------------------------------------------------
# what a view's DUT must carry: ext = the sign-off extraction (Magic, R and
# C); the other extracted views of the comparison flows at least C
proc audit::view_needs {view} {
    switch -- $view {
        ext - mc_ext { return {r c} }
        extc - kpex - kpexth { return {c} }
        default { return {} }
    }
}
# a setup value as recorded, or "missing" (not through expr, which would
# stop on a value "nan" and rewrite "-inf" as "-Inf")
proc audit::get {s k} { if {[dict exists $s $k]} { return [dict get $s $k] }; return missing }
# two numbers equal to 1 ppm (nan, inf: not a number, never equal)
proc audit::same {a b} {
    expr {[ix::finite $a] && [ix::finite $b] && abs($a - $b) <= 1e-6 * abs($b)}
}
# problems (empty list = the run simulated what its name says) of the run
# of view at corner c, temperature t, whose setup_* values are in s;
# conds: the block's stated bench conditions (spec::conditions); dut: the
# netlist the view must be ("" = any); skip: items not held (the Monte
# Carlo's DC decks: witness cload period edge clk supplies)
proc audit::hold {view c t s conds dut {skip {}}} {
    set why {}
    foreach k $skip { dict unset conds $k }
    set lib [audit::get $s setup_lib]
    if {$lib ne $c} { lappend why "deck loaded model section '$lib', not '$c'" }
    set temp [audit::get $s setup_temp]
    if {![ix::finite $temp] || abs($temp - $t) > 1e-9} { lappend why "deck ran at .temp '$temp', not $t C" }
    if {"witness" in $skip} {
    } elseif {[catch {audit::reference $c $t} ref]} {
        lappend why $ref
    } else {
        foreach k {n p} {
            set v [audit::get $s setup_wit_$k]
            set r [dict get $ref $k]
            if {[string first | $v] >= 0} {
                lappend why "the parts of the run drew different $k witness currents ([string map {| " / "} $v] A)"
            } elseif {![ix::finite $v]} {
                lappend why "no $k witness current in the log[expr {$v eq "missing" ? "" : " ('$v')"}]"
            } elseif {abs($v - $r) > $audit::wit_tol * abs($r)} {
                lappend why [format "the %s witness drew %.5g A where the kit's %s models at %s C give %.5g A (%+.1f %%)" \
                    $k $v $c $t $r [expr {($v - $r) / $r * 100}]]
            }
        }
    }
    if {[audit::get $s setup_duts] ne "1"} { lappend why "[audit::get $s setup_duts] instances of the block (one expected)" }
    set f [audit::get $s setup_dut]
    if {$dut ne "" && [file normalize $dut] ne $f} { lappend why "view $view ran on $f, not $dut" }
    foreach e [audit::view_needs $view] {
        set n [audit::get $s setup_dut_$e]
        if {![string is integer -strict $n] || $n <= 0} {
            lappend why "view $view's netlist $f holds [expr {$n eq "missing" ? "no" : $n}] [string toupper $e] elements: not an extraction with its parasitics"
        }
    }
    # the bench conditions the spec rows state
    foreach {k what} {vdd "VDD source" iref "IREF source"} {
        if {![dict exists $conds $k]} continue
        set v [audit::get $s setup_$k]
        if {![audit::same $v [dict get $conds $k]]} { lappend why "$what '$v', the spec states [dict get $conds $k]" }
    }
    foreach pin [lsearch -all -inline -glob [ix::b pins] OUT*] {
        set p [string tolower $pin]
        foreach {k what} {rload "load resistance" cload "load capacitance"} {
            if {![dict exists $conds $k]} continue
            set v [audit::get $s setup_${k}_$p]
            if {![audit::same $v [dict get $conds $k]]} { lappend why "$pin $what '$v', the spec states [dict get $conds $k]" }
        }
        set o [audit::get $s setup_other_$p]
        if {$o ne "none"} { lappend why "$pin has other elements: $o" }
    }
    foreach {k sk scale what} {period setup_period_ns 1e9 "data update period (ns)" edge setup_edge_ps 1e12 "data edge (ps)"
                                clk_period setup_clk_period_ns 1e9 "clock period (ns)" clk_edge setup_clk_edge_ps 1e12 "clock edge (ps)"} {
        if {![dict exists $conds $k]} continue
        set v [audit::get $s $sk]
        set want [expr {[dict get $conds $k] * $scale}]
        set ok [expr {$v ne "missing" && [llength [split $v ,]] == 1 && [audit::same $v $want]}]
        if {!$ok} { lappend why "$what '$v', the spec states [format %.6g $want]" }
    }
    if {[dict exists $conds supplies]} {
        set bad {}
        foreach v [split [audit::get $s setup_supplies] ,] {
            if {![llength [lmap w [dict get $conds supplies] {expr {[audit::same $v $w] ? 1 : [continue]}}]]} { lappend bad $v }
        }
        if {[llength $bad]} { lappend why "supply values [join $bad ,] V outside the spec's [join [dict get $conds supplies] /] V" }
    }
    return $why
}
