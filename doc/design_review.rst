Design review findings
======================

The plan was reviewed twice by reading and hand calculation, before any circuit existed. The table keeps every case that held for the plan, the fix that was built, and what covers it now. Severity is the review's own. A case marked open is listed in ``signoff/pending``. Figures in the table are from the schematic. The 2 pF case comes from ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --at source_cap=2p,5p``, the disabled current and the wake-up with 10 pF on fref from ``signoff run signoff/cuatro_biquad.toml`` on commit af1fd74, and the buffer's margins and fref range from plain ngspice runs of the buffer made while designing, which are not kept.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - LP THD above 1% with a 20 uA tail, since the CFTA1 pair carries the whole 10 uA input.
     - serious
     - Tail It of 30 uA wide and 7.5 uA narrow, pairs in deep weak inversion.
     - thd bench, row lp_thd at every corner.
   * - Both ranges could not be centred, because gm/Id rises as the current falls fourfold.
     - serious
     - Poles centred near 7.6 and 2.0 MHz. The narrow line current is 1.7 units against 7.7 wide (4.5 times), which offsets the pairs' lower effective gm/Id when wide. The pairs are cascoded from a diode above the tail, so their drains no longer follow the supply.
     - ac bench, rows lp_pole_wide, lp_pole_narrow and pole_ratio.
   * - f0 read at the LP -90 degree point is not the pole.
     - serious
     - f0 is the BP magnitude peak. The LP phase point is printed as a diagnostic only.
     - measure tests (a biquad with added delay reads back within 1%), ac rows.
   * - Excess phase of the mirror chain lifts Q to 1.26 to 1.5.
     - serious
     - Signal mirrors at L = 0.2 um with wide-swing cascode inputs, and Q centred by C2/C1 = 0.84 with C1 C2 held. Larger mirrors for the mismatch rows raise Q again, see the attempts on LP gain under mismatch.
     - ac rows bp_q_wide and bp_q_narrow.
   * - The bias start-up rows could not settle on the whole supply current.
     - serious
     - The distributor has its own supply pin vddb, and start-up is read on the vddb current alone.
     - startup bench, rows bias_start_wide and bias_start_narrow.
   * - Slow-corner wake-up closed only through arithmetic slips.
     - serious
     - C1 and C2 are grounded to fref by their bottom plates, so fref lifts n1 and n2 at enable and neither capacitor is charged.
     - wakeup bench, rows wakeup_wide and wakeup_narrow, fref_loop row buffer_pm.
   * - Parked gates leave the tails leaking at the fast corner.
     - serious
     - A minimum-length header in every CFTA and the buffer, and a switch in every distributor branch. The disabled current is about 0.64 uA at the fast corner, over the 0.3 uA budget and under the 1 uA limit, and most of it is the headers' off current.
     - supply bench, row idd_off.
   * - The noise budget counted one follower of three, and the bench load's noise.
     - minor
     - All three followers are budgeted and the bench loads are noiseless.
     - noise bench, stretch row noise.
   * - The iref pin had no headroom row, and a stacked cascode diode left it near 0.1 V at slow.
     - minor
     - Low-voltage cascode diode at iref.
     - every bench at the slow corner.
   * - A DC input drove f3 into a junction clamp at enable.
     - minor
     - The follower's common-gate line is parked at vss and its input diode stays a conducting path while disabled, so the input flows to vss near 0.35 V.
     - wakeup bench, which prints the extremes of v(iin).
   * - The input current while disabled went unseen.
     - minor
     - The datasheet states it, and the supply bench prints iin_off_ua.
     - supply bench.
   * - The fref buffer's level branch had no headroom row.
     - minor
     - Folded flipped-voltage follower, see below.
     - fref_loop and ac at the slow corner.
   * - Source capacitance at iin moves the pole. With Rf near 3 kOhm, 2 pF of source capacitance lags the damping loop.
     - serious
     - Confirmed: 2 pF gives a wide pole of 9.26 MHz and Q of 1.37 at typical. The pin table limits the source capacitance at iin to 0.5 pF, and own rows hold pole and Q at none and at 0.5 pF. A regulated follower input that lowers Rf is the fix for larger sources and is not built.
     - Own rows lp_pole_wide_source, lp_pole_narrow_source, bp_q_wide_source and bp_q_narrow_source; the 2 pF case is listed as open.
   * - fref is offered to the next stage but no bench loads it, and the buffer loop sees about 2 pF, not 17 pF.
     - serious
     - Confirmed for the load, which is strays only. The pin table limits the external load on fref to 10 pF, fref carries a 1.9 pF MIM of its own, and fref_loop runs with no external load and with 10 pF in both ranges. Own rows run the wake-up with 10 pF on fref.
     - fref_loop bench, row buffer_pm, own rows wakeup_wide_fref_load and wakeup_narrow_fref_load.
   * - A plain flipped-voltage follower cannot hold 0.60 V over the supply range.
     - serious
     - Folded flipped-voltage follower with a common-gate stage between the follower's drain and the output device's gate, sized so that every device keeps at least 0.11 V of saturation margin at the slow corner and fref stays between 0.57 and 0.65 V.
     - fref_loop and wakeup at every corner.
