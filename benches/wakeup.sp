cuatro-biquad wake-up from the enable edge with a DC input, both ranges
.include ../cells/biquad.spice

.param wide_level = {vdd}
.param input_level = 10u
.param fref_load = 1f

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

* dc input, present before the enable edge
isignal fref_copy iin dc {input_level}
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

* next stage's reference on fref
cfref_load fref 0 {fref_load}

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each record runs about twice its limit past the edge, so a late exit from the band still
* shows, and its last 5% gives the final value. A step near a hundredth of the wide range's
* wake-up resolves the exit.
save v(en) v(iin) i(vlp)
tran 2n 2.1u 0 2n
let lp = i(vlp)
wrdata wakeup_wide.txt v(en) v(iin) lp
alterparam wide_level = 0
alterparam input_level = 2.5u
reset
save v(en) v(iin) i(vlp)
tran 4n 6.1u 0 4n
let lp = i(vlp)
wrdata wakeup_narrow.txt v(en) v(iin) lp
.endc
.end
