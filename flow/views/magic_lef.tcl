# magic_lef.tcl -- Magic side of flow/views/lef.tcl: LEF abstract from the GDS.
# env IX_GDS, IX_CELL; writes ./$IX_CELL.lef in the cwd.
snap internal
drc off
gds read $env(IX_GDS)
load $env(IX_CELL)
select top cell
lef write $env(IX_CELL).lef -hide
puts "LEF_DONE"
quit -noprompt
