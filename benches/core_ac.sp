cuatro-biquad small-signal response in both ranges, with the bias distributor and fref buffer as schematics
.include ../cells/biquad.spice
.include ../cells/bias.spice
.include ../cells/fref_buffer.spice
.include ac.inc
.end
