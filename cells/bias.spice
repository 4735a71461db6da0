.subckt bias vddb vss en wide iref enb vbn vbnc pcas ibuf

* enable and range inverters
xenp enb en vddb vddb sg13_lv_pmos w=2u l=0.13u              ; drives the parking devices of three CFTAs
xenn enb en vss vss sg13_lv_nmos w=1u l=0.13u                  ; pulls enb low within a few ns
xwidep wideb wide vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; static level, minimum size
xwiden wideb wide vss vss sg13_lv_nmos w=0.3u l=0.13u          ; static level, minimum size

* reference: low-voltage cascode diode at iref
xrefsw refs enb vddb vddb sg13_lv_pmos w=16u l=0.13u        ; same drop per unit as the group switches
xref refm iref refs vddb sg13_lv_pmos w=16u l=4u ng=8        ; eight units at 1.25 uA, ru is w=2u l=4u, strong enough that its cascode keeps its margin at the fast corner
xrefc iref pcasd refm vddb sg13_lv_pmos w=64u l=0.2u ng=16    ; deep weak inversion for a low vdsat, keeps the pin near vddb - vsg

* scaled line current, two units narrow and ten wide
xlinesw linee enb vddb vddb sg13_lv_pmos w=4u l=0.13u         ; each group has its own switches, so no drop is shared
xlinekeep lines vss linee vddb sg13_lv_pmos w=4u l=0.13u      ; always on, matches the drop of a range switch
xline linem iref lines vddb sg13_lv_pmos w=4u l=4u ng=2       ; two units, 2.5 uA narrow
xlinec vbn pcasd linem vddb sg13_lv_pmos w=16u l=0.2u ng=4      ; cascode of the base group
xline1sw line1e enb vddb vddb sg13_lv_pmos w=4u l=0.13u       ; wide adds eight units, so wide is five times narrow
xline1wide line1s wideb line1e vddb sg13_lv_pmos w=4u l=0.13u  ; range switch, as wide as the enable switch
xline1 line1m iref line1s vddb sg13_lv_pmos w=4u l=4u ng=2     ; two units of the reference
xline1c vbn pcasd line1m vddb sg13_lv_pmos w=16u l=0.2u ng=4     ; cascode of its group
xline2sw line2e enb vddb vddb sg13_lv_pmos w=6u l=0.13u        ; enable switch of its group, three units
xline2wide line2s wideb line2e vddb sg13_lv_pmos w=6u l=0.13u  ; range switch, as wide as the enable switch
xline2 line2m iref line2s vddb sg13_lv_pmos w=6u l=4u ng=3     ; three units of the reference
xline2c vbn pcasd line2m vddb sg13_lv_pmos w=24u l=0.2u ng=6     ; cascode of its group
xline3sw line3e enb vddb vddb sg13_lv_pmos w=6u l=0.13u        ; enable switch of its group, three units
xline3wide line3s wideb line3e vddb sg13_lv_pmos w=6u l=0.13u  ; range switch, as wide as the enable switch
xline3 line3m iref line3s vddb sg13_lv_pmos w=6u l=4u ng=3    ; three units of the reference
xline3c vbn pcasd line3m vddb sg13_lv_pmos w=24u l=0.2u ng=6    ; cascode of its group

* nmos unit line
xnline vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2             ; two nu units, nu is w=2u l=1u at 5.6 uA wide
xwire_vbn vbn vss cparasitic c=60f                            ; line across three CFTAs

* nmos cascode line, a cascode vgs above a replica of the unit diode
xncsink ncsm vbn vss vss sg13_lv_nmos w=2u l=1u                ; one nu unit
xncsinkc ncp vbnc ncsm vss sg13_lv_nmos w=4u l=0.3u ng=2       ; one nc unit, so that the copy sits at the line's vds
xncstart ncp vbn ncsm vss sg13_lv_nmos w=2u l=1u               ; start-up, conducts while vbnc is still low and sits near vgs 0 after
xncsw ncs enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 7 uA
xncdiode ncp ncp ncs vddb sg13_lv_pmos w=8u l=1u ng=2          ; turns the unit round
xncsrc vbnc ncp ncs vddb sg13_lv_pmos w=8u l=1u ng=2           ; uncascoded, since vbnc sits within 0.2 V of vddb at the slow corner
xnctop vbnc vbnc ncmid vss sg13_lv_nmos w=4u l=0.3u ng=2       ; one nc unit, at the density of the copies' cascodes
xncbot ncmid ncmid vss vss sg13_lv_nmos w=2u l=1u              ; one nu unit, so that every nmos copy sits at its diode's vds
xwire_vbnc vbnc vss cparasitic c=60f

* fixed nmos line, the same current in both ranges
xfixsw fixs enb vddb vddb sg13_lv_pmos w=4u l=0.13u            ; under 10 mV drop at 5 uA
xfixsrc fix iref fixs vddb sg13_lv_pmos w=8u l=4u ng=4       ; four units, uncascoded so that it conducts while pcasd is still parked high
xfixdiode fix fix vss vss sg13_lv_nmos w=2u l=1u           ; one nu unit at 5 uA

* pmos cascode line of the distributor, a fixed drop at the reference's density
xpdsw pds enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 5 uA
xpddrop pds pdhigh vss rppd w=0.5u l=100u                      ; 52 kOhm, 0.26 V at 5 uA
xpdtop pcasd pcasd pdhigh vddb sg13_lv_pmos w=32u l=0.2u ng=8  ; four units at the density of the reference's cascode
xpdsink pcasd fix vss vss sg13_lv_nmos w=2u l=1u              ; one unit of the fixed line, and the start-up path of pcasd
xwire_pcasd pcasd vss cparasitic c=30f

* pmos cascode line, a cascode vsg below a drop that shrinks in the narrow range
xpcsw pcs enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 11 uA
xpcdrop pcs pchigh vss rppd w=0.5u l=37.7u                     ; 19.6 kOhm, 0.22 V wide and 0.13 V narrow
xpctop pcas pcas pchigh vddb sg13_lv_pmos w=8u l=0.3u ng=2     ; two pc units, at the ib cascodes' density when wide
xpcfixed pcas fix vss vss sg13_lv_nmos w=2u l=1u               ; one unit of the fixed line
xpcscaled pcas vbn vss vss sg13_lv_nmos w=2u l=1u              ; one nu unit, the part that follows the range
xwire_pcas pcas vss cparasitic c=60f

* fref_buffer bias, 5 uA in both ranges
xbufsw bufs enb vddb vddb sg13_lv_pmos w=2u l=0.13u            ; under 10 mV drop at 10 uA
xbuf bufm iref bufs vddb sg13_lv_pmos w=8u l=4u ng=4        ; four units of the reference
xbufc ibuf pcasd bufm vddb sg13_lv_pmos w=32u l=0.2u ng=8       ; four pc units

* parking when disabled
xparkvbn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size, only parks a node
xparkvbnc vbnc enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; low, so that every nmos cascode of the core is off
xparkncp ncp en vddb vddb sg13_lv_pmos w=0.5u l=0.13u          ; minimum size, only parks a node
xparkfix fix enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size, only parks a node
xparkpcas pcas en vddb vddb sg13_lv_pmos w=0.5u l=0.13u        ; high, so that every pmos cascode of the core is off
xparkpcasd pcasd en vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; minimum size, only parks a node
xparkiref iref enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node

.ends bias
