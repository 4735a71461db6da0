.subckt bias vddb vss en wide iref enb cfta1line cfta2line cfta3line tailline vbnc pcas pcasl ibuf

* enable and range inverters
xenp enb en vddb vddb sg13_lv_pmos w=2u l=0.13u              ; drives the parking devices of three CFTAs
xenn enb en vss vss sg13_lv_nmos w=1u l=0.13u                  ; pulls enb low within a few ns
xwidep wideb wide vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; static level, minimum size
xwiden wideb wide vss vss sg13_lv_nmos w=0.3u l=0.13u          ; static level, minimum size

* reference: low-voltage cascode diode at iref
xrefsw refs enb vddb vddb sg13_lv_pmos w=16u l=0.13u        ; same drop per unit as the group switches
xref refm iref refs vddb sg13_lv_pmos w=16u l=4u ng=8        ; eight units at 1.25 uA, ru is w=2u l=4u, strong enough that its cascode keeps its margin at the fast corner
xrefc iref pcasd refm vddb sg13_lv_pmos w=64u l=0.2u ng=16    ; deep weak inversion for a low vdsat, keeps the pin near vddb - vsg

* scaled line of the distributor's own unit diode, two units narrow and ten wide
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

* nmos unit diode of the cascode lines
* It now sets only vbnc and the scaled part of pcas, since the tails and ib lines copy diodes of their own in the core.
xnline vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2             ; two nu units, nu is w=2u l=1u at 6.25 uA wide

* line of cfta1, one nu unit into the diode beside its ib and replica sinks
xlocal1sw local1e enb vddb vddb sg13_lv_pmos w=2u l=0.13u          ; enable switch, same width per unit as the other groups
xlocal1keep local1s vss local1e vddb sg13_lv_pmos w=2u l=0.13u   ; always on, matches the drop of a range switch
xlocal1 local1m iref local1s vddb sg13_lv_pmos w=2u l=4u          ; one unit of the reference, 1.25 uA narrow
xlocal1c cfta1line pcasd local1m vddb sg13_lv_pmos w=8u l=0.2u ng=2    ; cascode at the density of the other groups' cascodes
xlocal1addsw local1ae enb vddb vddb sg13_lv_pmos w=8u l=0.13u      ; enable switch of the wide group, four units
xlocal1addwide local1as wideb local1ae vddb sg13_lv_pmos w=8u l=0.13u ; range switch, as wide as the enable switch
xlocal1add local1am iref local1as vddb sg13_lv_pmos w=8u l=4u ng=4 ; wide adds four units, so wide is five times narrow
xlocal1addc cfta1line pcasd local1am vddb sg13_lv_pmos w=32u l=0.2u ng=8 ; cascode of its group
xwire_cfta1line cfta1line vss cparasitic c=40f                         ; line to one CFTA

* line of cfta2, one nu unit into the diode beside its ib and replica sinks
xlocal2sw local2e enb vddb vddb sg13_lv_pmos w=2u l=0.13u          ; enable switch, same width per unit as the other groups
xlocal2keep local2s vss local2e vddb sg13_lv_pmos w=2u l=0.13u   ; always on, matches the drop of a range switch
xlocal2 local2m iref local2s vddb sg13_lv_pmos w=2u l=4u          ; one unit of the reference, 1.25 uA narrow
xlocal2c cfta2line pcasd local2m vddb sg13_lv_pmos w=8u l=0.2u ng=2    ; cascode at the density of the other groups' cascodes
xlocal2addsw local2ae enb vddb vddb sg13_lv_pmos w=8u l=0.13u      ; enable switch of the wide group, four units
xlocal2addwide local2as wideb local2ae vddb sg13_lv_pmos w=8u l=0.13u ; range switch, as wide as the enable switch
xlocal2add local2am iref local2as vddb sg13_lv_pmos w=8u l=4u ng=4 ; wide adds four units, so wide is five times narrow
xlocal2addc cfta2line pcasd local2am vddb sg13_lv_pmos w=32u l=0.2u ng=8 ; cascode of its group
xwire_cfta2line cfta2line vss cparasitic c=40f                         ; line to one CFTA

