cuatro-biquad LP distortion of a 10 uA tone at 1 MHz, wide range
.include ../cells/biquad.spice

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 pulse(0 {vdd} 100n 1n 1n 1 2)
ren en_source en 1k
vwide wide_source 0 dc {vdd}
rwide wide_source wide 1k

.include reference_sink.inc

* 10 uA peak at 1 MHz after the wake-up allowance
isignal fref_copy tone dc 0 sin(0 10u 1meg 1.1u 0)
vinput tone iin dc 0
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vinput)
tran 1n 7.1u 0 1n
let lp = i(vlp)
let input = i(vinput)
wrdata thd.txt lp input
.endc
.end
