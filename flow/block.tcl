# flow/block.tcl -- what the block-generic flow steps need to know about a
# block, in one place: block::get NAME returns a dict. (The Monte Carlo
# reads it now; when blocks move to blocks/<name>/, this table becomes the
# reading of blocks/<name>/block.tcl and nothing that uses it changes.)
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
#   unit_cell  subcircuit of one unit cell, in unit_file (beside sch)
#   unit_dev   the unit current source inside unit_cell
#   unit_inst  glob of the unit cell instances in the top netlist
#   ref_dev    the reference (mirror) transistor in the top netlist
#   unit_model, unit_w, unit_l   the source device as the extractor writes
#              it (the flat extracted netlist has no cell names: its unit
#              sources are the devices of this model and size whose gate is
#              on the iref pin's net)
source [file join [file dirname [info script]] common.tcl]

namespace eval block {
    variable table [dict create]
    dict set table ixsteer [dict create \
        subckt ixsteer \
        sch netlist/ixsteer.spice \
        ext build/layout/rc/ixsteer_rc.spice \
        spec spec/spec.tcl \
        pins {VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN} \
        supply VDD ground VSS iref {IREF 10e-6} \
        data {D0 D1 D2 D3 D4} static {} outputs {OUTP OUTN} \
        codes 32 vdd 1.8 \
        mc_corners {{tt_mm 27} {ss_mm 125} {ff_mm -40}} \
        mc_out {sch build/mc ext build/mc_ext} \
        unit_cell ixsteer_unit unit_file ixsteer_unit.spice unit_dev XMCS unit_inst XU* \
        ref_dev XMREF \
        unit_model sky130_fd_pr__pfet_01v8_lvt unit_w 14 unit_l 5]
}

proc block::names {} { variable table; return [dict keys $table] }

proc block::get {name} {
    variable table
    if {![dict exists $table $name]} {
        ix::die "unknown block '$name' (known: [join [block::names] {, }])"
    }
    set b [dict get $table $name]
    dict set b name $name
    if {[dict get $b codes] != (1 << [llength [dict get $b data]])} {
        ix::die "block $name: codes [dict get $b codes] does not match [llength [dict get $b data]] data pins"
    }
    return $b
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
