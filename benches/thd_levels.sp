cuatro-biquad LP distortion of an in-band tone at a share of full scale, both ranges
.include ../cells/biquad.spice

* share of full scale, 10 uA wide and 2.5 uA narrow, set by the sweep
.param share = 1
.param wide_level = {vdd}
.param level = {share * (wide_level > 0.5 ? 10u : 2.5u)}
.param tone = {wide_level > 0.5 ? 1meg : 500k}
.param tone_start = {wide_level > 0.5 ? 1.1u : 3.1u}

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

* the tone starts after the wake-up allowance of its range
isignal fref_copy tone_in dc 0 sin(0 {level} {tone} {tone_start} 0)
vinput tone_in iin dc 0
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wide range, 1 MHz, read from 2.1 us over five periods
save i(vlp) i(vinput)
tran 1n 7.1u 0 1n
let lp = i(vlp)
let input = i(vinput)
wrdata thd_wide.txt lp input

* narrow range, 500 kHz, read from 6.1 us over five periods
alterparam wide_level = 0
reset
save i(vlp) i(vinput)
tran 2n 16.2u 0 2n
let lp = i(vlp)
let input = i(vinput)
wrdata thd_narrow.txt lp input
.endc
.end
