# flow/phys/netgen_setup.tcl -- project-side netgen setup for the device-by-device
# LVS run of flow/phys/lvs.tcl. It sources the kit's sky130A_setup.tcl unchanged
# (the kit file is never edited) and then forbids parallel merging of every
# MOS device class in both circuits.
#
# Why: the kit merges parallel devices and adds their W. The 32 dummies of
# the source array (all terminals on VDD) then compare as one W 448 device,
# so one dummy drawn W 12 instead of 14 (446 vs 448, -0.4 %) is inside the
# kit's 1 % W tolerance and passes. Without merging, netgen pairs the
# devices one by one and reports a property error that names both devices
# and both widths. Nothing in this design is meant to be split into parallel
# fingers, so the stricter comparison costs nothing; the kit-setup run of
# flow/phys/lvs.tcl is kept as it is, this run is added to it.
source [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]

foreach c {1 2} {
    foreach dev [cells list -all -circuit$c] {
        if {[regexp {^sky130_fd_pr__[np]fet_} $dev]} {
            property "-circuit$c $dev" parallel disable
        }
    }
}
