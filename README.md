# cuatro-biquad

cuatro-biquad is a current-mode baseband channel filter for the receive path of a duty-cycled radio, on IHP SG13G2 sg13_lv devices at 1.2 V. It is the single-input five-output universal biquad of "A new current tunable current input current output biquad using CFTAs" (Section 2), built from three identical current follower transconductance amplifiers (CFTAs) and two grounded MIM capacitors. The low-pass pole sits near 7.6 MHz in the wide range and 1.8 MHz in the narrow range, at a Q near 1, and the filter settles within a microsecond of enable.

The CFTA pairs run in weak inversion from a PTAT reference, so their gm holds over temperature. The bias distributor brings every bias to the CFTAs as a current into a diode beside its copies, and the tails of the two integrating CFTAs share one diode, so a diode error moves both transconductances together and leaves Q. The pair loads and their copies are low-voltage cascode mirrors, which keep every copy's ratio when the supply moves. The wide range raises every bias current of the CFTAs about fivefold, which moves the pole about fourfold and keeps Q. While disabled, every branch of the distributor is cut by a series switch and every node of the CFTAs is parked, so each wake-up starts from the same state. "Signal path and CFTA structure" in doc/ describes the signal path and the CFTA as built, and "Pole over supply and temperature" the causes of the pole's supply and temperature terms.

## Block diagram

