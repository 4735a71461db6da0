* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 dc {vdd}
ren en_source en 1k
vwide wide_source 0 dc {vdd}
rwide wide_source wide 1k

.include reference_sink.inc

* signal source
.param signal = 1u
.param source_cap = 0.3p
.csparam signal = signal
isignal fref_copy iin dc 0 ac {signal}
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy {source_cap}
efref fref_copy 0 fref 0 1

* external load on fref, the next stage's reference and its wiring
.param fref_load = 0
cexternal fref 0 {fref_load}

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad
