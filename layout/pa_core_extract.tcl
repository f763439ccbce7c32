crashbackups stop
drc off
gds read ../layout/pa_core.gds
load pa_core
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
ext2spice -o pa_core.magic.spice
quit -noprompt
