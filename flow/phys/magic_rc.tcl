# magic_rc.tcl -- Magic side of flow/phys/extract.tcl: flattened R+C extraction.
# env IX_GDS, IX_CELL; writes ./${IX_CELL}_rc.spice in the cwd.
snap internal
drc off
gds read $env(IX_GDS)
set cell $env(IX_CELL)
# flattened copy carrying the original name (extresist needs a flat cell)
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
load $cell
select top cell
# IX_NORES=1: capacitance only (used for planted faults whose shorted ports
# crash Magic's extresist); the sign-off view always has extresist
set nores [expr {[info exists env(IX_NORES)] && $env(IX_NORES)}]
if {!$nores} { extract do resistance }
extract all
ext2sim labels on
ext2sim
if {!$nores} {
extresist tolerance 10
# IX_RES_IGNORE: nets whose resistance is not extracted (their capacitance
# still is). The sign-off view ignores the VDD/VSS meshes: see
# docs/extraction.md for the measured effect (flow/phys/rcfull_compare.tcl).
if {[info exists env(IX_RES_IGNORE)] && $env(IX_RES_IGNORE) ne ""} {
    foreach n $env(IX_RES_IGNORE) { extresist ignore $n }
}
extresist
}
ext2spice lvs
ext2spice cthresh 0.1
if {!$nores} { ext2spice extresist on }
ext2spice -o ${cell}_rc.spice
puts "RC_DONE"
quit -noprompt
