Pole spread under mismatch
==========================

The own rows lp_pole_wide_sigma and lp_pole_narrow_sigma hold the pole's sigma over mean, over the 30 fixed-seed samples at typical, to at most 2.5%, the plan's budget that leaves the corners, the crossings and about 2.8 sigma each side inside the windows. On commit d15b6a5 the pole's sigma was 3.3% wide and 5.9% narrow, and a third to a half of it came from the one vbn diode of 4 um² that set every tail.

The first two attempts were judged on the schematic with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --schematic`` in a working copy of the current lines, with the self-cascode loads of commit d15b6a5. The third is the design as it stands, in ``signoff run signoff/cuatro_biquad.toml`` inside ``.ci/run`` on a clean clone of commit 5a34184, with the core extracted. In all three the bench's reference sink is ideal, so it takes no draws.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Sigma, wide and narrow
     - Kept
   * - 1
     - bias as currents into a line diode in each CFTA, the tails of CFTA1 and CFTA2 on one shared diode of six units of 4 um by 2 um (48 um²) with tails of the same size
     - 2.07% and 4.13%
     - yes
   * - 2
     - as attempt 1 with the follower mirrors xdn, xzn, xzc1n and xzc2n 1.5 times wider at the same length
     - 2.11% and 4.12%
     - no, no gain within the 13% uncertainty of a 30-sample sigma
   * - 3
     - attempt 1 with the low-voltage cascode loads on pcasl and the tail line at 4.67 times narrow in the wide range
     - 1.94% and 3.58%
     - yes

The wide row is met. The narrow row stays in the pending list. The same command on a clean clone of commit 24be2a0 reads 1.79% and 3.26%, since the samples draw in the order of the devices in the extracted netlist and that commit's drawing of the capacitor array reorders them.

Analysis
--------

The narrow range runs every NMOS unit at a gm/Id near 20 against 12 wide, so one threshold sigma moves 1.7 times more current. The shared tail diode's 0.56 mV of threshold sigma alone moves the narrow pole by about 1.2%, and each follower mirror of 8 um² by about 1.4% on the pole through its α. Bringing the narrow sigma to 2.5% needs about twice the gate area in the follower mirrors and the NMOS sinks. That halves the dn and nd node poles, today 81 and 98 MHz narrow at typical, and their lag lifts Q at the fast corner, where the wide Q already reads 1.14 on the extracted core. Attempt 2 shows that the follower mirrors alone give nothing measurable, so the area would have to grow in every mirror at once. The row therefore stays open with its best figure.
