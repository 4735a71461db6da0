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

* signal source
.param signal = 1u
.param source_cap = 0.3p
.csparam signal = signal
isignal fref_copy iin dc 0 ac {signal}
gsource iin fref_copy iin fref_copy 1u
csource iin fref_copy {source_cap}
efref fref_copy 0 fref 0 1

* external load on fref, the next stage's reference and its wiring
.param fref_load = 0
cexternal fref 0 {fref_load}

.include next_stage.inc

xdut vdd_dut vddb_dut 0 en wide iref iin fref ilp ibp ibpn ihp ibr iap biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap)

foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
    alter vwide dc=0
  end

  * dc current of every output with no input, and the lp offset as a magnitude
  op
  foreach output lp bp bpn hp br ap
    let dc = i(v{$output}) * 1e6
    echo "{$output}_dc_{$range}_ua = $&dc"
  end
  let offset = abs(i(vlp)) * 1e6
  echo "lp_offset_{$range}_ua = $&offset"

  ac dec 200 10k 1g
  let lp = i(vlp)/signal
  let bp = i(vbp)/signal
  let hp = i(vhp)/signal
  wrdata ac_{$range}.txt lp bp hp
end
.endc
