Design review findings
======================

The plan was reviewed twice by reading and hand calculation before any circuit existed, and the drawn core once more. The table keeps every case that held for the plan, the fix that was built, and what covers it now. Severity is the review's own. A case marked open is listed in ``signoff/pending``. Figures in the table are from the schematic unless the run named is of the extracted core. The 2 pF case comes from ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --at source_cap=2p,5p`` on commit ab68bee, with the core extracted, the disabled current and the wake-up with 10 pF on fref from ``signoff run signoff/cuatro_biquad.toml`` on commit af1fd74, and the buffer's margins and fref range from plain ngspice runs of the buffer made while designing, which are not kept.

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
     - Poles centred near 7.6 and 2.0 MHz. The tail line runs 4.67 times narrow in the wide range, which offsets the pairs' lower gm/Id when wide. The pairs are not cascoded, so their drains follow the supply, see "Pole over supply and temperature".
     - ac bench, rows lp_pole_wide, lp_pole_narrow and pole_ratio.
   * - f0 read at the LP -90 degree point is not the pole.
     - serious
     - f0 is the BP magnitude peak. The LP phase point is printed as a diagnostic only.
     - measure tests (a biquad with added delay reads back within 1%), ac rows.
   * - Excess phase of the mirror chain lifts Q to 1.26 to 1.5.
     - serious
     - Q centred by C2/C1 = 5/8 with C1 C2 held, and the remaining lag taken as it is, see the node table of "Signal path and CFTA structure". Larger mirrors for the mismatch rows raise Q again, see the attempts on LP gain under mismatch.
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
     - A switch in every distributor branch and a header in the buffer. The CFTAs have no header since the restructure and park every PMOS gate at vdd instead. With the unused copies cut, ``signoff run signoff/cuatro_biquad.toml`` on commit ab68bee reads 0.63 uA at the fast corner, over the 0.3 uA budget and under the 1 uA limit.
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
     - The follower's common-gate line is parked at vss and its input diode stays a conducting path while disabled, so the input flows to vss through xparkf.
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
     - Confirmed: 2 pF gives a wide pole of 8.37 MHz and Q of 1.33 at typical. The pin table limits the source capacitance at iin to 0.5 pF, and own rows hold pole and Q at none and at 0.5 pF. A regulated follower input that lowers Rf is the fix for larger sources and is not built.
     - Own rows lp_pole_wide_source, lp_pole_narrow_source, bp_q_wide_source and bp_q_narrow_source; the 2 pF case is listed as open.
   * - fref is offered to the next stage but no bench loads it, and the buffer loop sees about 2 pF, not 17 pF.
     - serious
     - Confirmed for the load, which is strays only. The pin table limits the external load on fref to 10 pF, fref carries about 23 pF of NMOS gate of its own, and fref_loop runs with no external load and with 10 pF in both ranges. Own rows run the wake-up and the LP stop band with 10 pF on fref.
     - fref_loop bench, row buffer_pm, own rows wakeup_wide_fref_load, wakeup_narrow_fref_load, lp_stopband_wide and lp_stopband_narrow.
   * - A plain flipped-voltage follower cannot hold 0.60 V over the supply range.
     - serious
     - Folded flipped-voltage follower with a common-gate stage between the follower's drain and the output device's gate, sized so that every device keeps at least 0.11 V of saturation margin at the slow corner and fref stays between 0.57 and 0.65 V.
     - fref_loop and wakeup at every corner.

Review of the first transistor cut
----------------------------------

