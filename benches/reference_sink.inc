* reference sink of the radio's bias block, drawing {iref} out of the pin
* cascoded, so that the pin voltage does not move the reference by the mirror's output conductance
ireference vdd iref_top dc {iref}
vcascode cascode_gate 0 dc 0.6
xcascode_in iref_top cascode_gate iref_mid 0 sg13_lv_nmos w=20u l=0.5u
xmirror_in iref_mid iref_top 0 0 sg13_lv_nmos w=4u l=2u
xcascode_out iref cascode_gate iref_low 0 sg13_lv_nmos w=20u l=0.5u
xmirror_out iref_low iref_top 0 0 sg13_lv_nmos w=4u l=2u
