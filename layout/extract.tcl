# Leaf cell extraction for simulation

# Extract capacitance only, every coupling kept
# The cell's name comes from CELL in the environment.
set cell $env(CELL)
crashbackups stop
drc off
gds read ../$cell.gds
load $cell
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
ext2spice -o $cell.fingers.spice
quit -noprompt
