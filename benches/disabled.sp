cuatro-biquad outputs while disabled, held at 0.6 V by a source of their own, both ranges
.include ../cells/biquad.spice

* en falls at disable, with a 10 uA input present throughout
.param wide_level = {vdd}
.param disable = 2u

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

* input source
isignal fref_copy iin dc 10u
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

* the six outputs into a 0.6 V source, as a next stage keeps its own input level while the filter sleeps
vhold hold 0 dc 0.6
vlp ilp hold dc 0
vbp ibp hold dc 0
vbpn ibpn hold dc 0
vhp ihp hold dc 0
vbr ibr hold dc 0
vap iap hold dc 0

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
tran 2n 4u 0 2n
let outputs = abs(i(vlp)) + abs(i(vbp)) + abs(i(vbpn)) + abs(i(vhp)) + abs(i(vbr)) + abs(i(vap))
wrdata disabled_wide.txt v(en) outputs
alterparam wide_level = 0
reset
save v(en) i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)
tran 2n 4u 0 2n
let outputs = abs(i(vlp)) + abs(i(vbp)) + abs(i(vbpn)) + abs(i(vhp)) + abs(i(vbr)) + abs(i(vap))
wrdata disabled_narrow.txt v(en) outputs
.endc
.end
