# magic_drc.tcl -- Magic side of flow/phys/drc.tcl: read the GDS back, full DRC.
# env IX_GDS (input), IX_CELL (top cell), IX_MAG (optional: check the
# generated .mag at this path instead of the GDS read-back; the two can
# differ).  Prints DRC_TOTAL n and DRC_WHY lines.
snap internal
drc off
if {[info exists env(IX_MAG)] && $env(IX_MAG) ne ""} {
    load $env(IX_MAG)
} else {
    gds read $env(IX_GDS)
    load $env(IX_CELL)
}
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "DRC_TOTAL $n"
foreach {why boxes} [drc listall why] {
    puts "DRC_WHY [llength $boxes] $why"; puts "DRC_AT [lrange $boxes 0 2]"
}
quit -noprompt
