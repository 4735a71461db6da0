cuatro-biquad small-signal response in both ranges from 10 kHz to 1 GHz, for the model and its plots
.include ../cells/biquad.spice
.include ac_circuit.inc
.include operating_point.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vbp) i(vhp)

foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
    alter vwide dc=0
  end
  ac dec 200 10k 1g
  let lp = i(vlp)/signal
  let bp = i(vbp)/signal
  let hp = i(vhp)/signal
  wrdata ac_{$range}.txt lp bp hp
end
.endc
.end