The first cut was reviewed from the signoff run on commit f37c8fb, the ac, burst and wakeup waveforms of that run, and operating points at slow and fast. The fixes below were built before the core was drawn. Each figure names the command that made it, on commit ab68bee with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The filter did not work under mismatch. Over 30 samples at typical the narrow LP gain spread over -3.10 to +3.03 dB and the narrow Q over 0.53 to 1.64.
     - serious
     - CFTA1's feedback sums at iin, so the LP gain is γn1/γp1 of CFTA1 alone, and every z output passes one mirror stage. ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` reads the gain within -0.35 to +0.28 dB wide and -0.62 to +0.63 dB narrow in all 90 samples of the three corners. The pole and Q hold their windows in the 30 samples at typical but not at slow, where the corner and the mismatch add, see the attempts on pole and Q under mismatch.
     - rows lp_gain_wide_mismatch and lp_gain_narrow_mismatch, own rows lp_pole_*_mismatch and bp_q_*_mismatch, the Matching document.
   * - The LP output carried 1.34 uA wide with no input at typical, and AP 3.1 uA at fast.
     - serious
     - Every PMOS source of the follower has a low-voltage cascode. The same command reads at most 0.080 uA wide and 0.078 uA narrow with no mismatch. Under mismatch the offset spreads to 4.03 uA wide and 1.42 uA narrow in ``signoff run signoff/cuatro_biquad.toml``, which the stretch rows list.
     - own rows lp_offset_wide and lp_offset_narrow at every corner, stretch rows lp_offset_*_mismatch.
   * - The disabled outputs took 122 uA from a next stage held at 0.6 V at fast.
     - serious
     - PMOS gates parked at vdd inside each CFTA, vbnc parked low and pcas high. ``signoff run signoff/cuatro_biquad.toml`` reads 0.22 uA at fast.
     - own row outputs_off on the disabled bench.
   * - At slow the pairs kept 8 to 12 mV over Vdsat and left saturation at ±10 uA, and the narrow biases scaled with the range.
     - serious
     - Bias levels that do not scale with the range, plain NMOS diodes with cascoded copies, and self-cascode PMOS mirrors. The one-CFTA bench, a schematic, reads at least 62 mV with no input and 42 mV at full scale, in both ranges at every corner, in ``signoff run signoff/cuatro_biquad.toml``.
     - own rows cfta_margin_wide, cfta_margin_narrow, cfta_saturation_wide and cfta_saturation_narrow on the cfta bench.
   * - The LP response rose to -23 dB at 80 MHz wide, because the capacitor currents return through fref.
     - serious
     - A 23 pF NMOS gate holds fref, and the capacitor leads are 100 Ohm. The ac command reads -36.6 dB or lower wide and -38.9 dB or lower narrow, with and without 10 pF on fref.
     - own rows lp_stopband_wide and lp_stopband_narrow.
   * - The narrow pole kept 4% to its window at slow and 0.3% at fast with 0.5 pF at iin, before extraction.
     - minor
     - C1 and C2 re-centred on the extracted core, with sixteen and ten units. Over the corners and the source rows the signoff run recorded in the README reads 6.26 to 9.46 MHz wide and 1.57 to 2.30 MHz narrow, margins of 4.3% and 5.4% wide and 4.5% and 8.0% narrow. The wide span of 1.51 leaves no placement with 5% at both edges, so the slow side keeps 4.3 to 4.5%.
     - rows lp_pole_wide, lp_pole_narrow and the source rows, on the extracted core.
   * - thd.sp put its delay in the damping slot of sin(), fref_loop.sp had an uncascoded reference sink, and xline had 3.4 um fingers against the 4 um unit.
     - minor
     - The tone starts at 1.1 us, every bench shares one cascoded reference sink, and every line device uses the unit finger.
     - thd, fref_loop and every bench.
   * - The wide power reached 1.355 mW at fast once the outputs were restructured, because unused copies tied to vss kept their PMOS halves on.
     - serious
     - Unused copies are tied to vdd with their NMOS cascode gate at vss. ``signoff sim signoff/cuatro_biquad.toml supply --corner fast --samples 0`` reads 1.184 mW at fast.
     - row power_wide.

Review of the changed structure
-------------------------------