```
            en  wide  iref          vddb
             |   |     |              |
          +--v---v-----v--------------v--+
          | bias: reference, range and   |
          | enable switching, lines      |
          +--+-----------------------+---+
   line currents, tail line,      ibuf, enb
   vbnc, pcas, pcasl, enb            |
             |                       |
 iin ---> +--v----------------+   +--v-----------+
          | core              |   | fref_buffer  |
          | f3 [CFTA3] -> f2  |   | folded FVF   |
          | f2 [CFTA2] -> n2  |<--+ holds fref   +---> fref
          | f1 [CFTA1] -> n1  |   +--------------+
          | tail diode of 1,2 |
          | C1, C2 to fref    |
          +--+--+--+--+--+--+-+
             |  |  |  |  |  |
           ilp ibp ibpn ihp ibr iap
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 85 C |
| vddb | supply | supply of the bias distributor alone, joined to vdd outside the IP |
| en | input | high enables the filter, low cuts every branch |
| wide | input | high selects the wide range, low the narrow range |
| iref | current input | PTAT reference, 10 uA at 27 C, drawn out of the pin |
| iin | current input | signal current into f3, near fref, with at most 0.5 pF of source capacitance returned to fref. Capacitance from iin to vss lifts Q more, and 0.5 pF to vss puts the wide Q over 1.2 at the fast corner, in the run that the datasheet's results name |
| fref | output | signal ground near 0.6 V, for the next stage's reference; at most 10 pF outside |
| ilp, ibp, ibpn, ihp, ibr, iap | current outputs | low-pass, band-pass, inverted band-pass, high-pass, band-reject and all-pass currents into a next stage held near fref |

## Results

The figures below come from `signoff run signoff/cuatro_biquad.toml` inside `.ci/run` on a clean clone of commit 5a34184, whose circuits and benches are those of the final revision. The core is simulated extracted, with capacitance only, and bias and fref_buffer as schematics, since neither is drawn. The one-CFTA bench of the saturation and gm/Id rows stays schematic. signoff's table marks every row as judged on the schematic, while each run's cells.spice holds the core's extracted netlist beside the schematics of bias and fref_buffer. The mismatch rows run 30 fixed-seed samples at the typical corner with an ideal reference sink, and every other row runs at the three corners. The samples draw in the order of the devices in the extracted netlist, so any change of the drawing draws new samples. The mismatch rows therefore come from the same command on a clean clone of commit 24be2a0, whose other figures equal those of the run on 5a34184 to the digits given here. Every row of the specification is met.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| function_tt, function: LP selectivity after enable | at least 18 dB | 25.9 dB | 23.7 dB at fast | met |
| lp_pole_wide | 6.0 to 10.0 MHz | 7.60 MHz | 6.50 MHz at slow, 8.83 MHz at fast | met |
| lp_pole_narrow | 1.5 to 2.5 MHz | 1.84 MHz | 1.66 MHz at slow, 2.09 MHz at fast | met |
| bp_q_wide | 0.85 to 1.2 | 1.04 | 1.14 at fast | met |
| bp_q_narrow | 0.85 to 1.2 | 0.97 | 0.94 at slow | met |
| lp_gain_wide, lp_gain_narrow | within 1 dB | 0.01 dB, 0.02 dB | 0.01 dB | met |
| lp_gain_wide_mismatch | within 1 dB in 30 samples | | -0.32 to 0.23 dB | met |
| lp_gain_narrow_mismatch | within 1 dB in 30 samples | | -0.57 to 0.41 dB | met |
| lp_thd | at most 1% | 0.50% | 0.74% at slow | met |
| wakeup_wide | at most 1 us | 0.29 us | 0.42 us at slow | met |
| wakeup_narrow | at most 3 us | 1.12 us | 1.50 us at slow | met |
| bias_start_wide | at most 500 ns | 307 ns | 341 ns at slow | met |
| bias_start_narrow | at most 1500 ns | 353 ns | 646 ns at slow | met |
| buffer_pm | at least 45 degrees | 82.0 degrees | 81.4 degrees at fast | met |
| power_wide | at most 1.2 mW | 0.916 mW | typical only | met |
| power_narrow | at most 0.4 mW | 0.275 mW | typical only | met |
| idd_off | at most 1 uA at fast | | 0.83 uA | met |
| model_agreement | at most 5% | 0.44% | 0.60% at fast | met |
| noise (stretch) | at most 30 pA/rtHz | 15.5 pA/rtHz | 17.1 pA/rtHz at fast | met, estimate from .noise |
| pole_ratio (stretch) | 3.6 to 4.4 | 4.12 | 3.92 to 4.22 | met |

The project's own rows give these figures in the same run.

| Row | Limit | Worst | Status |
|---|---|---|---|
| lp_pole_wide_source, lp_pole_narrow_source, with none to 0.5 pF from iin to fref | the pole windows | 6.40 MHz wide and 1.63 MHz narrow at slow | met |
| bp_q_wide_source, bp_q_narrow_source, with none to 0.5 pF from iin to fref | 0.85 to 1.2 | 1.17 wide at fast, 0.93 narrow at slow | met |
| wakeup_wide_fref_load, wakeup_narrow_fref_load, 10 pF on fref | 1 us and 3 us | 0.42 us and 1.50 us at slow | met |
| lp_stopband_wide, lp_stopband_narrow, from ten times the pole to 300 MHz | at most -35 dB | -38.8 dB wide and -40.3 dB narrow at slow | met |
| supply_ratio_wide, supply_ratio_narrow, pole at 1.32 V over 1.08 V | at most 1.03 | 1.076 to 1.092 wide, 1.043 to 1.049 narrow | missed, pending |
| iref_headroom, iref pin above 0.2 V, at slow | at least 0 mV | 257 mV | met |
| lp_pole_wide_mismatch, lp_pole_narrow_mismatch | the pole windows in 30 samples | 7.42 to 8.03 MHz wide, 1.75 to 2.03 MHz narrow | met |
| bp_q_wide_mismatch, bp_q_narrow_mismatch | 0.85 to 1.2 in 30 samples | 1.00 to 1.08 wide, 0.91 to 1.04 narrow | met |
| lp_pole_wide_sigma | at most 2.5% | 1.79% | met |
| lp_pole_narrow_sigma | at most 2.5% | 3.26% | missed, pending |
| lp_offset_wide, lp_offset_narrow, with no input | 0.5 uA and 0.125 uA | 0.167 uA wide at fast, 0.072 uA narrow at slow | met |
| lp_offset_wide_mismatch, lp_offset_narrow_mismatch (stretch) | 0.5 uA and 0.125 uA in 30 samples | 4.30 uA and 1.51 uA | missed |
| cfta_margin_wide, cfta_margin_narrow, one CFTA with no input | at least 50 mV over Vdsat | 51.3 mV and 59.1 mV at slow | met |
| cfta_saturation_wide, cfta_saturation_narrow, at full scale | at least 0 mV | 36.9 mV at slow and 40.3 mV at fast | met |
| pair_gm_id_wide, pair_gm_id_narrow | at least 20 | 23.2 and 25.7 at fast | met |
| outputs_off, six outputs held at 0.6 V while disabled | at most 1 uA at fast | 0.19 uA | met |

The model bench ran at the three corners in the same run, and the model's wide pole came within 0.32% to 0.60% of the extracted core's. The pole follows iref by 0.85% per percent wide and 0.97% narrow. The drawn core's own configuration, `signoff/core.toml`, ended SIGNOFF PASS in the same CI run: DRC clean, LVS matched, core_lp_pole_wide met on the extracted core, and the layout fault caught. "Behavioural model" in doc/ describes the model, and the datasheet in doc/ gives the figures of both ranges, the enable edges, the spread under mismatch and the plots.

`.ci/run` on a clean clone of commit 46d2657, with an empty HOME, ran `HOME=$(mktemp -d) env time -v bash .ci/run` in 28 min 10 s of wall time and 7,562 s of CPU time on this machine's 8 cores, against a budget of 12,000 s, and exited 0: SIGNOFF PASS on the core and SIGNOFF OPEN on the filter and the crossings, with only the rows of `signoff/pending` open. Its filter figures equal those of the run on 5a34184 above. `make records` (the model at three corners, the distortion sweep, the enable edges and the datasheet's plots), `make mismatch` (the samples at slow and fast) and `make nodeset` run outside CI.

The crossing configuration, `signoff/crossings.toml`, holds the pole and Q at eight pairings of process, supply, temperature and passives to their windows less 3% at each edge, with the LP gain, stop band, offset, bias start, buffer phase margin, iref headroom and one-CFTA margin rows. "Crossing runs" in doc/ gives its figures. Its pole, Q, gain, stop band, offset and start rows are met in every case; the one-CFTA margin rows miss at ss_hot_low, where the copies' cascodes keep only a few mV, and stand in the pending list.

`make mismatch` draws the 30 samples at slow and fast for the rows of `records/mismatch.toml`, outside CI. On commit d3e8b7c every one of the 60 samples lay inside the pole and Q windows: 6.19 to 9.05 MHz wide, 1.523 to 2.200 MHz narrow, Q 0.934 to 1.175 wide and 0.872 to 1.060 narrow.

Four planted faults, each a patch in `tests/faults/` whose first lines call it a deliberate test bug, must each turn a passing item into a failing one in `signoff run`.

| Fault | Configuration | Slip | Must fail |
|---|---|---|---|
| vbnc_start_missing | cuatro_biquad | the start-up device of the vbnc replica left out of the distributor | bias_start_narrow, which it no longer fails (listed in `signoff/pending`) |
| xp1_sink_short | cuatro_biquad | the NMOS sink copy of every xp1 output drawn and sized at two units where its diode has three, which moves the model's γp and the filter's LP gain | lp_gain_wide |
| tail_range_switch_missing | cuatro_biquad | the wide group of the shared tail line drawn with an always-on device where its range switch belongs | lp_pole_narrow |
| narrow_track_space | core | the Metal2 tracks over the CFTA rows drawn 0.2 um apart, under the kit's 0.21 um | the kit's DRC |

The rows that are not met are listed in `signoff/pending`, which CI prints. `signoff/crossings.toml` holds the crossings of the supply, temperature and process ranges, and CI runs it whole beside the other two configurations ("Crossing runs" in doc/).

## Layout

`layout/core.py` draws the core with klayout.db from the kit's PCells and writes `build/gds/core.gds`, which the build makes and git never holds. The CFTA is drawn once and placed three times side by side, with the tail diode that CFTA1 and CFTA2 share drawn in a small cell between the first two. A Metal4 bus under the CFTAs carries the core's ports and the nets between them, and every port is labelled on it in the top cell. Below the bus lies one array of 54 unit MIMs of 20.95 um. The sixteen units of C1 and the ten of C2 share a centroid in the inner four rows of seven, with two inner dummies, and a ring of dummies with both plates on vss surrounds them. The two lead resistors sit beside the third CFTA. The script draws all wiring itself as straight Metal2 tracks over the device rows and Metal3 trunks between them.

Inside the CFTA, each pair device is drawn as four units of two fingers in the order ABBA BAAB. The mirrors that set the current-follower ratio (xdn with xzn, xzc1n and xzc2n) and the transconductance ratios (the pair loads with their copies, and xnd1 and xnd2 with the sinks) are interdigitated in their rows, and the cascodes of the PMOS copies repeat the order of the row below them. The local line diode xlinediode sits in the middle of its copies xpsink and xrepsink, and the tail diode of the core is drawn as three units between dummies. The Ib sources are spread over four rows in alternating order. Each row ends in a dummy finger whose terminals all lie on the row's bulk, and the long PMOS rows carry an NWell tie in their middle.

![core layout](doc/core_layout.png)

The core measures 309.9 um by 263.1 um, an area of 81,525 um2 as signoff prints it (core.area_um2 of `signoff run signoff/core.toml` on commit 34a6f75).

| Command | Check |
|---|---|
| `make layout` | draws the core |
| `make drc` | runs the kit's KLayout DRC deck on one thread |
| `make lvs` | runs the kit's KLayout LVS deck against `cells/core.spice`, written out as CDL by `layout/cdl.py`, and fails unless the deck's log reports a match, since the deck exits 0 on a mismatch too |
| `make rules` | runs the project's own LU.b and wide-metal spacing scripts, which `layout/README.md` describes |
| `make doc/core_layout.png` | draws the picture above |

`signoff run signoff/core.toml` runs the kit's DRC deck, matches Magic's extraction with netgen, and holds the extracted core to the wide-range pole. The kit's deck passes two wide lines drawn closer together than its wide-line rules allow, so `make rules` measures those spaces in the project's own script, as `layout/README.md` describes. `signoff/cuatro_biquad.toml` and `signoff/crossings.toml` simulate the same extracted core in every bench. The extraction is capacitance only: the wiring's resistance is not in any simulated netlist.

## Use

| Command | What it does |
|---|---|
| `make` | runs the ac and burst benches at the typical corner and prints pole, Q, gain and selectivity for both ranges |
| `make test` | runs what CI runs: the unit tests, the own layout rules, the kit's LVS deck, `signoff run` on the core, filter and crossing configurations, and the pending list |
| `make records JOBS=3` | runs the model bench at three corners, the distortion sweep, the enable-edge bench and the mismatch samples, and writes "Burst records and dynamic range" and the datasheet's plots, outside CI |
| `make mismatch JOBS=2` | runs the ac bench's 30 fixed-seed samples at slow and fast for the rows of `records/mismatch.toml`, outside CI |
| `make nodeset` | writes `benches/operating_point.inc` and `benches/operating_point_blocks.inc`, the starting point of the ac, fref_loop and noise decks, from a direct operating point at the slow corner; run it after a change of the cells |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `make` and `make test` install the Python packages of `requirements.txt` in a venv under `build/` themselves, and the layout scripts run in the kit's Python, `$PYTHON_EXE`. `.ci/run` checks for the tools and calls `make test`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS means signed off.

## Files

| Path | Content |
|---|---|
| `cells/` | hand-written ngspice subcircuits: `cfta`, `bias`, `fref_buffer`, `core` and the top level `biquad` |
| `benches/` | plain ngspice decks, one for each bench |
| `measure/` | Python measurement code that the benches run as post scripts |
| `model/` | the behavioural model, its bench command, the burst records and the datasheet's plots |
| `records/` | the configurations of the record runs and of the mismatch rows at slow and fast, which `make records` and `make mismatch` use |
| `layout/` | the core's drawing script, its CDL writer and picture script, and the project's own checks of LU.b and wide-metal spacing |
| `tests/` | pytest tests of the measurement code, the model and the own layout checks, with their written inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole filter, of the drawn core and of the crossings, the locked limits and the pending list |
| `doc/` | the datasheet, the behavioural model, the burst records and dynamic range, the signal path and CFTA structure, the matching account, the design review table, the design failures met so far, the crossing runs, and the attempts at rows still missed |
