cuatro-biquad input-referred current noise at the LP output, wide range
.include ../cells/biquad.spice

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

* signal source, with its 1 Meg as a noiseless transconductance so that the
* source adds no noise of its own to the figure
.param signal = 1u
.csparam signal = signal
isignal fref_copy iin dc 0 ac {signal}
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy 0.3p
efref fref_copy 0 fref 0 1

* noiseless 2 kOhm loads
.param load_conductance = 0.5m
.csparam load_conductance = load_conductance
vlp ilp lp_load dc 0
glp lp_load fref_copy lp_load fref_copy {load_conductance}
clp ilp 0 0.2p
vbp ibp bp_load dc 0
gbp bp_load fref_copy bp_load fref_copy {load_conductance}
cbp ibp 0 0.2p
vbpn ibpn bpn_load dc 0
gbpn bpn_load fref_copy bpn_load fref_copy {load_conductance}
cbpn ibpn 0 0.2p
vhp ihp hp_load dc 0
ghp hp_load fref_copy hp_load fref_copy {load_conductance}
chp ihp 0 0.2p
vbr ibr br_load dc 0
gbr br_load fref_copy br_load fref_copy {load_conductance}
cbr ibr 0 0.2p
vap iap ap_load dc 0
gap ap_load fref_copy ap_load fref_copy {load_conductance}
cap iap 0 0.2p

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.include operating_point.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(lp_load, fref_copy) isignal dec 50 100k 10meg
setplot noise1
let lp_noise = onoise_spectrum * load_conductance
wrdata noise_lp.txt lp_noise inoise_spectrum
save i(vlp)
ac dec 50 100k 10meg
let lp = i(vlp) / signal
wrdata noise_gain.txt lp
.endc
.end
