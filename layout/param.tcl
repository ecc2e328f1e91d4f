# param.tcl -- the block's layout parameters and the fault knob of the run.
# A block file (blocks/<name>/layout.tcl) hands its parameters to the
# library with ix::params DICT; every library proc reads them with ix::p.
# The knob of the run (layout/gen.tcl) is a dict of modifications that the
# library procs look up with ix::f / ix::devmod; the block file says which
# knob name means which modifications (its "knobs" parameter):
#   dev   {{r c} {w W  gcon 0|1  drainvia 0|1  dummybias 0|1} ...}
#         one array device drawn differently (width, gate contact, drain
#         via, a dummy's gate bar run on to the bias bar)
#   short {{row x trackA trackB} ...}  a bridge on the data layer (sw dlayer) between two bus tracks
#   guard 0           no n-tap guard ring
#   wellover 0        n-well pulled inside the ring (nsdm uncovered)
#   paint {{layer x1 y1 x2 y2} ...}    extra rectangles (e.g. a poly cut)
#   swap {A B}        the labels/ports of pins A and B exchanged
#   tie {NET RAIL}    a digital net's n-contact (VSS) or p-contact (VDD)
#                     tied to the rail (layout/dig.tcl: a stuck output)
namespace eval ix {
    variable P {}
    variable F {}
}
# the block's parameter text: a dict literal in which lines starting with
# "#" are comments (removed before it is read as a dict)
proc ix::params {text} {
    regsub -all -line {^\s*#.*$} $text {} d
    if {[catch {dict size $d} err]} { error "block parameters are not a dict: $err" }
    set ix::P $d
}
proc ix::p {args} { return [dict get $ix::P {*}$args] }
# a parameter with a default when the block does not set it
proc ix::pd {default args} {
    if {[dict exists $ix::P {*}$args]} { return [dict get $ix::P {*}$args] }
    return $default
}
# a knob entry, or the default when the knob does not set it
proc ix::f {key {default {}}} {
    if {[dict exists $ix::F $key]} { return [dict get $ix::F $key] }
    return $default
}
# a per-device modification of the knob for array device (r,c)
proc ix::devmod {r c key default} {
    set d [ix::f dev]
    if {[dict exists $d [list $r $c] $key]} { return [dict get $d [list $r $c] $key] }
    return $default
}