The restructured signal path was reviewed by a reviewer who had no part in it and got only the specification, the architecture and the signal path and CFTA structure document. The review worked by node equations and hand calculation in numpy and ran no circuit. Its findings are below with the response. Where a finding rests on an assumed value that the transistors contradict, the row that measures it is named. Figures are from ``signoff run signoff/cuatro_biquad.toml`` on commit ab68bee, with the core extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With a unit five times larger wide than narrow, the hand model put the wide pole at 10.6 to 12.0 MHz at fast and the ratio near 4.8.
     - serious
     - Not confirmed. The model assumed gm/Id of 26 in both ranges. The pairs run at 27 wide and 30 narrow, and the transistors read 9.34 MHz wide at fast and a ratio of 4.00 to 4.11. The structure document now states the typical poles and why the ranges differ fivefold.
     - rows lp_pole_wide, lp_pole_narrow and pole_ratio at every corner.
   * - The excess-phase account left out the cg lines and the iin node, which together carry about 0.15 rad wide. Q is centred on them, and the 40-times rule is broken.
     - serious
     - Confirmed for the document. The node table and the lag sum now include both, and the document says that Q is centred with the lag by C2/C1 instead of the 40-times rule. The ac rows hold Q at every corner, with 0.5 pF at iin and under mismatch. The model, listed as open in the pending list, must carry these poles.
     - rows bp_q_wide, bp_q_narrow, the source rows and bp_q_*_mismatch.
   * - The 23 pF gate on fref doubles the charge at enable, so a 30 uA buffer would take 0.6 to 0.83 us to lift fref and the wide wake-up would fail.
     - serious
     - Not confirmed. The buffer's output device sources far more than its bias while fref is low, and the wake-up reads 0.36 us wide and 1.41 us narrow at slow, 0.37 us wide with 10 pF on fref. The fref_loop bench runs with the reservoir inside the buffer and 0 or 10 pF outside, at every corner.
     - rows wakeup_wide, wakeup_narrow, their fref_load rows and buffer_pm.
   * - The start-up device of the vbnc replica could conduct for the whole disabled time.
     - serious
     - Not confirmed. Its branch is opened by the distributor's enable switch and its gate vbn is parked low. The structure document now says so. The disabled current reads 0.63 uA at fast with everything parked.
     - row idd_off, the startup bench, and the planted fault vbnc_start_missing.
   * - The tail cascode on vbnc cannot be in saturation at slow, so the tail current rests on its drain voltage.
     - minor
     - Confirmed and kept. The tail cascode runs in its linear region at slow by design, and the document says so. The pole rows measure the resulting tail current at every corner. The saturation rows leave this device out.
     - rows lp_pole_wide and lp_pole_narrow at slow, the Matching document.
   * - Without series switches in the CFTAs, parking alone must hold the leakage, and cut copies hold 1.32 V across two off devices.
     - minor
     - Confirmed as a budget change. The whole filter draws 0.63 uA disabled at fast, over the architecture's 0.3 uA budget and under the 1 uA limit.
     - row idd_off at fast.
   * - About 1 pF of source capacitance at iin pushes wide Q over 1.2.
     - minor
     - Known. The pin table allows 0.5 pF, and the own rows hold pole and Q at 0.5 pF. The regulated input that lowers Rf is listed as open.
     - source rows, pending item iin_source_2pf.
   * - f2 must sink the whole input at the enable edge, and the follower cuts off until its Ib line is up.
     - minor
     - Not confirmed as a row miss. The wakeup bench applies the DC input before enable and reads 0.36 us wide and 1.41 us narrow at slow.
     - rows wakeup_wide and wakeup_narrow.
   * - Saturation at ±10 uA cannot hold narrow, where It is 7.4 uA and Ib 4.9 uA.
     - minor
     - Confirmed for the document, which now states full scale as ±10 uA wide and ±2.5 uA narrow, as the cfta bench uses.
     - rows cfta_saturation_wide and cfta_saturation_narrow.
   * - The current budget, the model's equations, the tie of CFTA3's x outputs and the count of lead zeros were stale or missing.
     - minor
     - The document now ties CFTA3's x outputs to vss and names both zeros, near 155 and 260 MHz. The model, listed as open, must follow the new node equations. The budget is measured. With the cut copies, ``signoff sim signoff/cuatro_biquad.toml supply --corner fast --samples 0`` reads 1.18 mW wide at fast, and the signoff run of the drawn core 0.85 mW at typical.
     - rows power_wide and power_narrow, pending item model_bench.

Review of the drawn core and the whole operating range
------------------------------------------------------

The drawn core was reviewed with scratch runs of its extraction across the supply, temperature, process and mismatch, and the plan's section on the whole operating range was written from it. The rows below give each finding that this revision answers, with the row or run that covers it now. Figures are from the CI run on commit 5a34184 that the README records, with the core extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The pole follows the supply, 7.22 to 8.17 MHz from 1.08 to 1.32 V at typical, and ss at 85 C and 1.08 V puts the wide pole at 5.92 MHz, under its window (finding 22).
     - serious
     - "Pole over supply and temperature" splits the term: the pairs' output conductance, whose drain follows vdd through the diode loads, gives about two thirds and the copies' ratio a third. The loads and every copy became low-voltage cascode mirrors on their own line pcasl, which removes the copies' part and lifts the pair's drain margin at ss, 85 C, 1.08 V to above 50 mV. The ratio falls from 1.13 to about 1.09 wide and 1.05 narrow, still over 1.03, and the three attempts in "Pole over supply" show that only a cascoded pair would meet it, which 1.08 V cannot hold. The temperature term is within 1.8% at every process.
     - rows supply_ratio_wide and supply_ratio_narrow (pending), the crossing rows of ``signoff/crossings.toml``.
   * - The tails follow the vss drop under each CFTA, since vbn reaches them as a voltage (finding 24).
     - serious
     - Bias reaches each CFTA as a current into its own line diode beside its copies, and the tails of CFTA1 and CFTA2 share one diode drawn between them. The wiring account of the vss returns is not built yet.
     - the structure document, layout/core.py, pending item wiring_account.
   * - The narrow pole under mismatch, sigma 3.3% wide and 5.9% narrow, a third to a half of it the vbn diode of 4 um2 (finding 27).
     - serious
     - The shared tail diode has 48 um2, and the bench's reference sink no longer takes draws. The pole's sigma is held by rows, see the pending list and "Pole spread under mismatch".
     - rows lp_pole_wide_sigma and lp_pole_narrow_sigma, the mismatch rows at slow and fast in records/mismatch.toml.
   * - At slow the ac, fref_loop and noise decks reached their operating point only through ngspice's transient fallback (finding 31).
     - minor
     - The node is CFTA3's pair, whose tail is cut, so its drains and the copies they drive carry no current and gmin and source stepping fail on them. ``make nodeset`` writes benches/operating_point.inc and its copy for the fref_loop deck's names from a direct operating point at slow. Against the transient fallback's state at slow, every labelled net that carries current agrees within 0.004 mV; only CFTA3's pair nodes, which carry no current, differ, by up to 0.1 V.
     - the ac, pole_supply, fref_loop and noise decks converge directly at tt, slow and fast.
   * - Stale records: the review table said the pairs are cascoded, C2/C1 is 0.84 and f3 parks near 0.35 V, bias.spice gave the unit 5.6 uA, no document said the extraction is capacitance only, and the narrow range has no THD row (finding 33).
     - minor
     - The table and bias.spice are true to the cells, the README and datasheet say that the extraction is capacitance only, and measure/wakeup.py fails a record whose final LP level lies outside the LP gain window of its DC input. The narrow THD row belongs with the source and load rows and is listed as not built.
     - tests of measure/wakeup.py, pending item narrow_thd.
   * - The bench's reference sink took mismatch draws, about 1.7% on iref (finding 34).
     - minor
     - The sink is an ideal current source that fades within the last 50 mV above vss, and a row holds the iref pin 0.2 V above ground, what a cascoded NMOS sink needs. The pole follows iref by 0.85% per percent wide and 0.97% narrow (``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --at iref=9e-6,11e-6`` on commit 673f8e7), which the datasheet gives.
     - row iref_headroom at slow and at ss_hot_low.
   * - The pin tables gave iin's 0.5 pF no return node, though every bench returns it to fref.
     - minor
     - The pin tables name fref as its return and warn that capacitance to vss lifts Q more.
     - source rows, to fref only.

