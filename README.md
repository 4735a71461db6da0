# cuatro-biquad

cuatro-biquad is a current-mode baseband channel filter for the receive path of a duty-cycled radio, on IHP SG13G2 sg13_lv devices at 1.2 V. It is the single-input five-output universal biquad of "A new current tunable current input current output biquad using CFTAs" (Section 2), built from three identical current follower transconductance amplifiers (CFTAs) and two grounded MIM capacitors. The low-pass pole sits near 7.6 MHz in the wide range and 1.9 MHz in the narrow range, at a Q near 1, and the filter settles within a microsecond of enable.

The CFTA pairs run in weak inversion from a PTAT reference, so their gm holds over temperature. The wide range raises every bias current of the CFTAs by a factor of 4.5, which moves the pole and keeps Q. While disabled, every branch is cut by a series switch and every node is parked, so each wake-up starts from the same state.

## Block diagram

```
            en  wide  iref          vddb
             |   |     |              |
          +--v---v-----v--------------v--+
          | bias: reference, range and   |
          | enable switching, lines      |
          +--+-----------------------+---+
        vbn, vbnc, enb            ibuf, enb
             |                       |
 iin ---> +--v----------------+   +--v-----------+
          | core              |   | fref_buffer  |
          | f3 [CFTA3] -> f2  |   | folded FVF   |
          | f2 [CFTA2] -> n2  |<--+ holds fref   +---> fref
          | f1 [CFTA1] -> n1  |   +--------------+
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
| iin | current input | signal current into f3, near fref; at most 0.5 pF of source capacitance |
| fref | output | signal ground near 0.6 V, for the next stage's reference; at most 10 pF outside |
| ilp, ibp, ibpn, ihp, ibr, iap | current outputs | low-pass, band-pass, inverted band-pass, high-pass, band-reject and all-pass currents into a next stage held near fref |

## Results

The figures below come from `signoff run signoff/cuatro_biquad.toml` on a clean clone of commit af1fd74, whose verdict was SIGNOFF OPEN. Every figure is from the schematic: no layout is drawn yet, so none is extracted, and there is no model yet. The table gives the typical value and the value at the worst corner.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| function_tt, function: LP selectivity after enable | at least 18 dB | 27.1 dB | 21.7 dB at fast | met |
| lp_pole_wide | 6.0 to 10.0 MHz | 7.56 MHz | 6.44 MHz at slow, 9.54 MHz at fast | met |
| lp_pole_narrow | 1.5 to 2.5 MHz | 1.87 MHz | 1.56 MHz at slow, 2.44 MHz at fast | met |
| bp_q_wide | 0.85 to 1.2 | 1.08 | 1.12 at slow | met |
| bp_q_narrow | 0.85 to 1.2 | 0.97 | 0.94 at fast | met |
| lp_gain_wide, lp_gain_narrow | within 1 dB | -0.24 dB, 0.05 dB | -0.51 dB at slow, 0.34 dB at fast | met |
| lp_gain_wide_mismatch | within 1 dB in 30 samples | | -2.01 to 1.45 dB, 6 outside | missed |
| lp_gain_narrow_mismatch | within 1 dB in 30 samples | | -3.10 to 3.03 dB, 14 outside | missed |
| lp_thd | at most 1% | 0.58% | 0.90% at slow | met |
| wakeup_wide | at most 1 us | 0.20 us | 0.32 us at slow | met |
| wakeup_narrow | at most 3 us | 0.86 us | 1.06 us at slow | met |
| bias_start_wide | at most 500 ns | 16 ns | 19 ns at fast | met |
| bias_start_narrow | at most 1500 ns | 33 ns | 65 ns at slow | met |
| buffer_pm | at least 45 degrees | 76.0 degrees | 74.2 degrees at fast | met |
| power_wide | at most 1.2 mW | 1.105 mW | typical only | met |
| power_narrow | at most 0.4 mW | 0.306 mW | typical only | met |
| idd_off | at most 1 uA at fast | | 0.64 uA | met |
| model_agreement | at most 5% | | | not built |
| noise (stretch) | at most 30 pA/rtHz | 32.8 pA/rtHz | 36.5 pA/rtHz at fast | missed, estimate from .noise |
| pole_ratio (stretch) | 3.6 to 4.4 | 4.04 | 3.91 to 4.14 | met |

The project's own rows add the pole and Q with no source capacitance and with 0.5 pF at iin (worst 2.49 MHz narrow at fast, 6.29 MHz wide at slow, Q 1.13 at slow), the wake-up with 10 pF on fref (1.10 us narrow at slow), and the pairs' gm/Id (28.7 wide and 30.1 narrow at typical, 24.1 at fast).

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | runs the ac and burst benches at the typical corner and prints pole, Q, gain and selectivity for both ranges |
| `make test` | runs what CI runs: the measurement tests, `signoff run` on the whole configuration, and the pending list |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` checks for them, installs the Python packages of `requirements.txt` in a venv under `build/`, and calls `make test`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS means signed off.

## Files

| Path | Content |
|---|---|
| `cells/` | hand-written ngspice subcircuits: `cfta`, `bias`, `fref_buffer`, `core` and the top level `biquad` |
| `benches/` | plain ngspice decks, one for each bench |
| `measure/` | Python measurement code that the benches run as post scripts |
| `tests/` | pytest tests of the measurement code, with their written inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far, and the attempts at rows still missed |
