# flow/char/stimulus.tcl -- code sequences for bench/transient.spice.
# One place defines the sequence; the deck writer and the metric code both
# use it, so the analysis always knows which code was applied when.
# The block (flow/common.tcl, ix::b) sets the bit count, the segmentation
# and the clock; codes, full scale, the carry steps and the update instants
# derive from them.
source [file join [file dirname [info script]] .. common.tcl]
namespace eval stim {
    variable bits [ix::b bits]
    variable T 20e-9          ;# update period: 50 MS/s
    # data edge (linear 0..100 % ramp; 10-90 % = 0.8 x edge). 300 ps is what
    # a small user driver gives into the MSB pin: docs/hand_analysis.md 13.2
    variable edge 300e-12
    # settling part: 0 0 FS 0 h-1 h h-1 h-1 (h = half scale: the major
    # carry); steps held to the spec: {index-of-new-code name}
    variable settle_codes {}
    variable settle_steps {}
    variable N 64             ;# FFT record length (samples)
    # M cycles in N samples: odd and coprime with N, so the record is
    # coherent (integer cycles, no window needed) and every sample falls on
    # a different phase of the sine.  fin = M/N * 50 MHz = 2.34375 MHz.
    variable M 3
    variable lead 2           ;# periods before the record starts
    # bit-skew sweep of the glitch part (ps): the carry bit (the most
    # significant bit that changes) arrives this much later (+) or earlier
    # (-) than the other bits. skews_spec run at every supply: 0 holds the
    # glitch row, 0 and +-25 give the skew-tolerance row; the rest of the
    # sweep (the datasheet's table) runs at 1.8 V in the full form only
    # (hand analysis 13.2, 13.4).
    variable skews_spec {0 -25 25}
    variable skews_more {-50 50 -100 100 -200 200}
    # what each supply's run of the transient bench covers, per form: the
    # sequence is settling | glitch at the spec skews | lead-in + record |
    # rest of the skew sweep, and a run stops at the end of a part (spec,
    # record, all). The full form (sign-off) gives every supply the record;
    # the short form (CI) runs the record at 1.8 V only, the supply limits
    # through settling and the glitch part (the rows that need the record
    # at 1.62/1.98 V are sign-off rows: spec row field forms). A CI
    # corner outside the block's supply corners (flow/common.tcl,
    # ix::corner_form) runs 1.8 V only: form nominal; one outside its
    # record corners too runs 1.8 V to the end of the glitch part: form
    # spec (the record's rows, stim::record_rows, are held at the others)
    variable plan {
        full    {1.8 all 1.62 record 1.98 record}
        short   {1.8 record 1.62 spec 1.98 spec}
        nominal {1.8 record 1.62 none 1.98 none}
        spec    {1.8 spec 1.62 none 1.98 none}
    }
    # the rows whose figure comes from the record (flow/char/metrics.tcl,
    # flow/char/dynamic.tcl): SNDR and SFDR at the end of the period, the
    # mid-period and continuous-time SNDR losses, the average supply
    # current while the record runs
    variable record_rows {sndr_db sfdr_db idd_tran_avg_ma sndr_mid_loss_db sndr_ct_loss_db}
}

proc stim::ncodes {} { variable bits; return [expr {1 << $bits}] }
proc stim::fullscale {} { return [expr {[stim::ncodes] - 1}] }
apply {{} {
    set fs [stim::fullscale]; set h [expr {[stim::ncodes] / 2}]
    set stim::settle_codes [list 0 0 $fs 0 [expr {$h - 1}] $h [expr {$h - 1}] [expr {$h - 1}]]
    set stim::settle_steps [list [list 2 0to$fs] [list 3 ${fs}to0] [list 5 [expr {$h - 1}]to$h] [list 6 ${h}to[expr {$h - 1}]]]
}}
# the carry steps whose glitch is measured: {lo hi} with hi = lo + 1.
# Binary-weighted: the major carry (half scale) and the carries into the
# next bit down (quarter and three-quarter scale): 15/16, 7/8, 23/24 for
# 5 bits. Segmented (ix::b unary > 0): every boundary of the unary segment
# (7/8, 15/16, ... 55/56 for 3 binary + 3 unary bits), the major carry
# among them.
proc stim::carry_steps {} {
    set n [stim::ncodes]
    set out {}
    if {[ix::b unary] > 0} {
        set w [expr {1 << ([ix::b bits] - [ix::b unary])}]
        for {set c $w} {$c < $n} {incr c $w} { lappend out [list [expr {$c - 1}] $c] }
        return $out
    }
    foreach c [list [expr {$n / 4}] [expr {$n / 2}] [expr {3 * $n / 4}]] {
        lappend out [list [expr {$c - 1}] $c]
    }
    return $out
}
# the carry steps measured at skew s (ps). A clocked block samples its
# data pins at the clock edge, so a skew inside the set-up/hold window
# cannot reach the outputs: the skewed steps of a clocked block are the
# major carry only (measured on ixsteer6, schematic, tt 27, 100 ps steps:
# every boundary at +-25 ps within 0.06 pV.s of its aligned impulse);
# an unclocked block is skewed at every carry step
proc stim::steps_at {s} {
    set all [stim::carry_steps]
    if {$s == 0 || [ix::b clock] eq ""} { return $all }
    set h [expr {[stim::ncodes] / 2}]
    return [list [list [expr {$h - 1}] $h]]
}

