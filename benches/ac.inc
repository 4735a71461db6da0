.include ac_circuit.inc
.include operating_point.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vbp) i(vbpn) i(vhp) i(vbr) i(vap) v(iref)

foreach wide 1 0
  set range = wide
  if $wide = 0
    set range = narrow
    alter vwide dc=0
  end

  * dc current of every output with no input, and the lp offset as a magnitude
  op
  foreach output lp bp bpn hp br ap
    let dc = i(v{$output}) * 1e6
    echo "{$output}_dc_{$range}_ua = $&dc"
  end
  let offset = abs(i(vlp)) * 1e6
  echo "lp_offset_{$range}_ua = $&offset"

  * iref pin above the 0.2 V that a cascoded nmos sink needs
  let headroom = (v(iref) - 0.2) * 1e3
  echo "iref_headroom_{$range}_mv = $&headroom"
  if $wide = 1
    set least = $&headroom
  else
    if headroom < $least
      set least = $&headroom
    end
  end

  * Every part starts on the grid of one sweep at 200 points a decade from 10 kHz, so the
  * figures come from the frequencies of a whole sweep. The parts hold a pole from 4 to
  * 14 MHz wide and from 1.5 to 8.7 MHz narrow, and measure/ac.py fails outside them. The narrow peak
  * part reaches 14 MHz so that a narrow pole pushed to the wide range still reads as a figure.
  if $wide = 1
    set gain = ( 398.1072k 1.4126meg )
    set peak = ( 1.995262meg 31.6228meg )
    set stop = ( 39.81072meg 316.228meg )
  else
    set gain = ( 100k 495.46k )
    set peak = ( 501.1872k 14.12538meg )
    set stop = ( 14.28894meg 316.228meg )
  end
  ac dec 200 $gain[1] $gain[2]
  let lp = i(vlp)/signal
  let bp = i(vbp)/signal
  wrdata ac_{$range}_gain.txt lp bp
  ac dec 200 $peak[1] $peak[2]
  let lp = i(vlp)/signal
  let bp = i(vbp)/signal
  wrdata ac_{$range}_peak.txt lp bp
  ac dec 200 $stop[1] $stop[2]
  let lp = i(vlp)/signal
  let bp = i(vbp)/signal
  wrdata ac_{$range}_stop.txt lp bp
end
echo "iref_headroom_mv = $least"
.endc
