gds read bilt_core.gds
load bilt_core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o bilt_core.magic.spice
quit -noprompt
