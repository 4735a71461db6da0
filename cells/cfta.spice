.subckt cfta vdd vss enb tailgate fref line tailbias vbnc pcas pcasl f z zc1 zc2 xp1 xp2 xp3 xn1 xn2 zc1gate zc2gate xn2gate

* local enable for the pmos parking devices
xenp en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u                  ; static level, minimum size
xenn en enb vss vss sg13_lv_nmos w=0.3u l=0.13u                  ; static level, minimum size

* local diode of the distributor's line current
* The line arrives as a current, so a vss drop under this CFTA moves the diode and its copies together.
xlinediode line line vss vss sg13_lv_nmos w=2u l=1u            ; one nu unit at 6.25 uA wide, the density of every nu copy
xparkline line enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size, only parks a node

* local ib line
xpsink pbiasm line vss vss sg13_lv_nmos w=8u l=1u ng=4           ; four nu units, the line runs at ib
xpsinkc pbias vbnc pbiasm vss sg13_lv_nmos w=16u l=0.3u ng=8     ; four nc units, so that ib sits at the line's density
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32       ; four pu units of w=32u l=1u, a plain diode since an error of ib cancels at every z output
xparkpbias pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; holds every ib source off while disabled

* common-gate line from a quarter-current replica of the input device
xrepsrc repm pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8          ; one pu unit, ib/4 into fref
xrepsrcc fref pcas repm vdd sg13_lv_pmos w=20u l=0.3u ng=5       ; five pc units, the density of the ib cascodes
xrep cg cg fref fref sg13_lv_pmos w=10u l=0.3u ng=2              ; a quarter of xcg at the same density
xrepsink cg line vss vss sg13_lv_nmos w=2u l=1u              ; one nu unit, ib/4 out of fref
xparkcg cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u               ; minimum size, only parks a node

* follower input branch
xinsrc inm pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32          ; ib, four pu units, wide for a vdsat that leaves its cascode 50 mV at ss, 85 C and 1.08 V
xinsrcc f pcas inm vdd sg13_lv_pmos w=80u l=0.3u ng=20           ; twenty pc units of w=4u, weak inversion for a low vdsat; a cascode so that xinsrc sits at the copies' drain level
xcg dn cg f f sg13_lv_pmos w=40u l=0.3u ng=8                     ; weak inversion, for rf near 2 kOhm and dn headroom at the slow corner
xdn dn dn vss vss sg13_lv_nmos w=8u l=1u ng=4                   ; ib+if, four nu units at the line's density
xparkf f enb vss vss sg13_lv_nmos w=1u l=0.13u                   ; an input current still present flows to vss while disabled

* z, main output, minus the input current
xzp zpm pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32             ; ib, four pu units like xinsrc
xzpc z pcas zpm vdd sg13_lv_pmos w=80u l=0.3u ng=20              ; twenty pc units like xinsrcc
xzn znm dn vss vss sg13_lv_nmos w=8u l=1u ng=4                  ; copy of xdn, the one mirror of the follower
xznc z vbnc znm vss sg13_lv_nmos w=16u l=0.3u ng=8               ; four nc units
xparkz z enb vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum size, only parks a node

* zc1, copy of z
xzc1p zc1pm pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32         ; ib, four pu units like xinsrc
xzc1pc zc1 pcas zc1pm vdd sg13_lv_pmos w=80u l=0.3u ng=20        ; twenty pc units like xinsrcc
xzc1n zc1nm dn vss vss sg13_lv_nmos w=8u l=1u ng=4              ; copy of xdn
xzc1nc zc1 zc1gate zc1nm vss sg13_lv_nmos w=16u l=0.3u ng=8     ; four nc units, its gate a port so that an unused copy can be cut

* zc2, copy of z
xzc2p zc2pm pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32         ; ib, four pu units like xinsrc
xzc2pc zc2 pcas zc2pm vdd sg13_lv_pmos w=80u l=0.3u ng=20        ; twenty pc units like xinsrcc
xzc2n zc2nm dn vss vss sg13_lv_nmos w=8u l=1u ng=4              ; copy of xdn
xzc2nc zc2 zc2gate zc2nm vss sg13_lv_nmos w=16u l=0.3u ng=8     ; four nc units, gate a port like xzc1nc

