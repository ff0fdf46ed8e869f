gds read $env(CORE_GDS)
load stim_core
select top cell
expand

# capacitance only, parallel fingers merged for simulation
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $env(CORE_NETLIST)
quit -noprompt
