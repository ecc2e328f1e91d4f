# flow/mc/mc_models.tcl -- a model library for the Monte Carlo that holds, of
# the kit's MOS models, only the size bins the DUT uses (written outside
# the repository, ix::outside; the kit's text, lines dropped, nothing
# edited).
#
# Why: every kit MOS model is a subcircuit carrying all its size bins (42
# .model cards for pfet_01v8_lvt), and ngspice copies and evaluates them
# for each instance at every `reset`: 250 low-Vt instances take 2.1 s per
# reset with all bins and 0.27 s with the one bin they use (measured). The
# reset is the largest part of a draw.
# What stays the same: the bin each device uses (all bins whose closed
# L/W range holds one of the model's sizes in the DUT are kept, in their
# order), its parameters, and its mismatch term (one AGAUSS in delvto,
# sigma = sw_mm_vth0/sqrt(W L)). What changes: ngspice consumes the random
# stream per bin card, so with fewer cards a seed hands other N(0,1)
# numbers to the devices: the same distribution, other draws
# (tests/test_mc_models.tcl: nominal currents identical to the full
# library bit for bit, draws different, spread the kit's).
source [file join [file dirname [info script]] .. common.tcl]

namespace eval mcmodels {}

# {model w l} of every MOS instance line (X... model w=.. l=..) in the files
# (following .include lines, relative to the including file)
proc mcmodels::sizes {files} {
    set out {}
    set todo $files; set seen {}
    while {[llength $todo]} {
        set f [file normalize [lindex $todo 0]]; set todo [lrange $todo 1 end]
        if {$f in $seen} continue
        lappend seen $f
        regsub -all {\n\+} [ix::slurp $f] { } txt
        foreach inc [regexp -all -inline -line -nocase {^\.include\s+(\S+)} $txt] {
            if {[string match -nocase .include* $inc]} continue
            lappend todo [file join [file dirname $f] $inc]
        }
        foreach line [split $txt \n] {
            if {![regexp {^[Xx]\S*\s} $line]} continue
            set w [regexp -all -inline {\S+} $line]
            set m [lsearch -inline -glob $w sky130_fd_pr__*]
            if {$m eq {}} continue
            set ww {}; set ll {}
            regexp {\mw=([0-9.eE+-]+)} $line -> ww
            regexp {\ml=([0-9.eE+-]+)} $line -> ll
            if {$ww eq {} || $ll eq {}} continue
            lappend out [list $m $ww $ll]
        }
    }
    return [lsort -unique $out]
}

# keep a .model card of `model` when one of its sizes (um) lies in the
# card's closed lmin..lmax, wmin..wmax (m); cards without a range stay
proc mcmodels::card_used {card sizes model} {
    set r {}
    foreach k {lmin lmax wmin wmax} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\[0-9.eE+-\]+)" $card -> v]} { return 1 }
        dict set r $k $v
    }
    foreach s $sizes {
        lassign $s m w l
        if {$m ne $model} continue
        set L [expr {$l * 1e-6}]; set W [expr {$w * 1e-6}]
        set eps 1e-12
        if {$L >= [dict get $r lmin] - $eps && $L <= [dict get $r lmax] + $eps &&
            $W >= [dict get $r wmin] - $eps && $W <= [dict get $r wmax] + $eps} { return 1 }
    }
    return 0
}

# models_fet.spice reduced to the used subcircuits and their used bins
proc mcmodels::trim_fet {path sizes} {
    set used [lsort -unique [lmap s $sizes {lindex $s 0}]]
    set out {}; set sub {}; set keep 1; set pending 0; set kept 0
    foreach line [split [ix::slurp $path] \n] {
        # a .model card runs over its '+' lines: decide when it ends
        if {$pending} {
            if {[string match +* $line]} { lappend cardlines $line; append card " [string range $line 1 end]"; continue }
            set pending 0
            if {$keep && [mcmodels::card_used $card $sizes $sub]} { lappend out {*}$cardlines; incr kept }
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} { set keep [expr {$sub in $used}] }
        if {$sub ne {} && [regexp -nocase {^\.model\s} $line]} {
            set pending 1; set card $line; set cardlines [list $line]
            continue
        }
        if {$sub eq {} || $keep} { lappend out $line }
        if {[regexp -nocase {^\.ends} $line]} { set sub {}; set keep 1 }
    }
    if {$pending && $keep && [mcmodels::card_used $card $sizes $sub]} { lappend out {*}$cardlines; incr kept }
    return [list [join $out \n] $kept]
}

# write <dir>/<lib>.spice: the kit's `.lib <lib>` section with models_fet
# replaced by its trimmed copy; returns the path (use `.lib PATH <lib>`)
proc mcmodels::write {dir lib netlists} {
    # a copy of the kit's text: outside the checkout (flow/common.tcl)
    set dir [ix::outside $dir]
    set kitlib [ix::models]
    set base [file dirname $kitlib]
    set text [ix::slurp $kitlib]
    set a [string first "\n.lib $lib\n" $text]; set e [string first "\n.endl $lib" $text]
    if {$a < 0 || $e < $a} { ix::die "no .lib $lib in $kitlib" }
    set body [string range $text [expr {$a + [string length "\n.lib $lib\n"]}] $e]
    set sizes [mcmodels::sizes $netlists]
    if {![llength $sizes]} { ix::die "mc_models: no kit MOS instance in [join $netlists {, }]" }
    file mkdir $dir
    # the trimmed file is named by its models and a checksum of the sizes
    # it serves: a netlist whose sizes change (a switch L 0.15 -> 0.2)
    # gets its own file, never a cached one without its bins
    set key [format %08x [zlib crc32 [lsort -unique $sizes]]]
    set fet [file join $dir models_fet_[join [lsort -unique [lmap s $sizes {lindex $s 0}]] _]_$key.spice]
    set sec {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> inc]} {
            if {[file tail $inc] eq "models_fet.spice"} {
                if {![file exists $fet]} {
                    lassign [mcmodels::trim_fet [file join $base $inc] $sizes] t n
                    if {!$n} { ix::die "mc_models: no model bin of [join $sizes {; }]" }
                    ix::spit $fet "* generated by flow/mc/mc_models.tcl from [file join $base $inc]: used subcircuits and bins only\n$t\n"
                }
                set line ".include $fet"
            } else {
                set line ".include [file join $base $inc]"
            }
        }
        lappend sec $line
    }
    set out [file join $dir $lib.spice]
    ix::spit $out "* generated by flow/mc/mc_models.tcl: .lib $lib of $kitlib, MOS bins of [join [lmap s $sizes {join $s /}] {, }]\n.lib $lib\n[join $sec \n]\n.endl $lib\n"
    return $out
}
