# Extracts the drawn integrator1 for simulation: device sizes, diffusion areas and every
# net's capacitance to substrate and to its neighbours (no resistance). Fingers that share
# all four terminals and their size are merged into one device with a multiplier, which
# the kit's model scales as it scales fingers: the same total width, diffusion and
# threshold mismatch as the fingers. The port order is read from the schematic's netlist.
# Run by make from the project's root.
gds read build/layout/integrator1.gds
load integrator1
select top cell
readspice build/netlist/integrator1.spice
file mkdir build/layout/ext
cd build/layout/ext
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -o ../integrator1_extracted.spice
quit -noprompt
