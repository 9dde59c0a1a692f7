# READ AND FLATTEN
cd build/layout/extract
gds read ../core.gds
load core
box 0 0 0 0
cellname rename core core_hier
flatten core
load core
box 0 0 0 0

# PORTS
# Ports take the order of .subckt core in the schematic. Other labels (sa, sb) stay internal net names.
set file [open ../../../design/core.spice]
set found [regexp -line {^\.subckt\s+core\s+(.*)$} [read $file] -> names]
close $file
if {!$found} {
    puts "design/core.spice has no .subckt core"
    quit -noprompt
}
set index 1
foreach name $names {
    findlabel $name
    port make $index
    incr index
}

# EXTRACT
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ../core.spice
quit -noprompt
