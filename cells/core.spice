.include cfta.spice

.subckt core vdd vss enb fref cfta1line cfta2line cfta3line tailline vbnc pcas pcasl iin ilp ibp ibpn ihp ibr iap

* cfta1, integrator on n1, its feedback summed with the input at iin
* An unused copy is tied to vdd with its nmos cascode gate at vss, so that neither half conducts and it costs no current.
xcfta1 vdd vss enb vbnc fref cfta1line tailline vbnc pcas pcasl f1 n1 vdd vdd iin ibr iap ilp vdd vss vss vss cfta

* cfta2, integrator on n2 with the band-pass outputs
xcfta2 vdd vss enb vbnc fref cfta2line tailline vbnc pcas pcasl f2 n2 ihp vdd f1 ibp iap iin ibpn vbnc vss vbnc cfta

* cfta3, input follower into f2; its pair is switched off with its tail gate at vss
xcfta3 vdd vss enb vss fref cfta3line vss vbnc pcas pcasl iin f2 ibr iap vss vss vss vss vss vbnc vbnc vbnc cfta

* shared tail diode of cfta1 and cfta2, drawn between them on their common vss
* One diode sets both tails, so its error moves gm1 and gm2 together and cancels in q.
xtaildiode tailline tailline vss vss sg13_lv_nmos w=24u l=2u ng=6  ; six nt units at 35 uA wide, the tails' density, 0.56 mV of threshold sigma against 1.95 mV of the old vbn diode
xparktail tailline enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node

* c1 and c2, unit mims of one common-centroid array, bottom plates towards fref
xc1a n1 c1b cap_cmim w=20.95u l=20.95u                  ; sixteen units, c1 c2 sets the pole on the extracted core
xc1b n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1c n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1d n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1e n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1f n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1g n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1h n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1i n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1j n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1k n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1l n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1m n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1n n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1o n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc1p n1 c1b cap_cmim w=20.95u l=20.95u                  ; unit of c1
xc2a n2 c2b cap_cmim w=20.95u l=20.95u                  ; ten units, c2 over c1 of 5/8 centres q on the extracted core
xc2b n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2c n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2d n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2e n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2f n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2g n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2h n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2i n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2
xc2j n2 c2b cap_cmim w=20.95u l=20.95u                  ; unit of c2

* phase lead, zeros near 155 and 260 MHz against the excess phase of the wide range
xlead1 c1b fref vss rppd w=4u l=1.54u                   ; 100 Ohm, a lead of about 0.05 rad at 8 MHz; more lifts the lp stop band floor over -35 dB
xlead2 c2b fref vss rppd w=4u l=1.54u                   ; 100 Ohm, the same lead on c2


.ends core
