# envelope_dac extraction for simulation

# Merge parallel devices of equal size into one instance with m, so that every
# bit of every segment simulates as one device while keeping the drawn unit
# width and the wiring capacitance of the whole array.

crashbackups stop
drc off
gds read envelope_dac.gds
cellname rename envelope_dac envelope_dac_drawn
load envelope_dac_drawn
select top cell
flatten envelope_dac
load envelope_dac
select top cell

# Make every port label a port of the subcircuit, but keep the inner net names
# of the unit drains and segment nodes as plain labels
port makeall
for {set k 0} {$k < 11} {incr k} {
    foreach net {unit0 unit1 unit2 unit3 unit4 unit5 segment} {
        findlabel xsegment${k}_$net
        port remove
    }
}

# Extract capacitance only
extract do local
extract no resistance
extract all

# Write one flat subcircuit with the labelled ports
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
# Drop capacitors under 0.1 fF. They are 2227 of the 3081 and at most 7% of any net's
# wiring capacitance, and each one costs every timestep of every testbench.
ext2spice cthresh 0.1
ext2spice merge conservative
ext2spice -o envelope_dac.spice
quit -noprompt
