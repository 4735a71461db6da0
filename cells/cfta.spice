.subckt cfta vdd vss enb fref vbn vbnc f z zc zn1 zn2 xp1 xp2 xn1 xn2 xn3

* header and rail parking
xheader rail enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      ; 280 uA wide at about 30 mV drop, 55 nA off at the fast corner
xparkrail rail enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node
xwire_rail rail vss cparasitic c=40f

* local pmos lines, referred to the rail so that its drop and ripple cancel
xpsink pbiasm vbn vss vss sg13_lv_nmos w=2u l=0.5u             ; one nu unit
xpsinkc pbias vbnc pbiasm vss sg13_lv_nmos w=2u l=0.2u         ; one nc unit
xpdiode pdiodem pbias rail vdd sg13_lv_pmos w=4u l=0.5u        ; one pu unit, wide-swing diode
xpdiodec pbias pcas pdiodem vdd sg13_lv_pmos w=4u l=0.2u       ; one pc unit
xcsink pcasm vbn vss vss sg13_lv_nmos w=2u l=0.5u              ; one nu unit
xcsinkc pcas vbnc pcasm vss sg13_lv_nmos w=2u l=0.2u           ; one nc unit
xcbot pcasl pcas rail vdd sg13_lv_pmos w=0.5u l=0.5u           ; in triode, sets the mirror drains near rail - 0.25 V
xctop pcas pcas pcasl vdd sg13_lv_pmos w=4u l=0.2u            ; one pc unit, as the cascodes
xwire_pbias pbias vss cparasitic c=30f
xwire_pcas pcas vss cparasitic c=30f

* common-gate line from a quarter-current replica of the input device
xrepsrc fref pbias rail vdd sg13_lv_pmos w=4u l=0.5u            ; one pu unit, Ib/4, as the input source
xrep cg cg fref fref sg13_lv_pmos w=5u l=0.3u                 ; a quarter of the input device, same density
xrepsink cg vbn vss vss sg13_lv_nmos w=2u l=0.5u              ; one nu unit, Ib/4
xparkcg cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u            ; lets an input current flow to vss when disabled
xwire_cg cg vss cparasitic c=10f

* follower input branch
xinsrc f pbias rail vdd sg13_lv_pmos w=16u l=0.5u ng=4          ; Ib, four pu units, uncascoded so that f keeps its swing at the slow corner
xcg dn cg f f sg13_lv_pmos w=20u l=0.3u ng=4                  ; gm/Id near 17 at 20 uA gives Rf under 3 kOhm
xdnc dn vbnc dnm vss sg13_lv_nmos w=8u l=0.2u ng=4             ; wide-swing input matches the copies' drain voltage
xdn dnm dn vss vss sg13_lv_nmos w=3.2u l=0.2u ng=2             ; Ib+If at gm/Id near 16, small for the node pole
xwire_f f vss cparasitic c=15f
xwire_dn dn vss cparasitic c=10f

* follower positive side through dp
xdpfeed dpfm dn vss vss sg13_lv_nmos w=3.2u l=0.2u ng=2        ; copy of xdn
xdpfeedc dp vbnc dpfm vss sg13_lv_nmos w=8u l=0.2u ng=4       ; four nc units
xdp dpm dp rail vdd sg13_lv_pmos w=4u l=0.2u ng=2              ; 20 uA at gm/Id near 12, small for the node pole
xdpc dp pcas dpm vdd sg13_lv_pmos w=16u l=0.2u ng=4            ; four pc units
xwire_dp dp vss cparasitic c=10f

* z, main output
xzp zpm dp rail vdd sg13_lv_pmos w=4u l=0.2u ng=2              ; copy of xdp
xzpc z pcas zpm vdd sg13_lv_pmos w=16u l=0.2u ng=4            ; four pc units
xzn znm vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4             ; Ib, four nu units
xznc z vbnc znm vss sg13_lv_nmos w=8u l=0.2u ng=4              ; four nc units
xparkz z enb vss vss sg13_lv_nmos w=0.5u l=0.13u               ; minimum size, only parks a node

