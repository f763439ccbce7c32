crashbackups stop
drc off
set cell $::env(CELL)
gds read ../../layout/$cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
quit -noprompt
