# magic_ext.tcl -- Magic side of flow/phys/lvs.tcl: read the GDS, extract for LVS.
# env IX_GDS, IX_CELL; writes ./$IX_CELL.spice (ext2spice lvs) in the cwd.
snap internal
drc off
gds read $env(IX_GDS)
load $env(IX_CELL)
select top cell
extract all
ext2spice lvs
ext2spice -o $env(IX_CELL).spice
puts "EXT_DONE"
quit -noprompt
