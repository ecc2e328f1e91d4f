# flow/char/deck.tcl -- one ngspice deck per (view, corner, temperature) that
# loads the models once and runs every bench in bench/ in sequence.
# A bench file is a deck fragment: circuit lines plus one .control block.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] audit.tcl]

namespace eval deck {
    # benches run in this order: the block's list (blocks/<block>/block.tcl,
    # key benches); transient last (it reuses nothing else)
    variable benches [ix::b benches]
    # supplies of the DC transfer (a fault check may need only 1.8 V)
    variable dc_supplies {1.8 1.62 1.98}
    # where bench files are read (a fault test may point at a patched copy)
    variable benchdir [file join $ix::root bench]
    # transient maximum step: full form and CI short form. The glitch
    # impulse needs the bench's tight timestep control (trtol 1, reltol
    # 1e-4, bench/transient.spice): with ngspice's defaults (trtol 7,
    # reltol 1e-3) the 15->16 differential impulse read -15.7 (100 ps) and
    # -26.4 pV.s (50 ps) against -32.5 of a 5 ps reference run (M1 cell,
    # tt 27, schematic). With the tight control: 100 ps -32.2, 200 ps
    # -31.5; every carry step and skew within 0.3 pV.s (100 ps) and 1.0
    # pV.s (200 ps) of the reference, at 230 and 130 time points per update
    # period (the old 50 ps default run took 410).
    # A block may set its own short-form step (descriptor key tr_max_short):
    # ixsteer6's glitch impulses at 1 ns are within 0.06 pV.s of its 100 ps
    # run at every boundary (schematic, tt 27; docs/ixsteer6_hand_analysis.md)
    variable tr_max  [list full 100p short [ix::bd tr_max_short 200p] nominal [ix::bd tr_max_short 200p] spec [ix::bd tr_max_short 200p]]
    # how far each supply's run goes: flow/char/stimulus.tcl (stim::plan)
    # bench leakage of every node to ground (see deck::build)
    variable rshunt 1e12
}

# The benches are written for any block: the engine fills in the block's
# figures (flow/common.tcl, ix::b) where a bench names them:
#   @DUT@     the DUT instance line (block pins: VDD -> vdd, VSS -> 0, the
#             rest in lower case; data pins d0.., driven by vd0..)
#   @BITS@    bit indices 0 .. bits-1     @LOWBITS@  all but the MSB
#   @MSB@     index of the MSB            @NCODES@   2^bits
#   @FSCODE@  full-scale code 2^bits - 1  @HALF@     2^(bits-1)
#   @CLOCK@   the clock source of a clocked block (else nothing)
#   @DCSWEEP@ DC transfer over all codes at deck::dc_supplies (codes.tcl)
#   @SETUPHOLD@ set-up and hold of a clocked block (codes.tcl)
proc deck::fill {text} {
    if {[string first @DCSWEEP@ $text] >= 0} { set text [string map [list @DCSWEEP@ [codes::sweep $deck::dc_supplies]] $text] }
    if {[string first @SETUPHOLD@ $text] >= 0} { set text [string map [list @SETUPHOLD@ [codes::setup_hold]] $text] }
    if {[string first @CLOCK@ $text] >= 0} { set text [string map [list @CLOCK@ [codes::clock_line $stim::T $codes::edge]] $text] }
    set bits {}; for {set b 0} {$b < [ix::b bits]} {incr b} { lappend bits $b }
    set nodes [lmap p [ix::b pins] {expr {$p eq "VDD" ? "vdd" : ($p eq "VSS" ? "0" : [string tolower $p])}}]
    return [string map [list @DUT@ "Xdut $nodes [ix::b subckt]" @BITS@ $bits @LOWBITS@ [lrange $bits 0 end-1] \
        @MSB@ [lindex $bits end] @NCODES@ [ix::b ncodes] @FSCODE@ [ix::b fscode] @HALF@ [expr {[ix::b ncodes] / 2}]] $text]
}

# split a bench file into {circuit control}
proc deck::split_bench {path} {
    set circ {}; set ctrl {}; set in 0
    foreach line [split [deck::fill [ix::slurp $path]] \n] {
        set l [string trim $line]
        if {[string match -nocase .control* $l]} { set in 1; continue }
        if {[string match -nocase .endc* $l]} { set in 0; continue }
        if {[string match -nocase .end $l]} continue
        if {$in} { lappend ctrl $line } else { lappend circ $line }
    }
    return [list [join $circ \n] [join $ctrl \n]]
}

# The parts of one corner's run: ngspice processes that run side by side
# (flow/char/run_corners.tcl) and whose logs and waveforms are joined into
# the corner's run directory. Each part is {name benches dc_supplies
# tr_supplies}: the transient at 1.8 V alone (its record makes it the
# longest run), the DC transfer and the transient of each supply limit
# together, every other bench with the DC transfer at 1.8 V. A clocked
# block's transient and staircases cost minutes per supply (ixsteer6 at tt
# 27: ~9 min for the 1.8 V transient, ~2 min per staircase on one core),
# so one deck per corner kept one core busy for most of the hour while the
# other had nothing to do. A run without the transient bench is one part.
proc deck::parts {form} {
    variable benches; variable dc_supplies
    if {"transient" ni $benches} { return [list [list main $benches $dc_supplies {}]] }
    set others [lsearch -all -inline -not -exact $benches transient]
    set dcmain $dc_supplies; set lim {}
    foreach {v sfx} {1.62 1v62 1.98 1v98} {
        if {![stim::runs $form $v]} continue
        set dc [expr {"dc_transfer" in $benches && $v in $dc_supplies ? [list $v] : {}}]
        set dcmain [lsearch -all -inline -not -exact $dcmain $v]
        lappend lim [list s_$sfx [expr {[llength $dc] ? {dc_transfer transient} : {transient}}] $dc [list $v]]
    }
    if {![llength $dcmain]} { set others [lsearch -all -inline -not -exact $others dc_transfer] }
    set parts {}
    if {[llength $others]} { lappend parts [list main $others $dcmain {}] }
    if {[stim::runs $form 1.8]} { lappend parts [list tr_1v8 {transient} {} {1.8}] }
    return [concat $parts $lim]
}

