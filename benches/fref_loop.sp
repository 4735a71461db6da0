cuatro-biquad fref buffer loop gain by Tian's probe, both ranges, 0 and 10 pF on fref
.include ../cells/biquad.spice

.param wide_on = 1
.param fref_load = 0

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 dc {vdd}
ren en_source en 1k
vwide wide_source 0 dc {wide_on * vdd}
rwide wide_source wide 1k

.include reference_sink.inc

* signal source, idle
isignal fref_copy iin dc 0
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

.include next_stage.inc

* external load on fref, the next stage's reference and its wiring
cexternal fref 0 {fref_load}

* the filter as biquad joins it, with the buffer's loop opened
xbias vddb_dut 0 en wide iref enb cfta1line cfta2line cfta3line tailline vbnc pcas pcasl ibuf bias
xcore vdd_dut 0 enb fref cfta1line cfta2line cfta3line tailline vbnc pcas pcasl iin ilp ibp ibpn ihp ibr iap core
xbuffer vdd_dut 0 enb ibuf fref loop_in loop_out fref_buffer

* Tian probe, a series voltage source at the break and a current into its driving side
vprobe loop_in loop_out dc 0 ac 1
iprobe 0 loop_out dc 0 ac 0

.include operating_point_blocks.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wide range, nothing on fref
save v(loop_in) v(loop_out) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10k 3g
let forward = v(loop_in)
let returned = v(loop_out)
wrdata loop_wide_0p_voltage.txt forward returned
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10k 3g
let probe = i(vprobe)
wrdata loop_wide_0p_current.txt probe

* narrow range, nothing on fref
alterparam wide_on = 0
reset
save v(loop_in) v(loop_out) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10k 3g
let forward = v(loop_in)
let returned = v(loop_out)
wrdata loop_narrow_0p_voltage.txt forward returned
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10k 3g
let probe = i(vprobe)
wrdata loop_narrow_0p_current.txt probe

* narrow range, 10 pF on fref
alterparam fref_load = 10p
reset
save v(loop_in) v(loop_out) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10k 3g
let forward = v(loop_in)
let returned = v(loop_out)
wrdata loop_narrow_10p_voltage.txt forward returned
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10k 3g
let probe = i(vprobe)
wrdata loop_narrow_10p_current.txt probe

* wide range, 10 pF on fref
alterparam wide_on = 1
reset
save v(loop_in) v(loop_out) i(vprobe)
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 10k 3g
let forward = v(loop_in)
let returned = v(loop_out)
wrdata loop_wide_10p_voltage.txt forward returned
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10k 3g
let probe = i(vprobe)
wrdata loop_wide_10p_current.txt probe
.endc
.end
