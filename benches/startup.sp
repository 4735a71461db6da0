cuatro-biquad bias start-up on the vddb current, both ranges
.include ../cells/biquad.spice

.param wide_level = {vdd}

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 pulse(0 {vdd} 100n 1n 1n 1 2)
ren en_source en 1k
vwide wide_source 0 dc {wide_level}
rwide wide_source wide 1k

.include reference_sink.inc

* source impedance, with no input
isignal fref_copy iin dc 0
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vvddb)
tran 1n 2u 0 1n
let bias_supply = i(vvddb)
wrdata startup_wide.txt v(en) bias_supply
alterparam wide_level = 0
reset
save v(en) i(vvddb)
tran 1n 4u 0 1n
let bias_supply = i(vvddb)
wrdata startup_narrow.txt v(en) bias_supply
.endc
.end
