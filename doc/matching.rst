Matching
========

The LP gain, the pole and Q of the filter rest on current ratios inside the CFTAs and on the bias line that feeds them. This document names the devices that set each ratio, their share of the variance under the kit's mismatch model, and how well that account agrees with the fixed-seed mismatch run.

The device table and the variance account below were made on commit ab68bee, when one vbn diode in the distributor set every tail and Ib line and the pair loads were self-cascodes. They were not run again on the current lines, the shared tail diode and the low-voltage cascode loads. On the current design the fixed-seed samples read as follows, from ``signoff run signoff/cuatro_biquad.toml`` inside ``.ci/run`` on a clean clone of commit 24be2a0, with the core extracted and an ideal reference sink. The samples draw in the order of the devices in the extracted netlist, so any change of the drawing draws new samples.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at typical
     - Sigma over mean
     - Spread
   * - LP pole, wide
     - 1.79%
     - 7.42 to 8.03 MHz
   * - LP pole, narrow
     - 3.26%
     - 1.75 to 2.03 MHz
   * - BP Q, wide
     - 2.18%
     - 1.00 to 1.08
   * - BP Q, narrow
     - 3.71%
     - 0.91 to 1.04

The shared tail diode has 48 um² against the 4 um² of the old vbn diode, and its error cancels in Q, since it moves gm1 and gm2 together. "Pole spread under mismatch" among the attempts gives the narrow row's analysis.

Ratios
------

With the connections of the signal path and CFTA structure document, the figures depend on the ratios below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Depends on
   * - LP gain
     - γn1/γp1 of CFTA1
   * - ω0²
     - α1 α2 α3 γp1 γp2 gm1 gm2 / (C1 C2)
   * - Q²
     - α1 γp1 γp2 gm1 C2 / (α2 α3 γn2² gm2 C1)

α of a CFTA is the ratio of its z copy xzn to the follower diode xdn. γ of an x output is half the sum of two paths. One is the PMOS copy of a pair load, and the other is the load copy xfeed1 or xfeed2 times the NMOS copy of the sinking diode xnd1 or xnd2. gm of a pair follows its tail, a copy of the shared vbn diode xnline in the distributor.

In the LP gain, the loads xload1 and xload2 cancel, since each is the diode of one path in γn1 and of the other path in γp1. What remains are the copies xxn1p, xfeed2 and xxn1n with their diode xnd1, against xxp1p, xfeed1 and xxp1n with xnd2.

Devices
-------

gm/Id is read from the operating point at typical with the filter enabled, in a plain ngspice run of the deck that ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --schematic`` wrote on commit ab68bee. This scratch run is not kept. The threshold sigma is the kit's constant over the square root of the device's gate area, 3.9 mV·um for sg13_lv_nmos and 2.2 mV·um for sg13_lv_pmos.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Area (um²)
     - Threshold sigma (mV)
     - gm/Id wide (1/V)
     - gm/Id narrow (1/V)
   * - xnline
     - vbn diode, sets every tail and Ib line
     - 4.0
     - 1.95
     - 12.2
     - 20.4
   * - xtail
     - tail, six units
     - 12.0
     - 1.13
     - 12.4
     - 20.4
   * - xdn, xzn
     - follower diode and z copy, α
     - 8.0
     - 1.38
     - 12.3
     - 20.4
   * - xnd1, xnd2, xxp1n, xxn1n
     - sinking diodes and their copies, γ
     - 6.0
     - 1.59
     - 12.4
     - 20.3
   * - xload1, xfeed2, xxp1p, xxn1p, lower device
     - self-cascode PMOS mirror, γ
     - 3.2
     - 1.23
     - 6.8
     - 13.0
   * - xload1c and the copies' upper devices
     - self-cascode PMOS mirror, γ
     - 1.6
     - 1.74
     - 14.4
     - 22.3
   * - xpairp, xpairn
     - pair
     - 14.4
     - 1.03
     - 27.1
     - 30.3

Variance shares
---------------

Each device's threshold was raised by 3 mV in turn, through a source in series with its gate, in one CFTA at a time. Each step reran the deck that ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --schematic`` wrote on commit ab68bee as a plain ngspice run, measured by the ac bench's own post. These scratch runs are not kept. The sensitivity times the threshold sigma gives each device's contribution, and the table sums their squares by group. 118 devices were stepped, every signal, line and bias device of CFTA1 and CFTA2, the follower, cg and Ib devices of CFTA3, and the twenty line devices of the distributor. Nine of them are the cut copies, which move nothing. Every run gave a usable sweep. The cascodes, the parking devices, the fref buffer and the current-factor and length terms of the mismatch model were not stepped. A step of -3 mV on xnline moved the pole by -2.86% wide and -5.65% narrow against +2.89% and +5.88% for +3 mV, so the steps stay linear.

