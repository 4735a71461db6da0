* operating point of the slow corner, wide range, in the state that the wake-up transient settles to
* Without it ngspice's gmin and source stepping fail at slow, since the pair of cfta3 has its tail cut
* and its drains carry no current, and the operating point is left to the slow transient fallback.
* It is a starting guess, not a constraint, and it also brings the narrow range, typical and fast to
* a direct solution. It names only the labelled nets, so the extraction's own nets start from zero.
.nodeset v(fref)=0.638
.nodeset v(iap)=0.6389
.nodeset v(ibp)=0.6383
.nodeset v(ibpn)=0.6379
.nodeset v(ibr)=0.6385
.nodeset v(ihp)=0.638
.nodeset v(iin)=0.6461
.nodeset v(ilp)=0.638
.nodeset v(iref)=0.4568
.nodeset v(xdut.enb)=1.788e-07
.nodeset v(xdut.ibuf)=0.5094
.nodeset v(xdut.loop)=0.5591
.nodeset v(xdut.pcas)=0.3246
.nodeset v(xdut.vbn)=0.4264
.nodeset v(xdut.vbnc)=0.8713
.nodeset v(xdut.xbias.bufm)=0.829
.nodeset v(xdut.xbias.bufs)=1.074
.nodeset v(xdut.xbias.fix)=0.4127
.nodeset v(xdut.xbias.fixs)=1.077
.nodeset v(xdut.xbias.line1e)=1.079
.nodeset v(xdut.xbias.line1m)=0.8285
.nodeset v(xdut.xbias.line1s)=1.077
.nodeset v(xdut.xbias.line2e)=1.079
.nodeset v(xdut.xbias.line2m)=0.8285
.nodeset v(xdut.xbias.line2s)=1.077
.nodeset v(xdut.xbias.line3e)=1.079
.nodeset v(xdut.xbias.line3m)=0.8285
.nodeset v(xdut.xbias.line3s)=1.077
.nodeset v(xdut.xbias.linee)=1.079
.nodeset v(xdut.xbias.linem)=0.8285
.nodeset v(xdut.xbias.lines)=1.077
.nodeset v(xdut.xbias.ncmid)=0.4219
.nodeset v(xdut.xbias.ncp)=0.5498
.nodeset v(xdut.xbias.ncs)=1.073
.nodeset v(xdut.xbias.ncsm)=0.4014
.nodeset v(xdut.xbias.pcasd)=0.3662
.nodeset v(xdut.xbias.pchigh)=0.8691
.nodeset v(xdut.xbias.pcs)=1.074
.nodeset v(xdut.xbias.pdhigh)=0.8276
.nodeset v(xdut.xbias.pds)=1.077
.nodeset v(xdut.xbias.refm)=0.8294
.nodeset v(xdut.xbias.refs)=1.078
.nodeset v(xdut.xbias.wideb)=1.612e-07
.nodeset v(xdut.xbuffer.en)=1.08
.nodeset v(xdut.xbuffer.gate)=0.2252
.nodeset v(xdut.xbuffer.nbias)=0.3513
.nodeset v(xdut.xbuffer.pbias)=0.4938
.nodeset v(xdut.xbuffer.rail)=1.072
.nodeset v(xdut.xbuffer.x)=0.2395
.nodeset v(xdut.xbuffer.xbypass.1)=0.2252
.nodeset v(xdut.xcore.c1b)=0.638
.nodeset v(xdut.xcore.c2b)=0.638
.nodeset v(xdut.xcore.f1)=0.6465
.nodeset v(xdut.xcore.f2)=0.6465
.nodeset v(xdut.xcore.n1)=0.6381
.nodeset v(xdut.xcore.n2)=0.6383
.nodeset v(xdut.xcore.xcfta1_cg)=0.1748
.nodeset v(xdut.xcore.xcfta1_d1)=0.475
.nodeset v(xdut.xcore.xcfta1_d2)=0.4753
.nodeset v(xdut.xcore.xcfta1_dn)=0.423
.nodeset v(xdut.xcore.xcfta1_en)=1.08
.nodeset v(xdut.xcore.xcfta1_feed1m)=1.021
.nodeset v(xdut.xcore.xcfta1_feed1o)=0.6408
.nodeset v(xdut.xcore.xcfta1_feed2m)=1.021
.nodeset v(xdut.xcore.xcfta1_feed2o)=0.641
.nodeset v(xdut.xcore.xcfta1_inm)=0.8797
.nodeset v(xdut.xcore.xcfta1_load1m)=1.018
.nodeset v(xdut.xcore.xcfta1_load2m)=1.018
.nodeset v(xdut.xcore.xcfta1_nd1)=0.4182
.nodeset v(xdut.xcore.xcfta1_nd2)=0.418
.nodeset v(xdut.xcore.xcfta1_pbias)=0.602
.nodeset v(xdut.xcore.xcfta1_pbiasm)=0.4048
.nodeset v(xdut.xcore.xcfta1_repm)=0.8795
.nodeset v(xdut.xcore.xcfta1_tail)=0.2662
.nodeset v(xdut.xcore.xcfta1_tailm)=0.2593
.nodeset v(xdut.xcore.xcfta1_xn1nm)=0.4111
.nodeset v(xdut.xcore.xcfta1_xn1pm)=1.021
.nodeset v(xdut.xcore.xcfta1_xn2nm)=2.233e-07
.nodeset v(xdut.xcore.xcfta1_xn2pm)=1.08
.nodeset v(xdut.xcore.xcfta1_xp1nm)=0.4117
.nodeset v(xdut.xcore.xcfta1_xp1pm)=1.021
.nodeset v(xdut.xcore.xcfta1_xp2nm)=0.4113
.nodeset v(xdut.xcore.xcfta1_xp2pm)=1.021
.nodeset v(xdut.xcore.xcfta1_xp3nm)=0.4113
.nodeset v(xdut.xcore.xcfta1_xp3pm)=1.021
.nodeset v(xdut.xcore.xcfta1_znm)=0.4087
.nodeset v(xdut.xcore.xcfta1_zpm)=0.8795
.nodeset v(xdut.xcore.xcfta2_cg)=0.1748
.nodeset v(xdut.xcore.xcfta2_d1)=0.4747
.nodeset v(xdut.xcore.xcfta2_d2)=0.4755
.nodeset v(xdut.xcore.xcfta2_dn)=0.423
.nodeset v(xdut.xcore.xcfta2_en)=1.08
.nodeset v(xdut.xcore.xcfta2_feed1m)=1.021
.nodeset v(xdut.xcore.xcfta2_feed1o)=0.6407
.nodeset v(xdut.xcore.xcfta2_feed2m)=1.021
.nodeset v(xdut.xcore.xcfta2_feed2o)=0.6411
.nodeset v(xdut.xcore.xcfta2_inm)=0.8797
.nodeset v(xdut.xcore.xcfta2_load1m)=1.018
.nodeset v(xdut.xcore.xcfta2_load2m)=1.018
.nodeset v(xdut.xcore.xcfta2_nd1)=0.4184
.nodeset v(xdut.xcore.xcfta2_nd2)=0.4178
.nodeset v(xdut.xcore.xcfta2_pbias)=0.602
.nodeset v(xdut.xcore.xcfta2_pbiasm)=0.4048
.nodeset v(xdut.xcore.xcfta2_repm)=0.8795
.nodeset v(xdut.xcore.xcfta2_tail)=0.2662
.nodeset v(xdut.xcore.xcfta2_tailm)=0.2594
.nodeset v(xdut.xcore.xcfta2_xn1nm)=0.4115
.nodeset v(xdut.xcore.xcfta2_xn1pm)=1.021
.nodeset v(xdut.xcore.xcfta2_xn2nm)=0.411
.nodeset v(xdut.xcore.xcfta2_xn2pm)=1.021
.nodeset v(xdut.xcore.xcfta2_xp1nm)=0.4118
.nodeset v(xdut.xcore.xcfta2_xp1pm)=1.021
.nodeset v(xdut.xcore.xcfta2_xp2nm)=0.4113
.nodeset v(xdut.xcore.xcfta2_xp2pm)=1.02
.nodeset v(xdut.xcore.xcfta2_xp3nm)=0.4114
.nodeset v(xdut.xcore.xcfta2_xp3pm)=1.02
.nodeset v(xdut.xcore.xcfta2_zc1nm)=0.4087
.nodeset v(xdut.xcore.xcfta2_zc1pm)=0.8795
.nodeset v(xdut.xcore.xcfta2_zc2nm)=2.133e-07
.nodeset v(xdut.xcore.xcfta2_zc2pm)=1.08
.nodeset v(xdut.xcore.xcfta2_znm)=0.4087
.nodeset v(xdut.xcore.xcfta2_zpm)=0.8795
.nodeset v(xdut.xcore.xcfta3_cg)=0.1748
.nodeset v(xdut.xcore.xcfta3_d1)=0.8677
.nodeset v(xdut.xcore.xcfta3_d2)=0.8753
.nodeset v(xdut.xcore.xcfta3_dn)=0.4224
.nodeset v(xdut.xcore.xcfta3_en)=1.08
.nodeset v(xdut.xcore.xcfta3_feed1m)=1.06
.nodeset v(xdut.xcore.xcfta3_feed1o)=0.3256
.nodeset v(xdut.xcore.xcfta3_feed2m)=1.061
.nodeset v(xdut.xcore.xcfta3_feed2o)=0.3323
.nodeset v(xdut.xcore.xcfta3_inm)=0.8797
.nodeset v(xdut.xcore.xcfta3_load1m)=1.064
.nodeset v(xdut.xcore.xcfta3_load2m)=1.063
.nodeset v(xdut.xcore.xcfta3_nd1)=0.09786
.nodeset v(xdut.xcore.xcfta3_nd2)=0.0931
.nodeset v(xdut.xcore.xcfta3_pbias)=0.602
.nodeset v(xdut.xcore.xcfta3_pbiasm)=0.4048
.nodeset v(xdut.xcore.xcfta3_repm)=0.8795
.nodeset v(xdut.xcore.xcfta3_tail)=0.5718
.nodeset v(xdut.xcore.xcfta3_tailm)=1.79e-07
.nodeset v(xdut.xcore.xcfta3_zc1nm)=0.409
.nodeset v(xdut.xcore.xcfta3_zc1pm)=0.8795
.nodeset v(xdut.xcore.xcfta3_zc2nm)=0.409
.nodeset v(xdut.xcore.xcfta3_zc2pm)=0.8795
.nodeset v(xdut.xcore.xcfta3_znm)=0.4095
.nodeset v(xdut.xcore.xcfta3_zpm)=0.8797
