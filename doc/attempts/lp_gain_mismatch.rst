LP gain under mismatch
======================

The rows lp_gain_wide_mismatch and lp_gain_narrow_mismatch hold the LP gain at a tenth of the pole within 1 dB in each of 30 fixed-seed mismatch samples at the typical corner. The DC gain is α3 γn1/γp1, so it rests on the ratios of the follower mirrors of CFTA3 and the output mirrors of CFTA1. In the narrow range these mirrors carry a quarter of the current, move into weak inversion, and turn a threshold offset into a larger current error. Each attempt below changed only the signal mirrors of the CFTA (the input and positive-side diodes of the follower, the pair loads, the feeds and diodes of the sinking halves, and every output copy) and was judged on the schematic with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt -j 6``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mirror devices
     - Wide range
     - Narrow range
     - Other effect
   * - 1
     - L = 0.2 um, 0.5 to 1.2 um2 each, sized for node poles above 300 MHz
     - -1.63 to 1.15 dB, 5 of 30 outside
     - -2.17 to 2.49 dB, 13 of 30 outside
     - Q 1.05 wide and 0.96 narrow at typical
   * - 1, later
     - as attempt 1, after the follower's bias source lost its cascode for the THD row (whole signoff run on commit af1fd74)
     - -2.01 to 1.45 dB, 6 of 30 outside
     - -3.10 to 3.03 dB, 14 of 30 outside
     - Q 1.08 wide and 0.97 narrow at typical
   * - 2
     - L = 0.28 um, W 1.4 times, area 2 times
     - -1.49 to 1.13 dB, 4 of 30 outside
     - -2.23 to 2.28 dB, 10 of 30 outside
     - wide Q rose to 1.12 at typical
   * - 3
     - L = 0.4 um, W 2 times, area 4 times
     - -1.10 to 0.82 dB, 1 of 30 outside
     - -1.59 to 1.71 dB, 7 of 30 outside
     - wide Q rose to 1.23 at typical, over the 1.2 limit
   * - 4
     - the restructured CFTA: CFTA1's feedback sums at iin so α3 leaves the gain, one mirror stage per output, NMOS sinks of 6 um2 at L = 1 um, PMOS self-cascodes (whole configuration at three corners, see below)
     - -0.29 to 0.25 dB at typical, -0.35 to 0.28 dB over the three corners, none outside
     - -0.52 to 0.57 dB at typical, -0.62 to 0.63 dB over the three corners, none outside
     - Q 1.01 wide and 0.95 narrow at typical

Attempt 1, later, was the design of the first transistor cut. That the spread widened when only a bias source changed shows that the DC offsets of the Ib sources, which set the pairs' operating points, count as much as the small-signal mirror ratios. Attempts 2 and 3 were not kept. Four times the area halved the spread of the wide range only in part and still left the narrow range far outside, while the larger gates lowered the node poles enough to push the wide Q over its limit. Meeting both rows needs mirror errors that do not grow in weak inversion, for instance mirrors held in strong inversion by a range-switched width, together with a Q budget that absorbs the slower nodes. That is a change of the CFTA's structure, and attempt 4 made it.

Attempt 4 is the design as it stands. It was first judged on the schematic before the core was drawn, in a revision whose commit the history does not keep. The figures in its row come from ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` on commit ab68bee, with the core drawn and extracted, which runs the 30 samples at each of the three corners. Both rows are met. The Matching document splits the remaining variance among the devices.
