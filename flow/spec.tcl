# flow/spec.tcl -- the specification table of the current block: the row
# format and helpers here, the rows in blocks/<block>/spec.tcl (loaded at
# the end of this file).
# Fields of a row:
#   metric   name in build/char/results.tsv
#   brief    the customer's figure, verbatim ("-" where the brief is silent)
#   min/max  our limit ({} = none); abs 1 = limit applies to |value|
#   unit     unit of value and limits
#   where    which views/corners hold it: all = every characterised corner,
#            typ = tt 27 C only, mc = the Monte Carlo study, layout = layout
#   cond     test conditions
#   bench    the bench (or flow step) that measures it
#   reason   why our limit differs from / adds to the brief
#   vdd      the supply limit a row is measured at (1.62, 1.98; "all"
#            for a row that needs the three supplies): in the short set
#            it is held at the block's supply corners only (flow/common.tcl
#            ix::ci supply_corners)
#   briefrow the quantity of the brief's table this row holds (the
#            "quantity" column of flow/brief_rows.tsv): such a row's limit
#            may be stricter than the brief's, never looser
#            (spec::against_brief; flow/brief.tcl, flow/check.tcl)
#   forms    the forms that hold it (default {full short}); a row of the
#            full form only (its bench's short form does not measure it,
#            flow/char/stimulus.tcl stim::plan) is printed by the CI check as
#            such, never counted as passed
# The bench conditions the rows state (spec::conditions, in the block's
# table) are held against what each run simulated (flow/char/audit.tcl):
#   vdd  the nominal supply (V)      supplies  every supply a bench may set
#   iref the reference current (A)   rload / cload  load of each output
#   period / edge  data update period and edge (s)
#   clk_period / clk_edge  the clock's (clocked blocks)
namespace eval spec { variable rows {}; variable conditions {} }

# limit as text, e.g. "9..11", "|x|<=0.25"; sep goes around the operator
proc spec::fmt {v} { return [expr {$v eq {} ? "-" : [format %.4g $v]}] }
proc spec::limit_text {row {sep {}}} {
    set min [dict get $row min]; set max [dict get $row max]
    set a [expr {[dict get $row abs] ? "|x|" : "x"}]
    if {$min ne {} && $max ne {}} { return "[spec::fmt $min]$sep..$sep[spec::fmt $max]" }
    if {$min ne {}} { return "$a$sep>=$sep[spec::fmt $min]" }
    return "$a$sep<=$sep[spec::fmt $max]"
}

# margin of value v against the row's limit: positive = inside, in the
# row's unit ({} for a row without limits)
proc spec::margin {row v} {
    set x [expr {[dict get $row abs] ? abs($v) : $v}]
    set min [dict get $row min]; set max [dict get $row max]
    set m {}
    if {$max ne {}} { set m [expr {$max - $x}] }
    if {$min ne {}} { set mm [expr {$x - $min}]; set m [expr {$m eq {} ? $mm : min($m, $mm)}] }
    return $m
}

# the supply-limit rows of a block (1.62 and 1.98 V): settling, SNDR, LSB,
# full scale, DNL and INL, each held to the limits of its 1.8 V row (which
# must come first in the table); settle_cond: the settling condition, @V@
# for the supply. The SNDR rows need the record at the supply limits,
# which only the full form runs (stim::plan)
proc spec::limit_rows {settle_cond} {
    variable rows
    set lims [dict create]
    foreach r $rows { dict set lims [dict get $r metric] $r }
    foreach {sfx v} {_1v62 1.62 _1v98 1.98} {
        foreach {m unit abs cond} [list settle_ns ns 0 [string map [list @V@ $v] $settle_cond] \
                sndr_db dB 0 "as SNDR, VDD $v V" lsb_ua uA 0 "as LSB, VDD $v V" fs_ua uA 0 "as full scale, VDD $v V" \
                dnl_lsb LSB 1 "as DNL, VDD $v V" inl_lsb LSB 1 "as INL, VDD $v V"] {
            set min [dict get $lims $m min]; set max [dict get $lims $m max]
            set what [dict get {settle_ns settling sndr_db SNDR lsb_ua LSB fs_ua FS dnl_lsb DNL inl_lsb INL} $m]
            set r [list metric $m$sfx vdd $v unit $unit min $min max $max abs $abs cond $cond \
                briefrow [dict get $lims $m briefrow] \
                bench [expr {$m in {settle_ns sndr_db} ? "transient" : "dc_transfer"}] \
                reason "supply-limit check of the $what row"]
            if {$m eq "sndr_db"} {
                lappend r forms full
                dict append r reason " (the CI form runs the record at 1.8 V only)"
            }
            spec::row {*}$r
        }
    }
}

proc spec::conditions {args} {
    variable conditions
    set conditions [dict merge $conditions $args]
}

proc spec::row {args} {
    variable rows
    set r [dict merge {min {} max {} abs 0 where all brief - reason {} forms {full short} vdd {} briefrow {}} $args]
    lappend rows $r
}

