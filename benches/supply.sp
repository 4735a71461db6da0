cuatro-biquad supply current enabled in each range, and disabled with a DC input
.include ../cells/biquad.spice

* en falls at disable, and the 10 uA input is applied at the same instant
.param wide_level = {vdd}
.param disable = 3u

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 pulse(0 {vdd} 100n 1n 1n {disable - 101n} 1)
ren en_source en 1k
vwide wide_source 0 dc {wide_level}
rwide wide_source wide 1k

.include reference_sink.inc

* input source, through an ammeter into the pin
isignal fref_copy source dc 0 pwl(0 0 {disable} 0 {disable + 10n} 10u)
gsource source fref_copy source fref_copy 1u
csource source fref_copy 0.3p
viin source iin dc 0
efref fref_copy 0 fref 0 1

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vdd) i(vvdd) i(vvddb) i(viin)
tran 2n 5u 0 2n
let supply = i(vvdd) + i(vvddb)
let power = v(vdd) * supply
let input = i(viin)
wrdata supply_wide.txt v(en) supply power input
alterparam wide_level = 0
alterparam disable = 5u
reset
save v(en) v(vdd) i(vvdd) i(vvddb) i(viin)
tran 2n 7u 0 2n
let supply = i(vvdd) + i(vvddb)
let power = v(vdd) * supply
let input = i(viin)
wrdata supply_narrow.txt v(en) supply power input
.endc
.end