# dut: path of a netlist defining .subckt ixsteer with the contract pins
# lib: corner name given to .lib (tt, ss, ..., tt_mm)
# part: {name benches dc_supplies tr_supplies} (deck::parts); default: every
# bench at every supply in one deck
proc deck::build {dut lib temp form {part {}}} {
    variable tr_max; variable benchdir
    if {$part eq {}} { set part [list all $deck::benches $deck::dc_supplies {1.8 1.62 1.98}] }
    lassign $part pname benches dcsup trsup
    set keep $deck::dc_supplies
    set deck::dc_supplies $dcsup
    set codes::sh_steps [expr {$form eq "full" ? 7 : 4}]
    set circ "\n* ==== bench/fixture.spice ====\n[deck::fill [ix::slurp [file join $benchdir fixture.spice]]]"
    set ctrl {}
    foreach b $benches {
        lassign [deck::split_bench [file join $benchdir $b.spice]] c k
        append circ "\n* ==== bench/$b.spice ====\n$c\n"
        append ctrl "\n$k\n"
    }
    set deck::dc_supplies $keep
    set text "* [ix::b subckt] characterisation deck: corner $lib, $temp C, $form form[expr {$pname eq "all" ? "" : ", part $pname"}]\n"
    append text "* generated by flow/char/deck.tcl -- do not edit\n"
    append text ".lib [ix::models] $lib\n.temp $temp\n"
    # KLU: the extracted netlist has tens of thousands of R nodes, where
    # ngspice's default SPARSE solver takes ~40 s per operating point
    append text ".options klu\n"
    # every node held to ground by 1 TOhm (ngspice rshunt), a bench-side
    # leakage: a node left floating by a layout fault (an opened gate) then
    # has a defined DC value and the run measures the fault instead of
    # stopping at a singular matrix. Cost to the good design, measured on
    # the extracted view at tt 27 (DC transfer with and without it, all
    # three supplies): LSB +0.005 %, full-scale current +24 nA (0.0024 LSB),
    # INL/DNL of any code moved by <= 1.3e-4 LSB; limits are 10 % LSB,
    # 0.25 LSB INL/DNL, 3 % gain. Never in the block: the netlists stay as
    # drawn.
    append text ".options rshunt=$deck::rshunt\n"
    # Gear (2nd order) integration, not the default trapezoid: on the
    # extracted view the trapezoidal rule stalled at a data edge (time
    # stuck at a breakpoint, no error, the run never ends: ixsteer ext
    # tt 27 and ff -40) or stopped with 'Timestep too small' at a device's
    # internal drain-body node; Gear ran every corner through. Glitch
    # impulses at the same tolerances within 0.8 pV.s of the trapezoid's
    # where both finish (ixsteer ext, tt 27 / ss 125 / fs 125 / sf -40),
    # run time the same (docs/notes.md)
    append text ".options method=gear\n"
    append text ".include [file normalize $dut]\n"
    append text $circ
    # the model witness: what the checker holds the corner's name against
    # (flow/char/audit.tcl)
    append text "\n[audit::witness_circuit]"
    append text ".control\n"
    append text [audit::witness_control]
    append text "set tr_step = 10p\nset tr_max = [dict get $tr_max $form]\n"
    foreach {v sfx} {1.8 1v8 1.62 1v62 1.98 1v98} {
        set parts [stim::parts $form $v]
        append text "set tr_run_$sfx = [expr {$v in $trsup && [stim::runs $form $v]}]\n"
        append text "set tr_stop_$sfx = [format %.4e [stim::stop_time [expr {[llength $parts] ? [lindex $parts end] : "spec"}]]]\n"
    }
    append text "set tr_rec_1v8 = [expr {"record" in [stim::parts $form 1.8]}]\n"
    append text "set tr_rec_from = [format %.4e [stim::tu [stim::lead_start]]]\n"
    append text "set tr_rec_to = [format %.4e [stim::stop_time record]]\n"
    append text $ctrl
    append text "echo \"@@end\"\nquit\n.endc\n.end\n"
    return $text
}

# write the decks + stimulus of one corner into dir; returns the list of
# {part directory}: dir itself for a run of one part, else dir/part_<name>
# for each (flow/char/run_corners.tcl joins them into dir; audit::part_dirs
# finds them again)
proc deck::write {dir dut lib temp form} {
    file mkdir $dir
    # the form tells the metrics which parts each supply's run covers
    ix::spit [file join $dir form] "$form\n"
    set parts [deck::parts $form]
    set dirs {}
    foreach part $parts {
        set pd [expr {[llength $parts] == 1 ? $dir : [file join $dir part_[lindex $part 0]]}]
        file mkdir $pd
        ix::spit [file join $pd tr_stim.spice] [stim::pwl]
        ix::spit [file join $pd deck.spice] [deck::build $dut $lib $temp $form $part]
        lappend dirs $pd
    }
    return $dirs
}
