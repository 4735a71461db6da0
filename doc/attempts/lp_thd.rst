LP THD at the slow corner
=========================

The row lp_thd holds the LP THD at or below 1% for a 10 uA peak input at 1 MHz in the wide range, at every corner. The slow corner (ss, 1.08 V, 0 C) is the hard case, because every stack has the least headroom there. Every figure is from the schematic. Each attempt was judged with ``signoff sim signoff/cuatro_biquad.toml thd --corner slow --samples 0``, or by a whole ``signoff run`` where the table says so.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - THD at slow
     - Kept
   * - 1
     - the first cut with uncascoded pairs, tail cascode on fref (whole signoff run of the working tree, before the changes below were committed)
     - 2.89%
     - no
   * - 2
     - pair cascodes from a diode above the tail, pair-side PMOS mirrors twice as wide
     - 1.02%, and 1.09% in the whole signoff run (HD2 0.70%, HD3 0.81%)
     - yes
   * - 3
     - PMOS mirror drains moved to 0.18 V below the rail
     - 1.45%, since the PMOS mirrors left saturation
     - no
   * - 4
     - the follower's bias source uncascoded, so f keeps its swing
     - 0.90%, with 0.58% at typical and 0.35% at fast
     - yes

Attempt 4 meets the row at the three corners.
