.subckt biquad vdd vddb vss en wide iref iin fref ilp ibp ibpn ihp ibr iap
xbias vddb vss en wide iref enb vbn vbnc pcas ibuf bias
xcore vdd vss enb fref vbn vbnc pcas iin ilp ibp ibpn ihp ibr iap core
xbuffer vdd vss enb ibuf fref loop loop fref_buffer
.ends biquad
