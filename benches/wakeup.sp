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

* reference sink
* cascoded, so that the pin voltage does not move the reference by the mirror's output conductance
ireference vdd iref_top dc {iref}
vcascode cascode_gate 0 dc 0.6
xcascode_in iref_top cascode_gate iref_mid 0 sg13_lv_nmos w=20u l=0.5u
xmirror_in iref_mid iref_top 0 0 sg13_lv_nmos w=4u l=2u
xcascode_out iref cascode_gate iref_low 0 sg13_lv_nmos w=20u l=0.5u
xmirror_out iref_low iref_top 0 0 sg13_lv_nmos w=4u l=2u

* dc input, present before the enable edge
isignal fref_copy iin dc {input_level}
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

* next stage's reference on fref
cfref_load fref 0 {fref_load}

* next-stage loads
vlp ilp lp_load dc 0
glp lp_load fref_copy lp_load fref_copy 0.5m
clp ilp 0 0.2p
vbp ibp bp_load dc 0
gbp bp_load fref_copy bp_load fref_copy 0.5m
cbp ibp 0 0.2p
vbpn ibpn bpn_load dc 0
gbpn bpn_load fref_copy bpn_load fref_copy 0.5m
cbpn ibpn 0 0.2p
vhp ihp hp_load dc 0
ghp hp_load fref_copy hp_load fref_copy 0.5m
chp ihp 0 0.2p
vbr ibr br_load dc 0
gbr br_load fref_copy br_load fref_copy 0.5m
cbr ibr 0 0.2p
vap iap ap_load dc 0
gap ap_load fref_copy ap_load fref_copy 0.5m
cap iap 0 0.2p

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(iin) i(vlp)
tran 1n 3u 0 1n
let lp = i(vlp)
wrdata wakeup_wide.txt v(en) v(iin) lp
alterparam wide_level = 0
alterparam input_level = 2.5u
reset
save v(en) v(iin) i(vlp)
tran 2n 8u 0 2n
let lp = i(vlp)
wrdata wakeup_narrow.txt v(en) v(iin) lp
.endc
.end
