cuatro-biquad operating point of the ac circuit, written whole for the nodeset generator
.include ../cells/biquad.spice
.include ac_circuit.inc
.include operating_point.inc

.control
set num_threads=1
set filetype=ascii
op
write operating_point.raw
.endc
.end
