cuatro-biquad one CFTA at full-scale operating points, both ranges
.include ../cells/cfta.spice

.param wide_level = {vdd}

* supplies
vsupply vdd 0 dc {vdd}
vvdd vdd vdd_dut dc 0
vvddb vdd vddb_dut dc 0

* controls
ven en_source 0 dc {vdd}
ren en_source en 1k
vwide wide_source 0 dc {wide_level}
rwide wide_source wide 1k

.include reference_sink.inc

* distributor and buffer as in biquad
xbias vddb_dut 0 en wide iref enb line line2 line3 tailline vbnc pcas pcasl ibuf bias
xbuffer vdd_dut 0 enb ibuf fref loop loop fref_buffer
efref fref_copy 0 fref 0 1

* the core's shared tail diode, and the other CFTAs' lines into diodes of their own
xtaildiode tailline tailline 0 0 sg13_lv_nmos w=24u l=2u ng=6
xline2diode line2 line2 0 0 sg13_lv_nmos w=2u l=1u
xline3diode line3 line3 0 0 sg13_lv_nmos w=2u l=1u

* follower input from a current source with the bench's source impedance
iinput fref_copy f dc 0 ac 0
gsource f fref_copy f fref_copy 1u
csource f fref_copy 0.3p

* z held at fref plus the pair's input, every output returned to the copy of fref
vpair pair_input fref_copy dc 0 ac 0
vz z pair_input dc 0
vzc1 zc1 fref_copy dc 0
vzc2 zc2 fref_copy dc 0
vxp1 xp1 fref_copy dc 0
vxp2 xp2 fref_copy dc 0
vxp3 xp3 fref_copy dc 0
vxn1 xn1 fref_copy dc 0
vxn2 xn2 fref_copy dc 0

xdut vdd_dut 0 enb vbnc fref line tailline vbnc pcas pcasl f z zc1 zc2 xp1 xp2 xp3 xn1 xn2 vbnc vbnc vbnc cfta

.control
set num_threads=1
set nmos = ( xlinediode xpsinkc xdn xzn xznc xzc1n xzc1nc xzc2n xzc2nc xpairp xpairn xnd1 xnd2 xxp1n xxp1nc xxp2n xxp2nc xxp3n xxp3nc xxn1n xxn1nc xxn2n xxn2nc )
* The cascodes of the two load diodes, xload1c and xload2c, are left out. Their Vds is the lower
* device's Vsg less the level that pcasl sets, so they enter their linear region at the fast corner,
* where they only add a small resistance in series with the diode.
set pmos = ( xinsrc xinsrcc xcg xzp xzpc xzc1p xzc1pc xzc2p xzc2pc xload1 xload2 xfeed1 xfeed2 xfeed1c xfeed2c xxp1p xxp2p xxp3p xxn1p xxn2p xxp1pc xxp2pc xxp3pc xxn1pc xxn2pc )
echo "range input device vds vdsat" > margins.txt

foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
    alterparam wide_level = 0
    reset
  end

  * pair transconductance near balance, and gm/Id of the plus device
  * values are carried between operating points as variables, since every op starts a new plot
  op
  let x0 = i(vxp1)
  set x0 = $&x0
  let gm_id = @n.xdut.xpairp.nsg13_lv_nmos[gm] / @n.xdut.xpairp.nsg13_lv_nmos[ids]
  echo "pair_gm_id_$range = $&gm_id"
  alter vpair dc = 1m
  op
  let gx = abs(i(vxp1) - $x0) / 1m
  set gx = $&gx

  * follower and pair at plus and minus full scale and with no input; the pair's input is set in two steps
  foreach sign 1 -1 0
    let level = $sign * 10u
    if $wide = 0
      let level = $sign * 2.5u
    end
    set level = $&level
    alter iinput dc = $level
    let step = $level / $gx
    set step = $&step
    alter vpair dc = $step
    op
    if $sign <> 0
      let step = $step * abs($level / (i(vxp1) - $x0))
      set step = $&step
      alter vpair dc = $step
      op
    end
    foreach d $nmos
      let vds = @n.xdut.{$d}.nsg13_lv_nmos[vds]
      let vdsat = @n.xdut.{$d}.nsg13_lv_nmos[vdss]
      echo "$range $sign $d $&vds $&vdsat" >> margins.txt
    end
    foreach d $pmos
      let vds = @n.xdut.{$d}.nsg13_lv_pmos[vds]
      let vdsat = @n.xdut.{$d}.nsg13_lv_pmos[vdss]
      echo "$range $sign $d $&vds $&vdsat" >> margins.txt
    end
  end
end
.endc
.end