* line of cfta3, one nu unit into the diode beside its ib and replica sinks
xlocal3sw local3e enb vddb vddb sg13_lv_pmos w=2u l=0.13u          ; enable switch, same width per unit as the other groups
xlocal3keep local3s vss local3e vddb sg13_lv_pmos w=2u l=0.13u   ; always on, matches the drop of a range switch
xlocal3 local3m iref local3s vddb sg13_lv_pmos w=2u l=4u          ; one unit of the reference, 1.25 uA narrow
xlocal3c cfta3line pcasd local3m vddb sg13_lv_pmos w=8u l=0.2u ng=2    ; cascode at the density of the other groups' cascodes
xlocal3addsw local3ae enb vddb vddb sg13_lv_pmos w=8u l=0.13u      ; enable switch of the wide group, four units
xlocal3addwide local3as wideb local3ae vddb sg13_lv_pmos w=8u l=0.13u ; range switch, as wide as the enable switch
xlocal3add local3am iref local3as vddb sg13_lv_pmos w=8u l=4u ng=4 ; wide adds four units, so wide is five times narrow
xlocal3addc cfta3line pcasd local3am vddb sg13_lv_pmos w=32u l=0.2u ng=8 ; cascode of its group
xwire_cfta3line cfta3line vss cparasitic c=40f                         ; line to one CFTA

* shared tail line of cfta1 and cfta2, into the tail diode between them in the core
xtailsw taile enb vddb vddb sg13_lv_pmos w=12u l=0.13u              ; enable switch of the base group, six units
xtailkeep tails vss taile vddb sg13_lv_pmos w=12u l=0.13u           ; always on, matches the drop of a range switch
xtail tailm iref tails vddb sg13_lv_pmos w=12u l=4u ng=6             ; six units of the reference, 7.5 uA narrow
xtailc tailline pcasd tailm vddb sg13_lv_pmos w=48u l=0.2u ng=12      ; cascode of its group
xtailaddsw tailae enb vddb vddb sg13_lv_pmos w=44u l=0.13u          ; enable switch of the wide group, 22 units
xtailaddwide tailas wideb tailae vddb sg13_lv_pmos w=44u l=0.13u    ; range switch, as wide as the enable switch
xtailadd tailam iref tailas vddb sg13_lv_pmos w=44u l=4u ng=22       ; wide adds 22 units, 35 uA wide in all, 4.67 times narrow to centre both ranges
xtailaddc tailline pcasd tailam vddb sg13_lv_pmos w=176u l=0.2u ng=44 ; cascode of its group
xwire_tailline tailline vss cparasitic c=40f                       ; line to the core's tail diode

* nmos cascode line, a cascode vgs above a replica of the unit diode
xncsink ncsm vbn vss vss sg13_lv_nmos w=2u l=1u                ; one nu unit
xncsinkc ncp vbnc ncsm vss sg13_lv_nmos w=4u l=0.3u ng=2       ; one nc unit, so that the copy sits at the line's vds
xncstart ncp vbn ncsm vss sg13_lv_nmos w=2u l=1u               ; start-up, conducts while vbnc is still low and sits near vgs 0 after
xncsw ncs enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 7 uA
xncdiode ncp ncp ncs vddb sg13_lv_pmos w=32u l=1u ng=8          ; turns the unit round, wide for a low vsg so that xncsinkc keeps 50 mV at ss, 85 C, 1.08 V
xncsrc vbnc ncp ncs vddb sg13_lv_pmos w=32u l=1u ng=8           ; matches xncdiode; uncascoded, since vbnc sits within 0.2 V of vddb at the slow corner
xnctop vbnc vbnc ncmid vss sg13_lv_nmos w=4u l=0.3u ng=2       ; one nc unit, at the density of the copies' cascodes
xncbot ncmid ncmid vss vss sg13_lv_nmos w=2.3u l=1u            ; 1.15 nu units, so that the nmos copies sit a few mV under their diodes' vds, which centres the lp offset over the corners
xwire_vbnc vbnc vss cparasitic c=60f