Review of the current lines and the load cascodes
-------------------------------------------------

The changed plan, the current lines, the shared tail diode and the low-voltage cascode loads on the Ib cascodes' line pcas, was given with the specification alone to a reviewer who had no part in it. The review worked by hand calculation, short numpy scripts and ngspice test circuits of its own with the kit's devices, and did not see the netlists. Its findings and the response are below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - One pcas line cannot bias both the Ib cascodes and the load cascodes, which run six times denser, so every load's lower device sits in its linear region (35 mV against a Vdsat of 248 mV at ss, 85 C, 1.08 V wide).
     - serious
     - Confirmed: on the extracted core with the loads on pcas the wide Q read 1.20 at typical and 1.40 at fast. The loads and copies now have their own line pcasl, a drop of 0.2 V wide and 0.14 V narrow over a replica of their cascodes. The load diodes' cascodes may enter their linear region at fast, and the margin rows leave them out.
     - rows cfta_margin_wide and cfta_margin_narrow at every corner and crossing, "Copy cascodes when hot at low supply".
   * - The pair's drain node d1 falls far under the 40-times rule, to 115 to 138 MHz wide with the best line.
     - serious
     - Confirmed in size and kept: the injection runs of the structure document read 112 MHz wide and 48.8 MHz narrow at typical, against 123 and 48.2 MHz for the self-cascode loads before. Q is centred with this lag by C2/C1, as before, and the Q rows hold at every corner and crossing.
     - rows bp_q_wide, bp_q_narrow, the source rows and the crossing rows.
   * - A diode-loaded pair cannot meet the 1.03 supply budget, since d1 sits a Vsg under vdd.
     - serious
     - Confirmed, see the first row of the previous table and "Pole over supply".
     - rows supply_ratio_wide and supply_ratio_narrow (pending).
   * - A cascoded tail does not fit under the pair at ss and 1.08 V.
     - serious
     - Known and kept: the tail cascode runs in its linear region by design, as the structure document says, and the tail current is measured by the pole rows.
     - rows lp_pole_wide and lp_pole_narrow at every corner and crossing.
   * - With 2.7% from the follower mirrors and tails, the pole's sigma cannot reach 2.5% wide.
     - serious
     - Confirmed on the samples, see "Pole spread under mismatch".
     - rows lp_pole_wide_sigma and lp_pole_narrow_sigma (pending).
   * - The CI time overruns with eleven crossing cases and the supply rows on a 110 s ac deck.
     - serious
     - The ac deck sweeps only the bands that its figures read and starts from the nodeset, so a run takes 7 to 9 s here instead of 43 to 90 s. The README gives CI's measured time.
     - the CI run recorded in the README.
   * - The lines scale by five, not four, so Ib narrow or wide differs from the plan's 20 and 5 uA.
     - minor
     - Not taken. The wide Ib is 24 uA at typical, which the active power row covers at 0.92 mW, and the tail line scales 4.67 times so that both ranges centre in their windows.
     - rows power_wide and power_narrow, the pole rows.
