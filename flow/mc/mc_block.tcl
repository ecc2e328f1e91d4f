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
        mc_corners {{tt_mm 27} {ss_mm 125} {ff_mm -40}} mc_out [list sch $brel/mc ext $brel/mc_ext]]
    return [dict merge $b [dict get $ix::desc mc]]
}

# absolute path of a file field (sch, ext, spec)
proc block::path {b field} { return [file join $ix::root [dict get $b $field]] }

# the .subckt port list of the block in a netlist file ({} if absent)
proc block::ports {file subckt} {
    regsub -all {\n\+} [ix::slurp $file] { } txt
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $subckt} {
            set p {}
            foreach t [lrange $w 2 end] { if {[string match *=* $t]} break; lappend p $t }
            return $p
        }
    }
    return {}
}
