* reference sink of the radio's bias block, drawing {iref} out of the pin
* An ideal sink keeps the radio's own reference error out of the mismatch samples, so the pin's headroom has a row of its own.
ireference iref 0 dc {iref}