# update instant of event i: its data edges at i T for an unclocked block;
# the clock edge half a period later for a clocked one (the data moves at
# i T, the bench clock rises at i T + T/2: flow/char/codes.tcl)
proc stim::offset {} { variable T; return [expr {[ix::b clock] eq "" ? 0.0 : $T / 2}] }
proc stim::tu {i} { variable T; return [expr {$i * $T + [stim::offset]}] }
proc stim::skews {} { variable skews_spec; variable skews_more; return [concat $skews_spec $skews_more] }

# ideal full-scale sine quantised to the block's bits: round(h + h sin), h = FS/2
proc stim::sine_codes {} {
    variable N; variable M
    set pi [expr {acos(-1)}]
    set fs [stim::fullscale]; set h [expr {$fs / 2.0}]
    set out {}
    for {set n 0} {$n < $N} {incr n} {
        set c [expr {int(round($h + $h * sin(2 * $pi * $M * $n / $N)))}]
        lappend out [expr {max(0, min($fs, $c))}]
    }
    return $out
}

# glitch part for a list of skews: per skew and carry step lo -> hi -> lo
# (two measured steps) and one unmeasured step to the next step's lo.
# Returns events {code skew_s tag}; tag = "skew lo hi" on measured steps.
proc stim::glitch_events {skews} {
    set ev {}
    foreach s $skews {
        foreach st [stim::steps_at $s] {
            lassign $st lo hi
            lappend ev [list $lo 0 {}]
            lappend ev [list $hi [expr {$s * 1e-12}] [list $s $lo $hi]]
            lappend ev [list $lo [expr {$s * 1e-12}] [list $s $hi $lo]]
        }
    }
    return $ev
}

# whole sequence as events {code skew tag}: settling part, glitch part at
# the spec skews, lead-in (last record codes), record, then the rest of the
# skew sweep (full form, 1.8 V). Every run starts with settling and glitch,
# so a run that stops early (plan) still holds every glitch row
proc stim::events {} {
    variable settle_codes; variable lead; variable skews_spec; variable skews_more
    set rec [stim::sine_codes]
    set ev {}
    foreach c $settle_codes { lappend ev [list $c 0 {}] }
    lappend ev {*}[stim::glitch_events $skews_spec]
    for {set i 0} {$i < $lead} {incr i} { lappend ev [list [lindex $rec end-[expr {$lead - 1 - $i}]] 0 {}] }
    foreach c $rec { lappend ev [list $c 0 {}] }
    lappend ev {*}[stim::glitch_events $skews_more]
    return $ev
}
proc stim::codes {} { return [lmap e [stim::events] {lindex $e 0}] }

# index of the first record sample's event, and of the lead-in's first
proc stim::record_start {} {
    variable lead
    return [expr {[stim::lead_start] + $lead}]
}
proc stim::lead_start {} {
    variable settle_codes; variable skews_spec
    return [expr {[llength $settle_codes] + [llength [stim::glitch_events $skews_spec]]}]
}
# the parts a run of the given form covers at supply v: spec (settling and
# the spec-skew glitch part), record (and the record), all (and the sweep)
proc stim::parts {form v} {
    variable plan
    set stop [dict get $plan $form [format %g $v]]
    return [lrange {spec record all} 0 [lsearch {spec record all} $stop]]
}
# does a run of the form simulate supply v at all
proc stim::runs {form v} { return [expr {[llength [stim::parts $form $v]] > 0}]
}
# end of the spec-skew glitch part, of the record, of the whole sequence
proc stim::stop_time {{part all}} {
    variable T; variable N
    switch $part {
        spec   { set n [stim::lead_start] }
        record { set n [expr {[stim::record_start] + $N}] }
        default { set n [llength [stim::events]] }
    }
    # (a clocked block's last update is half a period later: its window
    # closes at the next clock edge)
    return [expr {$n * $T + [stim::offset]}]
}

# the carry bit of a step: most significant bit that changes (-1: none)
proc stim::carry_bit {old new} {
    set x [expr {$old ^ $new}]; set b -1
    while {$x} { incr b; set x [expr {$x >> 1}] }
    return $b
}

# data sources vd0..vd<bits-1>: DC 0 for operating points (benches alter
# it), PWL for the transient with CMOS levels 0 / vsup, where vsup is a
# deck parameter (the transient bench sets it per supply with alterparam)
proc stim::pwl {} {
    variable T; variable edge; variable bits
    set ev [stim::events]
    set text "* generated by flow/char/stimulus.tcl -- do not edit\n.param vsup = 1.8\n"
    for {set b 0} {$b < $bits} {incr b} {
        set prev [expr {([lindex $ev 0 0] >> $b) & 1}]
        set pts [list 0 [expr {$prev ? "{vsup}" : 0}]]
        for {set i 1} {$i < [llength $ev]} {incr i} {
            lassign [lindex $ev $i] code skew
            set bit [expr {($code >> $b) & 1}]
            if {$bit != $prev} {
                set old [lindex $ev [expr {$i - 1}] 0]
                set t0 [expr {$i * $T + ($b == [stim::carry_bit $old $code] ? $skew : 0)}]
                lappend pts [format %.5e $t0] [expr {$prev ? "{vsup}" : 0}] \
                    [format %.5e [expr {$t0 + $edge}]] [expr {$bit ? "{vsup}" : 0}]
                set prev $bit
            }
        }
        append text "vd$b d$b 0 dc 0 pwl([join $pts { }])\n"
    }
    return $text
}
