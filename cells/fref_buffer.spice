.subckt fref_buffer vdd vss enb bias fref loop_in loop_out

* local enable
xenp en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; static level, minimum size
xenn en enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* level: the bias current through a follower replica and the nmos diode
xlevel nbias nbias bias bias sg13_lv_pmos w=40u l=0.2u ng=10   ; ten follower fingers at 5 uA, the follower's density
xdiode nbias nbias vss vss sg13_lv_nmos w=16u l=2u ng=4        ; four units of 1.25 uA in weak inversion, low drain headroom
xsink x nbias vss vss sg13_lv_nmos w=88u l=2u ng=22            ; 22 units, 27.5 uA: the most that fref can sink

* folded flipped-voltage follower
xfollower x nbias fref fref sg13_lv_pmos w=192u l=0.2u ng=48   ; 23 uA deep in weak inversion for a low Vsg, short for a small gate
xfold loop_out bias x vss sg13_lv_nmos w=10u l=0.5u ng=2        ; common gate at the level, holds the follower's drain a Vgs below fref
xswitch rail enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2        ; 180 uA at enable with under 40 mV drop, 30 nA off at the fast corner
xmirror loop_out loop_out rail vdd sg13_lv_pmos w=4u l=0.3u     ; one unit, 4.6 uA
xoutput fref loop_in rail vdd sg13_lv_pmos w=16u l=0.3u ng=4    ; four units: loop gain of 4, and 4 x 27.5 uA to lift fref at enable

* parking when disabled
xparkbias bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xparknbias nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xparkx x enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xparkfref fref enb vss vss sg13_lv_nmos w=2u l=0.13u           ; discharges fref, n1 and n2 at disable
xparkloop loop_out en rail vdd sg13_lv_pmos w=0.5u l=0.13u      ; to the switched rail, so no path from vdd bypasses the switch

* estimated wire loads
xwire_fref fref vss cparasitic c=50f
xwire_x x vss cparasitic c=10f
xwire_loop loop_out vss cparasitic c=10f
xwire_bias bias vss cparasitic c=10f
xwire_nbias nbias vss cparasitic c=20f

.ends fref_buffer
