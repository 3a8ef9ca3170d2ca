# rudel_int1 extraction for simulation

# Extract capacitance only, every coupling kept
crashbackups stop
drc off
gds read rudel_int1.gds
load rudel_int1
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rudel_int1.fingers.spice
quit -noprompt
