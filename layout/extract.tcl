# Leaf cell extraction for simulation

# Extract capacitance only, every coupling kept
# The cell's name comes from CELL in the environment. The cell is flattened
# first: extracted in its hierarchy, Magic gives a diffusion shared across the
# generated devices' subcells to one device or counts it twice, which left
# the drawn comparator's two halves with unequal junctions.
set cell $env(CELL)
crashbackups stop
drc off
gds read ../$cell.gds
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
select top cell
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
