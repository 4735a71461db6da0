Pole and Q under mismatch
=========================

The own rows lp_pole_wide_mismatch, lp_pole_narrow_mismatch, bp_q_wide_mismatch and bp_q_narrow_mismatch hold the LP pole and the BP Q within the specification's windows in each of 30 fixed-seed mismatch samples. They name no corners, so ``signoff run`` draws the samples at the typical corner, where all four rows are met, on the extracted core too (6.91 to 8.11 MHz wide, 1.56 to 2.05 MHz narrow, Q 0.96 to 1.10 and 0.86 to 1.11, in the signoff run that the README records). ``signoff sim`` with ``--corner tt,slow,fast`` draws them at all three corners, and the attempts below are judged there, since the samples at slow and fast show what a part at a corner does under mismatch. Every figure in the table is from the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Pole, 30 samples at each corner
     - Q, 30 samples at each corner
     - Kept
   * - 1
     - the restructured CFTA with 250 Ohm leads and C1 of eleven units and C2 of eight of 23.75 um, judged at typical only with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt``
     - typical only, narrow 1.66 to 2.19 MHz, none outside
     - typical only, wide 0.93 to 1.02, narrow 0.92 to 1.12, none outside
     - no, the leads set a floor under the LP stop band
   * - 2
     - 100 Ohm leads, C1 of twelve units and C2 of eight of 23.3 um, judged with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` on a revision before the core was drawn, whose commit the history does not keep
     - wide 7.10 to 8.14 MHz at typical, 5.78 to 6.74 at slow, 8.82 to 9.82 at fast, 3 of 90 outside. Narrow 1.64 to 2.07 MHz at typical, 1.35 to 1.77 at slow, 2.05 to 2.46 at fast, 8 of 90 outside
     - wide 0.90 to 1.17, none outside. Narrow 0.87 to 1.06 at typical and 0.835 at worst at slow, 1 of 90 outside
     - yes
   * - 3
     - as attempt 2, with the vbn diode xnline at L = 2 um and four times the area, judged with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow`` in a scratch copy
     - wide 5.58 to 6.40 MHz at typical, narrow 1.03 to 1.33 MHz, sigma 3.4% and 6.5% against 3.7% and 7.1%
     - wide 0.94 to 1.08, narrow 0.84 to 1.06 at typical
     - no, the longer diode runs another threshold than its copies, so the typical pole fell by a fifth wide and a third narrow

The design as it stands is attempt 2 with C1 and C2 re-centred on the extracted core, sixteen and ten units of 20.42 um. Over the 30 samples at each corner, ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` on commit ab68bee gives a wide pole of 6.91 to 8.11 MHz at typical, 5.64 to 6.73 MHz at slow and 8.58 to 9.76 MHz at fast, 3 of 90 outside, and a narrow pole of 1.56 to 2.05 MHz at typical, 1.30 to 1.74 MHz at slow and 1.96 to 2.45 MHz at fast, 8 of 90 outside. Q reads 0.90 to 1.19 wide with none outside, and 0.83 to 1.14 narrow with 2 of 90 outside at slow. At typical every sample lies inside both windows. At slow and fast the corner's own shift adds to the mismatch spread, and the samples cross the lower edge at slow in both ranges.

Analysis
--------

Over the locked corners and the source rows, the extracted core's pole spans a ratio of 1.51 wide (6.26 to 9.46 MHz) and 1.47 narrow (1.57 to 2.30 MHz) in ``signoff run signoff/cuatro_biquad.toml`` on commit ab68bee. Each window spans 1.67. The 30 samples reach about 2.3 sigma on either side, so the rows can hold at every corner only if 4.6 sigma fits into the ratio that is left, which needs a sigma under 2.1% wide and 2.8% narrow. The samples at typical give 3.5% and 6.6%.

The Matching document splits the pole's variance. Half of it is the vbn diode, which all three tails and Ib lines copy, and a third the follower mirrors xdn and xzn of the three CFTAs. Attempt 3 shows that the diode cannot simply be made longer, and at unchanged length a larger diode needs a larger line current. A four times lower variance needs four times the gate area in the diode, the follower mirrors and the tails together, at the same current. That lowers the follower's dn node pole from 173 MHz to about 45 MHz wide, which lifts Q over its limit, as the LP gain's attempts 2 and 3 showed for the mirrors of the first cut. A narrower spread over the corners needs a pole that follows the MIM corner, for instance a trimmed reference, which the specification does not provide for. The rows therefore stay open with their best figures in the pending list.

On the current design
---------------------

The current lines, the shared tail diode, the low-voltage cascode loads and the ideal reference sink changed every figure above. ``make mismatch``, which runs ``signoff sim records/mismatch.toml ac --corner slow,fast`` on the extracted core, on commit d3e8b7c reads a wide pole of 6.19 to 9.05 MHz, a narrow pole of 1.523 to 2.200 MHz, a wide Q of 0.934 to 1.175 and a narrow Q of 0.872 to 1.060 over the 60 samples at slow and fast. Every sample lies inside its window, so the rows lp_pole_wide_mismatch_corners, lp_pole_narrow_mismatch_corners, bp_q_wide_mismatch_corners and bp_q_narrow_mismatch_corners of that configuration are met. The narrowest margins are the narrow pole's 1.5% at slow and the narrow Q's 2.6% at slow. These rows run outside CI.
