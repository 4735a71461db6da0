* next-stage inputs, each a noiseless 2 kOhm to the copy of fref behind an ammeter, with 0.2 pF of wiring
vlp ilp lp_load dc 0
glp lp_load fref_copy lp_load fref_copy 0.5m
clp ilp 0 0.2p
vbp ibp bp_load dc 0
gbp bp_load fref_copy bp_load fref_copy 0.5m
cbp ibp 0 0.2p
vbpn ibpn bpn_load dc 0
gbpn bpn_load fref_copy bpn_load fref_copy 0.5m
cbpn ibpn 0 0.2p
vhp ihp hp_load dc 0
ghp hp_load fref_copy hp_load fref_copy 0.5m
chp ihp 0 0.2p
vbr ibr br_load dc 0
gbr br_load fref_copy br_load fref_copy 0.5m
cbr ibr 0 0.2p
vap iap ap_load dc 0
gap ap_load fref_copy ap_load fref_copy 0.5m
cap iap 0 0.2p
