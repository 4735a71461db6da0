cuatro-biquad output currents at the enable edges with no input, both ranges
.include ../cells/biquad.spice

.param wide_level = {vdd}
.param on_time = 3u

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls, one enable pulse
ven en_source 0 pulse(0 {vdd} 100n 1n 1n {on_time} 100u)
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
save v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
tran 0.5n 5u 0 0.5n
wrdata edges_wide.txt v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
alterparam wide_level = 0
alterparam on_time = 6u
reset
save v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
tran 1n 10u 0 1n
wrdata edges_narrow.txt v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
.endc
.end
