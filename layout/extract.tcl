# Flat extraction of one drawn cell, one device a finger

crashbackups stop
drc off

set cell $env(CELL)
set out_dir build/merged

# Read the cell as signed off, from its GDS
gds read build/layout/$cell.gds
load $cell

# Flatten first, or the rows' fingers stay in their subcells
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract capacitance only, every coupling kept, in the output folder
file mkdir $out_dir
cd $out_dir
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_flat.spice
quit -noprompt
