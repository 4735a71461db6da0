cuatro-biquad selectivity of two tones after enable, both ranges
.include ../cells/biquad.spice

* range schedule, one set per transient
.param wide_level = {vdd}
.param tone_low = 2meg
.param tone_high = 32meg
.param tone_start = 1.1u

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

* two tones of 1 uA peak, through an ammeter that the measure checks them on
itone_low fref_copy tones dc 0 sin(0 1u {tone_low} {tone_start})
itone_high fref_copy tones dc 0 sin(0 1u {tone_high} {tone_start})
vinput tones iin dc 0
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear damps fast tones and flatters the selectivity, by 0.26 dB at 1/31 of the high
* tone's period. At 1/62 of it the selectivity reads 0.06 dB over a run at 1/125, far
* inside the row's margin, in about half the time.
save i(vlp) i(vinput)
tran 0.5n 3.1u 0 0.5n
let lp = i(vlp)
let input = i(vinput)
wrdata burst_wide.txt lp input
alterparam wide_level = 0
alterparam tone_low = 0.5meg
alterparam tone_high = 8meg
alterparam tone_start = 3.1u
reset
save i(vlp) i(vinput)
tran 2n 9.1u 0 2n
let lp = i(vlp)
let input = i(vinput)
wrdata burst_narrow.txt lp input
.endc
.end
