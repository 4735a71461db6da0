* reference sink of the radio's bias block, drawing {iref} out of the pin
* An ideal sink keeps the radio's own reference error out of the mismatch samples, so the pin's headroom has a row of its own.
* The current fades within the last 50 mV above vss, as any real sink's does, so that a parked pin is not pulled under vss.
bsink iref 0 i = {iref} * tanh(max(v(iref), 0) / 0.05)