* zc, positive copy
xzcp zcpm dp rail vdd sg13_lv_pmos w=4u l=0.2u ng=2            ; copy of xdp
xzcpc zc pcas zcpm vdd sg13_lv_pmos w=16u l=0.2u ng=4          ; four pc units
xzcn zcnm vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4            ; Ib, four nu units
xzcnc zc vbnc zcnm vss sg13_lv_nmos w=8u l=0.2u ng=4           ; four nc units

* zn1, negative copy
xzn1p zn1pm pbias rail vdd sg13_lv_pmos w=16u l=0.5u ng=4      ; Ib, four pu units
xzn1pc zn1 pcas zn1pm vdd sg13_lv_pmos w=16u l=0.2u ng=4       ; four pc units
xzn1n zn1nm dn vss vss sg13_lv_nmos w=3.2u l=0.2u ng=2         ; copy of xdn
xzn1nc zn1 vbnc zn1nm vss sg13_lv_nmos w=8u l=0.2u ng=4        ; four nc units

* zn2, negative copy
xzn2p zn2pm pbias rail vdd sg13_lv_pmos w=16u l=0.5u ng=4      ; Ib, four pu units
xzn2pc zn2 pcas zn2pm vdd sg13_lv_pmos w=16u l=0.2u ng=4       ; four pc units
xzn2n zn2nm dn vss vss sg13_lv_nmos w=3.2u l=0.2u ng=2         ; copy of xdn
xzn2nc zn2 vbnc zn2nm vss sg13_lv_nmos w=8u l=0.2u ng=4        ; four nc units

* transconductor pair and tail
xtailsrc tailsrcm pbias rail vdd sg13_lv_pmos w=4u l=0.5u     ; one pu unit feeds the local tail diode
xtailsrcc tailg pcas tailsrcm vdd sg13_lv_pmos w=4u l=0.2u     ; one pc unit
xtaildiodec tailg tcas tailgm vss sg13_lv_nmos w=4u l=1u      ; cascodes at W/L 4 sit about 0.08 V below tcas
xtaildiode tailgm tailg vss vss sg13_lv_nmos w=1u l=0.5u       ; one unit at W/L 2, so its Vgs clears the cascode's drain
xtailc tail tcas tailm vss sg13_lv_nmos w=28u l=1u ng=7        ; seven cascodes at W/L 4
xtail tailm tailg vss vss sg13_lv_nmos w=7u l=0.5u ng=7        ; It plus the cascode gate unit, seven units at the diode's drain voltage
xtcassrc tcassrcm pbias rail vdd sg13_lv_pmos w=4u l=0.5u      ; one pu unit
xtcassrcc tcas pcas tcassrcm vdd sg13_lv_pmos w=4u l=0.2u      ; one pc unit
xtcas tcas tcas vss vss sg13_lv_nmos w=1u l=1u                ; four times the cascodes' density
xwire_tcas tcas vss cparasitic c=10f
xparktailg tailg enb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; minimum size, only parks a node
xpairp pd1 z tail vss sg13_lv_nmos w=80u l=0.25u ng=16        ; W/L 320 keeps 15 uA deep in weak inversion
xpairn pd2 fref tail vss sg13_lv_nmos w=80u l=0.25u ng=16      ; matches xpairp
xpaircp d1 casg pd1 vss sg13_lv_nmos w=80u l=0.25u ng=16       ; holds the pair's drains against supply and range
xpaircn d2 casg pd2 vss sg13_lv_nmos w=80u l=0.25u ng=16       ; matches xpaircp

* pair cascode gate, one diode above the tail node
xcassrc cassrcm pbias rail vdd sg13_lv_pmos w=4u l=0.5u        ; one pu unit, returned through the tail
xcassrcc casg pcas cassrcm vdd sg13_lv_pmos w=4u l=0.2u        ; one pc unit
xcasdiode casg casg tail vss sg13_lv_nmos w=1u l=1u            ; Vgs 0.13 V above the cascodes' sets the pair's Vds
xwire_casg casg vss cparasitic c=10f
xload1 load1m d1 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2         ; It/2, wide enough to leave the pair cascode 0.1 V at slow
xload1c d1 pcas load1m vdd sg13_lv_pmos w=12u l=0.2u ng=3      ; three pc units
xload2 load2m d2 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2        ; matches xload1
xload2c d2 pcas load2m vdd sg13_lv_pmos w=12u l=0.2u ng=3      ; three pc units
xwire_tail tail vss cparasitic c=10f
xwire_d1 d1 vss cparasitic c=10f
xwire_d2 d2 vss cparasitic c=10f