* fixed nmos line, the same current in both ranges
xfixsw fixs enb vddb vddb sg13_lv_pmos w=4u l=0.13u            ; under 10 mV drop at 5 uA
xfixsrc fix iref fixs vddb sg13_lv_pmos w=8u l=4u ng=4       ; four units, uncascoded so that it conducts while pcasd is still parked high
xfixdiode fix fix vss vss sg13_lv_nmos w=2u l=1u           ; one nu unit at 5 uA

* pmos cascode line of the distributor, a fixed drop at the reference's density
xpdsw pds enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 5 uA
xpddrop pds pdhigh vss rppd w=0.5u l=106u                      ; 55 kOhm, 0.28 V at 5 uA, so that the reference and line devices keep 50 mV at the slow corner
xpdtop pcasd pcasd pdhigh vddb sg13_lv_pmos w=32u l=0.2u ng=8  ; four units at the density of the reference's cascode
xpdsink pcasd fix vss vss sg13_lv_nmos w=2u l=1u              ; one unit of the fixed line, and the start-up path of pcasd
xwire_pcasd pcasd vss cparasitic c=30f

* pmos cascode line, a cascode vsg below a drop that shrinks in the narrow range
xpcsw pcs enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 16 uA
xpcdrop pcs pchigh vss rppd w=0.5u l=17u                       ; 8.8 kOhm, 0.14 V wide and 0.10 V narrow, so that the ib sources and their cascodes each keep 50 mV from the slow corner to ss, 85 C and 1.08 V
xpctop pcas pcas pchigh vddb sg13_lv_pmos w=40u l=0.3u ng=10   ; ten pc units, near the ib cascodes' density when wide
xpcfixed pcas fix pcfoot vss sg13_lv_nmos w=4u l=1u ng=2          ; two units of the fixed line, so that the drop shrinks less in the narrow range
xpcscaled pcas vbn pcfoot vss sg13_lv_nmos w=2u l=1u           ; one nu unit, the part that follows the range
xpcfoot pcfoot en vss vss sg13_lv_nmos w=16u l=0.13u ng=4       ; opens the sinks while pcas is parked high, against their leakage at 1.32 V; under 1 mV at 16 uA
xwire_pcas pcas vss cparasitic c=60f

* pmos cascode line of the pair loads and their copies, a fixed drop above a replica of their cascode
xplsw pls enb vddb vddb sg13_lv_pmos w=4u l=0.13u              ; under 10 mV drop at 16 uA
xpldrop pls plhigh vss rppd w=0.5u l=23u                       ; 12 kOhm, 0.2 V wide and 0.14 V narrow
xpltop pcasl pcasl plhigh vddb sg13_lv_pmos w=20u l=0.2u ng=4  ; at the density of the load cascodes when wide
xplsink pcasl fix plfoot vss sg13_lv_nmos w=4u l=1u ng=2         ; two units of the fixed line
xplscaled pcasl vbn plfoot vss sg13_lv_nmos w=2u l=1u         ; one nu unit, the part that follows the range
xplfoot plfoot en vss vss sg13_lv_nmos w=16u l=0.13u ng=4       ; opens the sinks while pcasl is parked high, against their leakage at 1.32 V
xwire_pcasl pcasl vss cparasitic c=60f                      ; line across three CFTAs, as for pcas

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
xparkpcasl pcasl en vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; high, so that every load cascode of the core is off
xparkpcasd pcasd en vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; minimum size, only parks a node
xparkiref iref enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node

.ends bias