.. list-table::
   :header-rows: 1

   * - Group
     - Gain wide (%)
     - Gain narrow (%)
     - Pole wide (%)
     - Pole narrow (%)
     - Q wide (%)
     - Q narrow (%)
   * - vbn diode xnline
     - 0
     - 0
     - 48.1
     - 50.3
     - 0
     - 0.1
   * - follower mirrors xdn and xzn, CFTA1
     - 0.3
     - 0.4
     - 7.1
     - 7.0
     - 20.3
     - 18.4
   * - follower mirrors, CFTA2
     - 0.2
     - 0.3
     - 11.1
     - 9.5
     - 9.9
     - 11.4
   * - follower mirrors, CFTA3
     - 0.1
     - 0.2
     - 14.7
     - 11.6
     - 9.5
     - 11.9
   * - tails, CFTA1 and CFTA2
     - 0
     - 0
     - 8.7
     - 7.6
     - 15.0
     - 14.7
   * - NMOS sinks and copies, CFTA1
     - 78.2
     - 75.2
     - 1.9
     - 2.0
     - 7.4
     - 6.3
   * - NMOS sinks and copies, CFTA2
     - 0.2
     - 0.4
     - 2.2
     - 2.2
     - 27.0
     - 24.8
   * - PMOS loads, feeds and copies, CFTA1
     - 20.8
     - 23.4
     - 1.0
     - 1.3
     - 3.1
     - 3.5
   * - PMOS loads, feeds and copies, CFTA2
     - 0.1
     - 0.1
     - 1.5
     - 1.6
     - 7.6
     - 8.7
   * - vbnc replica line of the distributor
     - 0
     - 0
     - 3.0
     - 6.2
     - 0
     - 0
   * - other distributor lines
     - 0
     - 0
     - 0.6
     - 0.6
     - 0
     - 0
   * - local Ib lines, pairs, cg lines and cut copies
     - 0
     - 0
     - 0.2
     - 0.1
     - 0.2
     - 0.1

The gain rests on CFTA1's NMOS sinks, which carry three quarters of its variance in both ranges, and on its PMOS self-cascodes. The pole rests on the shared vbn diode, which moves all three CFTAs together, and on the three follower mirrors. Q rests on CFTA1's follower mirror, CFTA2's NMOS sinks through γn2², and the two tails. The pairs' own offsets do not appear, since a pair's gm depends on its tail and not on its offset.

Agreement with the mismatch run
-------------------------------

The sums are compared with the sigma of the 30 fixed-seed samples of ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --schematic`` on commit ab68bee, the same schematic as the steps. Since the draws follow the device order in the netlist, designs are compared by this sigma and not sample by sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sum of the stepped devices
     - Sigma of 30 samples
     - Spread of 30 samples
   * - LP gain, wide
     - 0.117 dB
     - 0.116 dB
     - -0.28 to 0.19 dB
   * - LP gain, narrow
     - 0.227 dB
     - 0.221 dB
     - -0.42 to 0.47 dB
   * - LP pole, wide
     - 2.7%
     - 3.8%
     - 7.12 to 8.25 MHz
   * - LP pole, narrow
     - 5.4%
     - 7.2%
     - 1.63 to 2.12 MHz
   * - BP Q, wide
     - 2.7%
     - 3.0%
     - 0.89 to 1.01
   * - BP Q, narrow
     - 4.7%
     - 5.1%
     - 0.82 to 1.00

The account matches the gain within the uncertainty of a 30-sample sigma, about 13%, and gives 79% of the Q variance wide and 87% narrow. It gives about half of the pole's variance. The tail cascodes were stepped in a separate set of runs and move the figures by at most 0.06% per sigma, so they do not explain the rest. Part of it is the bench's own reference sink, whose two mirror devices of 8 um² the mismatch run samples as well. Each moves the pole by 2.3% wide and 2.8% narrow per 3 mV, 1.5% and 1.8% at one sigma together, and that part belongs to the reference at iref and not to the filter. With it the sums reach 3.1% wide and 5.7% narrow. The current-factor and length terms of the mismatch model were not stepped and are the likeliest remainder.

On this schematic two of the 30 samples put the narrow Q below its window, at 0.819 at worst. The rows run on the extracted core, whose wiring lifts the narrow Q from 0.921 to 0.954 at typical, and there the 30 samples of the signoff run hold it, down to 0.860, as the README records. The extracted netlist orders its devices differently, so its samples are other draws.

The narrow range is worse in every figure because the NMOS units run at gm/Id of 20 instead of 12, so the same threshold sigma moves 1.7 times more current. The pole's spread under mismatch adds to its spread over the corners. When the samples are drawn at slow as well, the wide pole falls to 5.64 MHz and the narrow pole to 1.30 MHz on the extracted core, below their windows, and "Pole and Q under mismatch" among the attempts keeps them at closing that.