# ---- the brief's rows ----------------------------------------------------------
# flow/brief_rows.tsv: the customer's table, one row per limit (block,
# quantity, side, abs, limit, unit, brief's words; a verbatim copy of the
# case c-brief-rows). Each row of the current block must be held by at
# least one row of its table (briefrow = quantity), every such row on
# the same side, in the same unit, equal or stricter. Returns the
# problems, one line each naming the brief's row (empty = the table keeps
# the brief). The table's rows that hold a quantity (briefrow) must find
# it in the file, and the file must list rows of the block.
# The brief's files are read strictly: an error naming the file, line and
# field for a row that cannot be read (a field missing, a side that is not
# min/max, a limit that is not a finite number), for a file with no rows
# (emptied: only its header comments) and for a file whose last line has
# no newline (cut off). Such an input is never a pass.
proc spec::tsv_rows {path nf} {
    if {![file exists $path]} { error "$path: no such file" }
    set text [ix::slurp $path]
    if {$text ne "" && [string index $text end] ne "\n"} { error "$path: truncated (its last line has no newline)" }
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set f [split $line \t]
        if {[llength $f] != $nf} { error "$path line $n: [llength $f] tab-separated fields, not $nf: '$line'" }
        lappend out [list $n {*}$f]
    }
    if {![llength $out]} { error "$path: no rows (only comments or blank lines)" }
    return $out
}
# a row of a brief file read: error naming the file, line and the first
# field that is not what it must be (pairs: condition, what)
proc spec::readable {path n pairs} {
    foreach {ok what} $pairs { if {!$ok} { error "$path line $n: cannot read $what" } }
}
proc spec::brief_rows {path} {
    set out {}
    foreach r [spec::tsv_rows $path 7] {
        lassign $r n blk q side abs lim unit words
        spec::readable $path $n [list [expr {$blk ne "" && $q ne "" && $unit ne ""}] "an empty block, quantity or unit" \
            [expr {$side in {min max}}] "side '$side' (min or max)" [expr {$abs in {0 1}}] "abs '$abs' (0 or 1)" \
            [ix::finite $lim] "limit '$lim' (a number)"]
        lappend out [lrange $r 1 end]
    }
    return $out
}
proc spec::against_brief {path} {
    variable rows
    if {[catch {spec::brief_rows $path} brows]} { return [list "the brief's rows unreadable: $brows"] }
    set why {}
    # rows lost from the file: the block's, or a quantity the table holds
    set qs [lsort -unique [lmap b $brows {lindex $b 1}]]
    if {$ix::block ni [lmap b $brows {lindex $b 0}]} { lappend why "[file tail $path] lists no row of block $ix::block" }
    foreach r $rows {
        set q [dict get $r briefrow]
        if {$q ne "" && $q ni $qs} { lappend why "row [dict get $r metric] holds brief row '$q', which [file tail $path] does not list" }
    }
    foreach b $brows {
        lassign $b blk q side babs lim unit words
        if {$blk ne $ix::block} continue
        set name "brief row '$q' ($side [expr {$babs ? "|x|" : "x"}] [expr {$side eq "max" ? "<=" : ">="}] $lim $unit)"
        set held [lmap r $rows {expr {[dict get $r briefrow] eq $q ? $r : [continue]}}]
        if {![llength $held]} { lappend why "$name: no row of the table holds it (briefrow)"; continue }
        foreach r $held {
            set m [dict get $r metric]; set v [dict get $r $side]; set abs [dict get $r abs]
            if {[dict get $r unit] ne $unit} { lappend why "$name: row $m is in [dict get $r unit], not $unit"; continue }
            if {$v eq {}} { lappend why "$name: row $m has no $side limit"; continue }
            # |x| <= L is stricter than x <= L; x >= L stricter than |x| >= L
            if {$side eq "max" && $babs && !$abs} { lappend why "$name: row $m holds x, not |x|"; continue }
            if {$side eq "min" && !$babs && $abs} { lappend why "$name: row $m holds |x|, not x"; continue }
            set tol [expr {1e-9 * abs($lim)}]
            if {($side eq "max" && $v > $lim + $tol) || ($side eq "min" && $v < $lim - $tol)} {
                lappend why "$name: row $m's limit $v is looser"
            }
        }
    }
    return $why
}

# the bench conditions the brief states (flow/brief_conditions.tsv: key,
# value, the brief's words) against the table's spec::conditions: returns
# the problems, one line each naming the condition
proc spec::conditions_against_brief {path} {
    variable conditions
    if {[catch {spec::tsv_rows $path 3} crows]} { return [list "the brief's conditions unreadable: $crows"] }
    set why {}
    foreach r $crows {
        lassign $r n k v words
        if {![ix::finite $v]} { lappend why "[file tail $path] line $n: cannot read the value '$v' of $k"; continue }
        if {![dict exists $conditions $k]} { lappend why "brief condition $k = $v ($words): the table states none"; continue }
        set c [dict get $conditions $k]
        if {![string is double -strict $c] || abs($c - $v) > 1e-9 * abs($v)} {
            lappend why "brief condition $k = $v ($words): the table states $c"
        }
    }
    return $why
}

