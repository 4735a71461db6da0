cuatro-biquad model blocks, the three CFTAs of the core at their operating points with the buffer and passives
.include ../cells/cfta.spice

.param wide_level = {vdd}

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
ren en_source en 1k
vwide wide_source 0 dc {wide_level}
rwide wide_source wide 1k

.include reference_sink.inc

* distributor and buffer as in biquad, loaded by three CFTAs as in core
xbias vddb_dut 0 en wide iref enb line1 line2 line3 tailline vbnc pcas pcasl ibuf bias
xbuffer vdd_dut 0 enb ibuf fref loop loop fref_buffer
efref fref_copy 0 fref 0 1

* the core's shared tail diode of cfta1 and cfta2
xtaildiode tailline tailline 0 0 sg13_lv_nmos w=24u l=2u ng=6

* cfta1 with its z held at fref, its used outputs at fref and the cut ones tied as in core
iinput1 fref_copy f1 dc 0 ac 0
vpair1 pair1 fref_copy dc 0 ac 0
vz1 z1 pair1 dc 0
vxp11 xp11 fref_copy dc 0 ac 0
vxp21 xp21 fref_copy dc 0 ac 0
vxp31 xp31 fref_copy dc 0 ac 0
vxn11 xn11 fref_copy dc 0 ac 0
xcfta1 vdd_dut 0 enb vbnc fref line1 tailline vbnc pcas pcasl f1 z1 vdd_dut vdd_dut xp11 xp21 xp31 xn11 vdd_dut 0 0 0 cfta

* cfta2, with only zc2 cut
iinput2 fref_copy f2 dc 0 ac 0
vpair2 pair2 fref_copy dc 0 ac 0
vz2 z2 pair2 dc 0
vzc12 zc12 fref_copy dc 0 ac 0
vxp12 xp12 fref_copy dc 0 ac 0
vxp22 xp22 fref_copy dc 0 ac 0
vxp32 xp32 fref_copy dc 0 ac 0
vxn12 xn12 fref_copy dc 0 ac 0
vxn22 xn22 fref_copy dc 0 ac 0
xcfta2 vdd_dut 0 enb vbnc fref line2 tailline vbnc pcas pcasl f2 z2 zc12 vdd_dut xp12 xp22 xp32 xn12 xn22 vbnc 0 vbnc cfta

* cfta3, the follower alone, its pair off and its x outputs at vss
iinput3 fref_copy f3 dc 0 ac 0
vz3 z3 fref_copy dc 0 ac 0
vzc13 zc13 fref_copy dc 0 ac 0
vzc23 zc23 fref_copy dc 0 ac 0
xcfta3 vdd_dut 0 enb 0 fref line3 0 vbnc pcas pcasl f3 z3 zc13 zc23 0 0 0 0 0 vbnc vbnc vbnc cfta

* unit transresistances that read output currents for the noise runs
hzsense1 zsense1 0 vz1 1
hzsense2 zsense2 0 vz2 1
hzsense3 zsense3 0 vz3 1
hxsense1 xsense1 0 vxp11 1
hxsense2 xsense2 0 vxp12 1

* one capacitor unit and one lead of the core, on their own
icunit 0 cunit dc 0 ac 0
rcunit cunit 0 1g
xcunit cunit 0 cap_cmim w=20.95u l=20.95u
vlead leadtop 0 dc 0.1
xlead leadtop 0 0 rppd w=4u l=1.54u

* current into fref, for the buffer's output impedance
ifref 0 fref dc 0 ac 0

* wiring of each CFTA's inner nets, as the extraction of the drawn core gives it
.include wiring.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
    alterparam wide_level = 0
    reset
  end

  * bias start-up on the vddb current, with every CFTA on the lines
  save v(en) i(vvddb)
  tran 1n 4u 0 1n
  let bias_supply = i(vvddb)
  wrdata startup_{$range}.txt v(en) bias_supply
  destroy all

  * pair transconductance and current at the operating point
  save i(vlead)
  op
  let lead = i(vlead)
  echo "lead_current_{$range} = $&lead"
  foreach k 1 2
    let gm = @n.xcfta{$k}.xpairp.nsg13_lv_nmos[gm]
    let id = @n.xcfta{$k}.xpairp.nsg13_lv_nmos[ids]
    echo "gm{$k}_{$range} = $&gm"
    echo "id{$k}_{$range} = $&id"
  end
  destroy all

  * follower drive, one input at a time
  foreach k 1 2 3
    alter iinput{$k} acmag = 1
    save v(f{$k}) i(vz{$k}) i(vzc12) i(vzc13) i(vzc23)
    ac dec 50 10k 1g
    wrdata follower{$k}_{$range}.txt v(f{$k}) i(vz{$k}) i(vzc12) i(vzc13) i(vzc23)
    destroy all
    alter iinput{$k} acmag = 0
  end

  * pair drive at z, for cfta1 and cfta2
  foreach k 1 2
    alter vpair{$k} acmag = 1
    save i(vz{$k}) i(vxp1{$k}) i(vxp2{$k}) i(vxp3{$k}) i(vxn1{$k}) i(vxn22)
    ac dec 50 10k 1g
    wrdata pair{$k}_{$range}.txt i(vz{$k}) i(vxp1{$k}) i(vxp2{$k}) i(vxp3{$k}) i(vxn1{$k}) i(vxn22)
    destroy all
    alter vpair{$k} acmag = 0
  end

  * output admittances that load the f nodes, all driven at once since they share no node
  alter vxp11 acmag = 1
  alter vxp12 acmag = 1
  alter vxn12 acmag = 1
  alter vz3 acmag = 1
  save i(vxp11) i(vxp12) i(vxn12) i(vz3)
  ac dec 50 10k 1g
  wrdata outputs_{$range}.txt i(vxp11) i(vxp12) i(vxn12) i(vz3)
  destroy all
  alter vxp11 acmag = 0
  alter vxp12 acmag = 0
  alter vxn12 acmag = 0
  alter vz3 acmag = 0

  * capacitor unit and buffer output
  alter icunit acmag = 1
  alter ifref acmag = 1
  save v(cunit) v(fref)
  ac dec 50 10k 1g
  wrdata passives_{$range}.txt v(cunit) v(fref)
  destroy all
  alter icunit acmag = 0
  alter ifref acmag = 0

  * input-referred noise of each follower, and the pairs' noise at their xp1 outputs
  foreach k 1 2 3
    save all
    noise v(zsense{$k}) iinput{$k} dec 20 100k 10meg
    setplot noise1
    wrdata follower_noise{$k}_{$range}.txt inoise_spectrum
    destroy all
  end
  foreach k 1 2
    save all
    noise v(xsense{$k}) vpair{$k} dec 20 100k 10meg
    setplot noise1
    wrdata pair_noise{$k}_{$range}.txt onoise_spectrum
    destroy all
  end
end
.endc
.end