* transconductor pair and tail
xtail tailm tailbias vss vss sg13_lv_nmos w=24u l=2u ng=6       ; it, six nt units of w=4u l=2u at the nu density, a copy of the shared tail diode with four times the area of six nu units
xtailc tail tailgate tailm vss sg13_lv_nmos w=24u l=0.3u ng=12   ; six nc units on vbnc, a cascode wherever the tail node leaves room, and off in cfta3
xpairp d1 z tail vss sg13_lv_nmos w=48u l=0.3u ng=8             ; w/l 160 keeps it/2 in weak inversion, gm/id near 27 wide and 30 narrow
xpairn d2 fref tail vss sg13_lv_nmos w=48u l=0.3u ng=8          ; matches xpairp

* pair loads, low-voltage cascode pmos diodes on pcasl
xload1 load1m d1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; it/2 near weak inversion, so d1 sits low and the pair keeps its drain margin at ss, 85 C, 1.08 V
xload1c d1 pcasl load1m vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; the density of the pcasl replica when wide, so pcasl holds load1m where it holds every copy's lower drain
xload2 load2m d2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; matches xload1
xload2c d2 pcasl load2m vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; matches xload1c
xparkd1 d1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; holds the plus copies off while disabled
xparkd2 d2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; holds the minus copies off while disabled

* nmos diodes for the sinking halves, fed by cascoded copies of the loads
xfeed1 feed1m d2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; copy of xload2
xfeed1c nd2 pcasl feed1m vdd sg13_lv_pmos w=24u l=0.2u ng=6          ; cascode, so the copy needs no drain level of its own
xnd2 nd2 nd2 vss vss sg13_lv_nmos w=6u l=1u ng=3                ; it/2 at the line's density, three nu units
xfeed2 feed2m d1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; copy of xload1
xfeed2c nd1 pcasl feed2m vdd sg13_lv_pmos w=24u l=0.2u ng=6          ; cascode
xnd1 nd1 nd1 vss vss sg13_lv_nmos w=6u l=1u ng=3                ; it/2 at the line's density, three nu units

* xp1, plus half sourced, minus half sunk
xxp1p xp1pm d1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; copy of xload1
xxp1pc xp1 pcasl xp1pm vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; cascode
xxp1n xp1nm nd2 vss vss sg13_lv_nmos w=6u l=1u ng=3             ; copy of xnd2
xxp1nc xp1 vbnc xp1nm vss sg13_lv_nmos w=12u l=0.3u ng=6         ; three nc units

* xp2
xxp2p xp2pm d1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; copy of xload1
xxp2pc xp2 pcasl xp2pm vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; cascode
xxp2n xp2nm nd2 vss vss sg13_lv_nmos w=6u l=1u ng=3             ; copy of xnd2
xxp2nc xp2 vbnc xp2nm vss sg13_lv_nmos w=12u l=0.3u ng=6         ; three nc units

* xp3
xxp3p xp3pm d1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; copy of xload1
xxp3pc xp3 pcasl xp3pm vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; cascode
xxp3n xp3nm nd2 vss vss sg13_lv_nmos w=6u l=1u ng=3             ; copy of xnd2
xxp3nc xp3 vbnc xp3nm vss sg13_lv_nmos w=12u l=0.3u ng=6         ; three nc units

* xn1, minus half sourced, plus half sunk
xxn1p xn1pm d2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; copy of xload2
xxn1pc xn1 pcasl xn1pm vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; cascode
xxn1n xn1nm nd1 vss vss sg13_lv_nmos w=6u l=1u ng=3             ; copy of xnd1
xxn1nc xn1 vbnc xn1nm vss sg13_lv_nmos w=12u l=0.3u ng=6         ; three nc units

* xn2
xxn2p xn2pm d2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; copy of xload2
xxn2pc xn2 pcasl xn2pm vdd sg13_lv_pmos w=24u l=0.2u ng=6           ; cascode
xxn2n xn2nm nd1 vss vss sg13_lv_nmos w=6u l=1u ng=3             ; copy of xnd1
xxn2nc xn2 xn2gate xn2nm vss sg13_lv_nmos w=12u l=0.3u ng=6         ; three nc units, gate a port like xzc1nc

.ends cfta
