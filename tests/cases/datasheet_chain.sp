chain
.include ../build/readout.spice
.end
