# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# in the output folder, with CELL and GDS set; writes CELL.spice, flat, with its wiring capacitance
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
expand
extract do local
extract no resistance
extract do capacitance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $env(CELL).spice
quit -noprompt
