# flow/mc/mc_block.tcl -- what the Monte Carlo needs to know of a block, as
# one dict (block::get NAME), read from the block's descriptor
# (blocks/<name>/block.tcl: ix::b, and its key mc for the mismatch study).
#   subckt     .subckt name of the block (schematic and extracted)
#   sch        schematic top netlist (relative to the repository)
#   ext        extracted netlist made by `make extract`
#   spec       specification table (spec::row rows)
#   pins       the port order of the interface contract
#   supply     the pin on VDD;  ground: the pin on 0 V
#   iref       {pin current}: reference current drawn OUT of the pin
#   data       data input pins, LSB first; the code is binary on them
#   static     {pin level ...}: other inputs held at a DC level (V or "vdd")
#   outputs    {p n}: output pins, each into the bench load to ground
#   codes      number of codes of the DC transfer (2^bits)
#   vdd        supply voltage of the Monte Carlo (V)
#   mc_corners default Monte Carlo corners, {lib temp} pairs
#   mc_out     default output directory of the MC per view
#   key mc of the descriptor:
#   unit_cell  subcircuit of one unit cell, in unit_file (beside sch)
#   unit_dev   the unit current source inside unit_cell
#   unit_inst  glob of the unit cell instances in the top netlist
#   ref_dev    the reference (mirror) transistor in the top netlist
#   sch_core   (a clocked block) {subckt S pins {...}}: the schematic's
#              DC transfer is read on its analog core, an unclocked
#              subcircuit of the same netlist whose inputs are the retimed
#              lines, each driven at the rails as the expected-output file
#              of the decoder (descriptor cosim expected) gives it for the
#              code (block::core). The flip-flops and the decoder hold
#              static CMOS levels at the rails in DC: their mismatch does
#              not reach the output currents, the core's does; an
#              operating point per code replaces a 64-code transient
#              (2 min per run on the schematic). The extracted view is
#              flat and keeps the clocked staircase.
#   unit_model, unit_w, unit_l   the source device as the extractor writes
#              it (the flat extracted netlist has no cell names: its unit
#              sources are the devices of this model and size whose gate is
#              on the iref pin's net)
source [file join [file dirname [info script]] .. common.tcl]

namespace eval block {}

proc block::names {} { return [ix::blocks] }

proc block::get {name} {
    if {$name ne $ix::block} { ix::use_block $name }
    if {![dict exists $ix::desc mc]} { ix::die "blocks/$name/block.tcl has no mismatch-study description (key mc)" }
    set rel [string range [ix::bpath] [string length $ix::root/] end]
    set brel [string range [ix::bld] [string length $ix::root/] end]
    set b [dict create name $name subckt [ix::b subckt] \
        sch $rel/netlist/[ix::b netlist] ext $brel/layout/rc/[ix::b subckt]_rc.spice spec $rel/spec.tcl \
        pins [ix::b pins] supply VDD ground VSS iref [list IREF [ix::b iref]] \
        data [ix::b data] static {} outputs {OUTP OUTN} codes [ix::b ncodes] vdd 1.8 \
        mc_corners {{tt_mm 27} {ss_mm 125} {ff_mm -40}} mc_out [list sch $brel/mc ext $brel/mc_ext] \
        clocked [expr {[ix::b clock] ne ""}]]
    return [dict merge $b [dict get $ix::desc mc]]
}

# the block as its schematic's analog core (key sch_core): subckt and pins
# of the core, its inputs the retimed lines, each with a drive expression
# of the code x (the bench's B-sources): the line's value per code from
# the decoder's expected-output file, as a sum of unit steps at the codes
# where it changes. Returns b unchanged for a block without sch_core.
proc block::core {b} {
    if {![dict exists $b sch_core]} { return $b }
    set core [dict get $b sch_core]
    set f [file join $ix::root [dict get $ix::desc cosim expected]]
    set names {}; set rows [dict create]
    foreach line [split [ix::slurp $f] \n] {
        if {[regexp {^#\s*code\s+(.*)$} $line -> h]} { set names [regexp -all -inline {\S+} $h]; continue }
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        dict set rows [lindex $w 0] [lrange $w 1 end]
    }
    if {[dict size $rows] != [dict get $b codes]} { ix::die "$f: [dict size $rows] codes, the block has [dict get $b codes]" }
    set lines [lmap p [dict get $core pins] {expr {$p in $names ? $p : [continue]}}]
    if {[lsort $lines] ne [lsort $names]} { ix::die "sch_core pins hold [join $lines ,], $f names [join $names ,]" }
    set drive [dict create]
    foreach l $lines {
        set i [lsearch $names $l]
        set prev [lindex [dict get $rows 0] $i]; set e $prev
        for {set k 1} {$k < [dict get $b codes]} {incr k} {
            set v [lindex [dict get $rows $k] $i]
            if {$v != $prev} { append e [expr {$v > $prev ? "+" : "-"}] "u(x-[expr {$k - 0.5}])"; set prev $v }
        }
        dict set drive $l $e
    }
    return [dict merge $b [dict create subckt [dict get $core subckt] pins [dict get $core pins] \
        data $lines drive $drive clocked 0]]
}

# absolute path of a file field (sch, ext, spec)
proc block::path {b field} { return [file join $ix::root [dict get $b $field]] }

# the .subckt port list of a subcircuit in a netlist file or the files it
# includes ({} if absent)
proc block::ports {file subckt} {
    regsub -all {\n\+} [ix::slurp $file] { } txt
    set incs {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $subckt} {
            set p {}
            foreach t [lrange $w 2 end] { if {[string match *=* $t]} break; lappend p $t }
            return $p
        }
        if {[string tolower [lindex $w 0]] eq ".include"} { lappend incs [file join [file dirname $file] [lindex $w 1]] }
    }
    foreach f $incs {
        if {[file exists $f]} { set p [block::ports $f $subckt]; if {[llength $p]} { return $p } }
    }
    return {}
}
