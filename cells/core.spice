.include cfta.spice

.subckt core vdd vss enb fref vbn vbnc iin ilp ibp ibpn ihp ibr iap

* cfta1, integrator on n1
xcfta1 vdd vss enb fref vbn vbnc f1 n1 vss vss vss f2 vss ilp vss vss cfta

* cfta2, integrator on n2 with the band-pass outputs
xcfta2 vdd vss enb fref vbn vbnc f2 n2 ihp vss vss ibp iap f1 iin ibpn cfta

* cfta3, input follower; its pair is biased but carries no signal
xcfta3 vdd vss enb fref vbn vbnc iin f2 vss ibr iap vss vss vss vss vss cfta

* c1 and c2, bottom plates on fref; four units each for a common-centroid array
xc1a n1 fref cap_cmim w=39.4u l=39.4u                            ; c1 c2 product sets the pole, 9.3 pF with 7.8 pF
xc1b n1 fref cap_cmim w=39.4u l=39.4u                          ; unit of c1
xc1c n1 fref cap_cmim w=39.4u l=39.4u                          ; unit of c1
xc1d n1 fref cap_cmim w=39.4u l=39.4u                          ; unit of c1
xc2a n2 fref cap_cmim w=36.0u l=36.0u                            ; c2 over c1 of 0.84 centres Q against the loops' excess phase
xc2b n2 fref cap_cmim w=36.0u l=36.0u                          ; unit of c2
xc2c n2 fref cap_cmim w=36.0u l=36.0u                          ; unit of c2
xc2d n2 fref cap_cmim w=36.0u l=36.0u                          ; unit of c2

* estimated wire loads
xwire_n1 n1 vss cparasitic c=40f
xwire_n2 n2 vss cparasitic c=40f
xwire_f1 f1 vss cparasitic c=30f
xwire_f2 f2 vss cparasitic c=40f
xwire_iin iin vss cparasitic c=30f
xwire_fref fref vss cparasitic c=80f

.ends core