* nmos diodes for the sinking halves
xfeed1 feed1m d2 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2        ; copy of xload2
xfeed1c nd2 pcas feed1m vdd sg13_lv_pmos w=12u l=0.2u ng=3    ; three pc units
xnd2c nd2 vbnc nd2m vss sg13_lv_nmos w=6u l=0.2u ng=3          ; three nc units
xnd2 nd2m nd2 vss vss sg13_lv_nmos w=2.4u l=0.2u              ; carries the pair's minus half
xfeed2 feed2m d1 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2        ; copy of xload1
xfeed2c nd1 pcas feed2m vdd sg13_lv_pmos w=12u l=0.2u ng=3     ; three pc units
xnd1c nd1 vbnc nd1m vss sg13_lv_nmos w=6u l=0.2u ng=3          ; three nc units
xnd1 nd1m nd1 vss vss sg13_lv_nmos w=2.4u l=0.2u              ; carries the pair's plus half
xwire_nd1 nd1 vss cparasitic c=10f
xwire_nd2 nd2 vss cparasitic c=10f

* xp1, plus half sourced, minus half sunk
xxp1p xp1pm d1 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; copy of xload1
xxp1pc xp1 pcas xp1pm vdd sg13_lv_pmos w=12u l=0.2u ng=3       ; three pc units
xxp1n xp1nm nd2 vss vss sg13_lv_nmos w=2.4u l=0.2u             ; copy of xnd2
xxp1nc xp1 vbnc xp1nm vss sg13_lv_nmos w=6u l=0.2u ng=3            ; three nc units

* xp2
xxp2p xp2pm d1 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; copy of xload1
xxp2pc xp2 pcas xp2pm vdd sg13_lv_pmos w=12u l=0.2u ng=3       ; three pc units
xxp2n xp2nm nd2 vss vss sg13_lv_nmos w=2.4u l=0.2u             ; copy of xnd2
xxp2nc xp2 vbnc xp2nm vss sg13_lv_nmos w=6u l=0.2u ng=3        ; three nc units

* xn1, minus half sourced, plus half sunk
xxn1p xn1pm d2 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; copy of xload2
xxn1pc xn1 pcas xn1pm vdd sg13_lv_pmos w=12u l=0.2u ng=3       ; three pc units
xxn1n xn1nm nd1 vss vss sg13_lv_nmos w=2.4u l=0.2u             ; copy of xnd1
xxn1nc xn1 vbnc xn1nm vss sg13_lv_nmos w=6u l=0.2u ng=3        ; three nc units

* xn2
xxn2p xn2pm d2 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; copy of xload2
xxn2pc xn2 pcas xn2pm vdd sg13_lv_pmos w=12u l=0.2u ng=3       ; three pc units
xxn2n xn2nm nd1 vss vss sg13_lv_nmos w=2.4u l=0.2u             ; copy of xnd1
xxn2nc xn2 vbnc xn2nm vss sg13_lv_nmos w=6u l=0.2u ng=3        ; three nc units

* xn3
xxn3p xn3pm d2 rail vdd sg13_lv_pmos w=6u l=0.2u ng=2          ; copy of xload2
xxn3pc xn3 pcas xn3pm vdd sg13_lv_pmos w=12u l=0.2u ng=3       ; three pc units
xxn3n xn3nm nd1 vss vss sg13_lv_nmos w=2.4u l=0.2u             ; copy of xnd1
xxn3nc xn3 vbnc xn3nm vss sg13_lv_nmos w=6u l=0.2u ng=3        ; three nc units

.ends cfta
