cuatro-biquad pole at both ends of the supply range, both ranges
.include ../cells/biquad.spice
.include ac_circuit.inc
.include operating_point.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vbp)

* The row compares the two ends of the supply range at the corner's own process and
* temperature, so the deck sets both supplies itself in place of the corner's {vdd}.
foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
  end
  foreach supply 1.08 1.32
    alter vsupply dc=$supply
    alter ven dc=$supply
    if $wide = 1
      alter vwide dc=$supply
      ac dec 200 1.995262meg 31.6228meg
    else
      alter vwide dc=0
      ac dec 200 501.1872k 7.94329meg
    end
    let bp = i(vbp)/signal
    wrdata pole_supply_{$range}_{$supply}.txt bp
  end
end
.endc
.end
