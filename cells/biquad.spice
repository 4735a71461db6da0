.subckt biquad vdd vddb vss en wide iref iin fref ilp ibp ibpn ihp ibr iap
xbias vddb vss en wide iref enb cfta1line cfta2line cfta3line tailline vbnc pcas pcasl ibuf bias
xcore vdd vss enb fref cfta1line cfta2line cfta3line tailline vbnc pcas pcasl iin ilp ibp ibpn ihp ibr iap core
xbuffer vdd vss enb ibuf fref loop loop fref_buffer
.ends biquad
