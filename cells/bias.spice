.subckt bias vddb vss en wide iref enb vbn vbnc ibuf

* enable and range inverters
xenp enb en vddb vddb sg13_lv_pmos w=2u l=0.13u              ; drives three headers and the parking devices
xenn enb en vss vss sg13_lv_nmos w=1u l=0.13u                  ; pulls enb low within a few ns
xwidep wideb wide vddb vddb sg13_lv_pmos w=0.5u l=0.13u      ; static level, minimum size
xwiden wideb wide vss vss sg13_lv_nmos w=0.3u l=0.13u          ; static level, minimum size

* reference: low-voltage cascode diode at iref
xrefsw refs enb vddb vddb sg13_lv_pmos w=16u l=0.13u        ; same drop per unit as the group switches
xref refm iref refs vddb sg13_lv_pmos w=32u l=0.5u ng=8      ; eight units at 1.25 uA, the narrow density
xrefc iref vbpc refm vddb sg13_lv_pmos w=32u l=0.2u ng=8     ; cascode keeps the pin near vddb - Vsg

* scaled line current, 2.1 uA narrow and 9.6 uA wide
xlinesw linee enb vddb vddb sg13_lv_pmos w=4u l=0.13u         ; each group has its own switches, so no drop is shared
xlinekeep lines vss linee vddb sg13_lv_pmos w=4u l=0.13u      ; always on, matches the drop of a range switch
xline linem iref lines vddb sg13_lv_pmos w=6.8u l=0.5u ng=2   ; 1.7 units, so wide is 4.5 times narrow and offsets the lower gm/Id of the pairs when wide
xlinec vbn vbpc linem vddb sg13_lv_pmos w=6.8u l=0.2u ng=2     ; cascode of the base group
xline1sw line1e enb vddb vddb sg13_lv_pmos w=4u l=0.13u       ; wide adds three unit pairs
xline1wide line1s wideb line1e vddb sg13_lv_pmos w=4u l=0.13u  ; range switch, as wide as the enable switch
xline1 line1m iref line1s vddb sg13_lv_pmos w=8u l=0.5u ng=2   ; two units of the reference
xline1c vbn vbpc line1m vddb sg13_lv_pmos w=8u l=0.2u ng=2     ; cascode of its group
xline2sw line2e enb vddb vddb sg13_lv_pmos w=4u l=0.13u        ; enable switch of its group
xline2wide line2s wideb line2e vddb sg13_lv_pmos w=4u l=0.13u  ; range switch, as wide as the enable switch
xline2 line2m iref line2s vddb sg13_lv_pmos w=8u l=0.5u ng=2   ; two units of the reference
xline2c vbn vbpc line2m vddb sg13_lv_pmos w=8u l=0.2u ng=2     ; cascode of its group
xline3sw line3e enb vddb vddb sg13_lv_pmos w=4u l=0.13u        ; enable switch of its group
xline3wide line3s wideb line3e vddb sg13_lv_pmos w=4u l=0.13u  ; range switch, as wide as the enable switch
xline3 line3m iref line3s vddb sg13_lv_pmos w=8u l=0.5u ng=2   ; two units of the reference
xline3c vbn vbpc line3m vddb sg13_lv_pmos w=8u l=0.2u ng=2     ; cascode of its group

* nmos line, two nu units
xnlinec vbn vbnc nlinem vss sg13_lv_nmos w=4u l=0.2u ng=2          ; wide-swing diode, drain as in the CFTA sources
xnline nlinem vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2             ; nu is w=2u l=0.5u for 5 uA wide
xwire_vbn vbn vss cparasitic c=60f                            ; line across three CFTAs

* pmos line, two pu units
xpsink vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2           ; two nu units
xplinesw plines enb vddb vddb sg13_lv_pmos w=2u l=0.13u        ; under 10 mV drop at 10 uA
xpline plinem vbp plines vddb sg13_lv_pmos w=8u l=0.5u ng=2         ; pu is w=4u l=0.5u for 5 uA wide
xplinec vbp vbpc plinem vddb sg13_lv_pmos w=8u l=0.2u ng=2     ; two pc units

* nmos cascode line, Vgs of nc plus about 0.3 V
xncsw ncs enb vddb vddb sg13_lv_pmos w=2u l=0.13u              ; under 10 mV drop at 10 uA
xncsrc ncm vbp ncs vddb sg13_lv_pmos w=8u l=0.5u ng=2          ; two pu units
xncsrcc vbnc vbpc ncm vddb sg13_lv_pmos w=8u l=0.2u ng=2       ; two pc units
xnctop vbnc vbnc nclow vss sg13_lv_nmos w=4u l=0.2u ng=2          ; two nc units, as the cascodes
xncbot nclow nclow ncfoot vss sg13_lv_nmos w=16u l=0.5u ng=2  ; four times nu width, sets the mirror drain near 0.3 V
xncfoot ncfoot en vss vss sg13_lv_nmos w=2u l=0.13u            ; opens the stack while vbnc is parked high
xwire_vbnc vbnc vss cparasitic c=60f

* pmos cascode line, vddb minus Vsg of pc minus about 0.3 V
xpcsink vbpc vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2         ; two nu units
xpcsw pcs enb vddb vddb sg13_lv_pmos w=2u l=0.13u              ; under 10 mV drop at 10 uA
xpcbot pchigh vbpc pcs vddb sg13_lv_pmos w=1u l=0.5u          ; in triode, sets the mirror drains near vdd - 0.27 V
xpctop vbpc vbpc pchigh vddb sg13_lv_pmos w=8u l=0.2u ng=2        ; two pc units, as the cascodes

* fref_buffer bias, 5 uA in both ranges
xbufsw bufs enb vddb vddb sg13_lv_pmos w=2u l=0.13u            ; under 10 mV drop at 10 uA
xbuf bufm iref bufs vddb sg13_lv_pmos w=16u l=0.5u ng=4      ; four units of the reference
xbufc ibuf vbpc bufm vddb sg13_lv_pmos w=16u l=0.2u ng=4       ; four pc units

* parking when disabled
xparkvbp vbp en vddb vddb sg13_lv_pmos w=0.5u l=0.13u          ; minimum size, only parks a node
xparkvbn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size, only parks a node
xparkvbnc vbnc en vddb vddb sg13_lv_pmos w=0.5u l=0.13u         ; high, so an input current still finds the follower diode
xparkvbpc vbpc enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node
xparkiref iref enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node

.ends bias
