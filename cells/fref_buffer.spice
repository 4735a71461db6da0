.subckt fref_buffer vdd vss enb bias fref loop_in loop_out

* local enable
xenp en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u                 ; static level, minimum size
xenn en enb vss vss sg13_lv_nmos w=0.3u l=0.13u                ; drives two parking gates, minimum size
xswitch rail enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2          ; 410 uA peak at enable, 37 nA off at the fast corner

* level, the bias current in a diode near its zero-temperature-coefficient point
xref bias bias vss vss sg13_lv_nmos w=1u l=2u                    ; 5 uA at Vgs 0.48 V, within 40 mV over the corners
xsinkp pbias bias vss vss sg13_lv_nmos w=1u l=8u                 ; about 1.6 uA, long so that the lines below cost little

* weak-inversion line for the low sinks
xpdiode pbias pbias rail vdd sg13_lv_pmos w=2u l=2u                ; 1.6 uA, long for matching with the source beside it
xpsource nbias pbias rail vdd sg13_lv_pmos w=2u l=2u             ; one to one
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u                ; one unit of 1.6 uA, weak inversion for 0.1 V of drain margin at the slow corner
xsinkb gate nbias vss vss sg13_lv_nmos w=4u l=1u ng=2            ; two units, 3.2 uA for the gate follower
xsink x nbias vss vss sg13_lv_nmos w=38u l=1u ng=19              ; 19 units, 31 uA, so fref sinks 26 uA at the slow corner

* follower gate, a Vgs below the level
xshift rail bias gate vss sg13_lv_nmos w=32u l=0.5u ng=8         ; source follower, 10 kOhm, so that the gate holds against fref
xbypass gate vss cap_cmim w=24u l=24u                            ; 0.86 pF, ten times the follower's gate capacitance to fref

* folded flipped-voltage follower
xfollower x gate fref fref sg13_lv_pmos w=192u l=0.2u ng=48      ; 25 uA deep in weak inversion for a low Vsg, short for a small gate
xfold loop_out fref x vss sg13_lv_nmos w=4u l=0.5u               ; common gate on fref, so x sits a Vgs below fref at every corner
xkick loop_out bias x vss sg13_lv_nmos w=4u l=0.5u               ; carries the fold while fref starts from vss, 0.2 uA after
xmirror loop_out loop_out rail vdd sg13_lv_pmos w=4u l=0.3u      ; one unit, about 5 uA
xoutput fref loop_in rail vdd sg13_lv_pmos w=16u l=0.3u ng=4     ; four units, for a loop gain of 3.2 and four times the sink to lift fref

* reservoir for the capacitor currents
* A large capacitance holds fref above the loop's bandwidth, because C1 and C2 return their currents into fref and the LP output follows it.
* An NMOS gate is eight times as dense as MIM, and fref stays above 0.57 V at every corner, which keeps its channel inverted.
xreservoir vss fref vss vss sg13_lv_nmos w=1000u l=2u ng=100     ; 23 pF takes the capacitor currents above the loop's bandwidth, and 2 um keeps the channel near 1 Ohm

* parking when disabled
xparkrail rail enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; parking devices carry leakage only, minimum size
xparkbias bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node
xparknbias nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; minimum size, only parks a node
xparkgate gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; minimum size, only parks a node
xparkx x enb vss vss sg13_lv_nmos w=0.5u l=0.13u               ; minimum size, only parks a node
xparkfref fref enb vss vss sg13_lv_nmos w=2u l=0.13u             ; discharges fref and its load at disable
xparkpbias pbias en rail vdd sg13_lv_pmos w=0.5u l=0.13u       ; minimum size, only parks a node
xparkloop loop_out en rail vdd sg13_lv_pmos w=0.5u l=0.13u     ; minimum size, only parks a node

* estimated wire loads
xwire_fref fref vss cparasitic c=50f
xwire_x x vss cparasitic c=10f
xwire_loop loop_out vss cparasitic c=10f
xwire_gate gate vss cparasitic c=10f
xwire_bias bias vss cparasitic c=10f
xwire_nbias nbias vss cparasitic c=10f
xwire_rail rail vss cparasitic c=20f

.ends fref_buffer
