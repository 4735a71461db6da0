cuatro-biquad small-signal response in both ranges
.include ../cells/biquad.spice
.include ac.inc
.end