# the table: blocks/<block>/spec.tcl, or the file a script names first
# (spec::table, e.g. a planted copy in tests/test_brief_rows.tcl)
if {![info exists spec::table]} { set spec::table [file join $ix::root blocks $ix::block spec.tcl] }
source $spec::table

# the better of two values of a row (the one with the larger margin; a
# value that is no number loses): "best reached" of the sign-off record
proc spec::better {row a b} {
    if {![ix::finite $a]} { return [expr {[ix::finite $b] ? $b : $a}] }
    if {![ix::finite $b]} { return $a }
    return [expr {[spec::margin $row $b] > [spec::margin $row $a] ? $b : $a}]
}

# ---- where the CI form holds a row ---------------------------------------------
# the corners at which the short form (make test) holds a row on a view,
# as the block's CI form runs (flow/common.tcl, ci key): the short set of
# the view (typ rows: tt 27), a supply-limit row at the corners whose form
# runs that supply on that view, a row of a bench at the corners where the
# view runs that bench, a figure of the transient's record where the form
# has the record (stim::record_rows). mc and layout rows: {}.
proc spec::held_short {row view} {
    if {![info exists ::stim::record_rows]} { uplevel #0 [list source [ix::tool stimulus.tcl]] }
    set where [dict get $row where]
    if {$where in {mc layout} || "short" ni [dict get $row forms]} { return {} }
    set cl [expr {$where eq "typ" ? {{tt 27}} : [ix::set_corners short $view]}]
    if {[dict get $row vdd] ne ""} {
        set cl [lmap c $cl {expr {[ix::corner_form short $c $view] eq "short" ? $c : [continue]}}]
    }
    if {[dict exists $row bench] && [dict get $row bench] in [ix::b benches]} {
        set cl [lmap c $cl {expr {[dict get $row bench] in [ix::corner_benches $view $c] ? $c : [continue]}}]
    }
    if {[dict get $row metric] in $::stim::record_rows} {
        set cl [lmap c $cl {expr {[ix::corner_form short $c $view] ne "spec" ? $c : [continue]}}]
    }
    return $cl
}

# ---- the brief's scope -------------------------------------------------------------
# flow/brief_scope.tsv (a copy of the case c-brief-scope): where and in
# which form each of the brief's rows must be held. For every line of the
# current block, some row of the table that holds the quantity (briefrow)
# at the nominal supply must be held
#   full  by the full form (make signoff): "all" = at every corner of the
#         full set in both views (where all), "typ" = at least tt 27;
#   ci    by the CI form as the block's ci key runs it (spec::held_short):
#         "typ+2" = at tt 27 and at two or more other corners, a corner
#         counting when either view holds the row there.
# Returns the problems, one line each naming the brief's row.
proc spec::scope_rows {path} {
    set out {}
    foreach r [spec::tsv_rows $path 5] {
        lassign $r n blk q full ci
        spec::readable $path $n [list [expr {$blk ne "" && $q ne ""}] "an empty block or quantity" \
            [expr {$full in {all typ}}] "full '$full' (all or typ)" [expr {$ci in {typ+2}}] "ci '$ci' (typ+2)"]
        lappend out [lrange $r 1 end]
    }
    return $out
}
proc spec::scope_against_brief {path} {
    variable rows
    if {[catch {spec::scope_rows $path} srows]} { return [list "the brief's scope unreadable: $srows"] }
    set why {}
    if {$ix::block ni [lmap s $srows {lindex $s 0}]} { lappend why "[file tail $path] lists no row of block $ix::block" }
    foreach s $srows {
        lassign $s blk q full ci
        if {$blk ne $ix::block} continue
        set name "brief row '$q' (full: $full, CI: $ci)"
        set held [lmap r $rows {expr {[dict get $r briefrow] eq $q && [dict get $r vdd] eq "" ? $r : [continue]}}]
        if {![llength $held]} { lappend why "$name: no row of the table holds it at the nominal supply"; continue }
        # full form
        set ok [llength [lmap r $held {expr {"full" in [dict get $r forms] &&
            ([dict get $r where] eq "all" || ($full eq "typ" && [dict get $r where] eq "typ")) ? 1 : [continue]}}]]
        if {!$ok} {
            lappend why "$name: no row [join [lmap r $held {dict get $r metric}] /] is held by the full form [expr {$full eq "all" ? "at every corner (where all)" : "at tt 27"}]"
        }
        # CI form: the corners either view holds some row at
        set best {}
        foreach r $held {
            set cs {}
            foreach view {sch ext} { foreach c [spec::held_short $r $view] { if {[join $c " "] ni $cs} { lappend cs [join $c " "] } } }
            if {[llength $cs] > [llength $best] || ("tt 27" in $cs && "tt 27" ni $best)} { set best $cs }
            if {"tt 27" in $cs && [llength $cs] >= 3} { set best $cs; break }
        }
        if {"tt 27" ni $best || [llength $best] < 3} {
            lappend why "$name: the CI form holds [join [lmap r $held {dict get $r metric}] /] at [expr {[llength $best] ? [join $best {, }] : "no corner"}]; the brief's CI rule needs tt 27 and two extreme corners (blocks/$ix::block/block.tcl ci, spec row forms/where)"
        }
    }
    return $why
}
