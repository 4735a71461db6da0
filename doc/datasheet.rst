cuatro-biquad datasheet
=======================

cuatro-biquad is a current-mode baseband channel filter for the receive path of a duty-cycled radio, on IHP SG13G2 sg13_lv devices at 1.2 V. Three identical CFTAs and two grounded MIM capacitors form the single-input five-output universal biquad of "A new current tunable current input current output biquad using CFTAs". One input current gives low-pass, band-pass, inverted band-pass, high-pass, band-reject and all-pass output currents at once. The wide range puts the low-pass pole near 7.6 MHz and the narrow range near 1.8 MHz, both at a Q near 1. The filter is enabled for each burst and settles within a microsecond of the enable edge in the wide range.

Use
---

The mixer's output current enters iin, a low-impedance node held near fref. Each output is a high-impedance current source that expects the next stage's input held near fref. fref is the filter's signal ground near 0.6 V, and the next stage takes it as its reference. iref takes the radio's PTAT bias current. en high enables the filter, and wide selects the range. vddb feeds only the bias distributor and is joined to vdd outside the IP.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vddb
     - supply
     - bias distributor only, joined to vdd outside the IP
   * - en
     - input
     - high enables, low cuts every branch and parks every node
   * - wide
     - input
     - high selects the wide range, low the narrow range
   * - iref
     - current input
     - PTAT reference, 10 uA at 27 C, drawn out of the pin
   * - iin
     - current input
     - signal current, node near fref, with at most 0.5 pF of source capacitance returned to fref. Capacitance from iin to vss lifts Q more, and 0.5 pF to vss puts the wide Q over 1.2 at the fast corner
   * - fref
     - output
     - signal ground near 0.6 V, at most 10 pF outside
   * - ilp, ibp, ibpn, ihp, ibr, iap
     - current outputs
     - the six responses, each into a next stage held near fref

Operating conditions
--------------------

The filter is specified from 1.08 to 1.32 V and from 0 to 85 C, with iref scaled as 10 uA times T / 300.15 K. The rows run at three corners: typical (tt, 1.2 V, 27 C), slow (ss devices with the worst-case passives, 1.08 V, 0 C) and fast (ff devices with the best-case passives, 1.32 V, 85 C). The crossing configuration runs eight other pairings of process, supply, temperature and passives in every sign-off, and holds the pole and Q there to their windows less 3% at each edge ("Crossing runs").

The pole follows iref in both ranges, since the pairs run in weak inversion: 0.85% per percent of iref wide and 0.97% narrow at typical, from 9 to 11 uA (extracted, ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --at iref=9e-6,11e-6`` on commit 673f8e7). The radio's reference error reaches the pole at that rate. The iref pin sits at least 0.2 V above vss, what a cascoded NMOS sink needs, at every corner and crossing (row iref_headroom).

Source of each figure
---------------------

Every figure below names its source. Extracted means the drawn core's Magic extraction with the schematics of bias and fref_buffer, which are not drawn. The extraction is capacitance only, so no figure includes the wiring's resistance. Schematic means the one-CFTA bench, which stays schematic. Model means the Python model of "Behavioural model".

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - CI run
     - ``signoff run signoff/cuatro_biquad.toml`` inside ``.ci/run`` on a clean clone
     - 5a34184
   * - sample run
     - the 30 fixed-seed samples of the same command inside ``.ci/run`` on a clean clone
     - 24be2a0
   * - crossing run
     - ``signoff run signoff/crossings.toml``
     - cf632f9
   * - record runs
     - ``make records``, which runs the benches of records/records.toml with ``signoff sim``
     - 7c7ac4c

The samples draw in the order of the devices in the extracted netlist, so any change of the drawing draws new samples. The sample run's other figures equal those of the CI run to the digits given here.

The record runs predate the current lines, the load cascodes and the ideal reference sink, and were not made again on this revision. The figures and plots that name them describe the design of commit 7c7ac4c.

Ranges
------

.. list-table::
   :header-rows: 1

   * - Figure, typical
     - Wide
     - Narrow
     - Source
   * - LP pole (BP peak)
     - 7.60 MHz
     - 1.84 MHz
     - extracted, CI run
   * - BP Q
     - 1.04
     - 0.97
     - extracted, CI run
   * - LP gain at a tenth of the pole
     - 0.01 dB
     - 0.02 dB
     - extracted, CI run
   * - full-scale input
     - 10 uA
     - 2.5 uA
     - specification
   * - power, vdd and vddb together
     - 0.916 mW
     - 0.275 mW
     - extracted, CI run

The wide range raises every CFTA bias current about fivefold and moves the pole by 4.12 times at typical (extracted, CI run). The model bench of the same run puts the wide pole within 0.44% of the extracted core's at typical. response.png, from the record runs on commit 7c7ac4c, shows the LP, BP and HP magnitude of both ranges at the three corners, the extracted core in solid lines and the model dashed. The model leaves out the paths that set the LP stop band floor near -40 dB above about 30 MHz.

.. image:: response.png

Enable, wake-up and power-down
------------------------------

With en low, every branch of the bias distributor is open and every node of the CFTAs is parked: the PMOS gate lines and pair loads at vdd, the follower gate line, z and f at vss, the NMOS cascode line low and the PMOS cascode line high. No output cascode conducts, and an input current still present flows from f to vss. The distributor, the buffer and the parked CFTAs draw 0.83 uA at the fast corner (extracted, CI run). The six outputs together take 0.19 uA while each is held at 0.6 V with a 10 uA input (fast, extracted, CI run).

After the enable edge the distributor's currents settle first, and then the filter's nodes. The wake-up is the time from the enable edge until the LP output stays within 1% of its final value, with a DC input of full scale present.

.. list-table::
   :header-rows: 1

   * - Figure
     - Wide
     - Narrow
     - Source
   * - bias start, typical and slow
     - 307 ns, 341 ns
     - 353 ns, 646 ns
     - extracted, CI run
   * - wake-up, typical and slow
     - 0.29 us, 0.42 us
     - 1.12 us, 1.50 us
     - extracted, CI run
   * - wake-up, typical and slow
     - 0.30 us, 0.37 us
     - 0.99 us, 1.30 us
     - model, record runs
   * - wake-up with 10 pF on fref, slow
     - 0.42 us
     - 1.50 us
     - extracted, CI run

.. image:: wakeup.png

Each enable edge drives a current transient into the outputs while the nodes start or park. The bench enable_edges holds every output at its next-stage load with no input and reports the largest current at any output after each edge, and the time until every output stays within 1% of full scale (0.1 uA wide, 25 nA narrow) of its settled value. The table gives the durations of the record runs (extracted). Their peaks are withdrawn. A scratch run of ``signoff sim records/records.toml enable_edges --corner fast`` on commit 5bed12e (extracted, not kept) reached higher peaks than the record runs after three of the four edges, and typical and slow were not run again.

.. list-table::
   :header-rows: 1

   * - Edge and range
     - Duration, tt / slow / fast
   * - enable, wide
     - 298 / 354 / 246 ns
   * - enable, narrow
     - 1003 / 1360 / 651 ns
   * - disable, wide
     - 48 / 53 / 45 ns
   * - disable, narrow
     - 74 / 89 / 70 ns

The durations hold for a source returned to fref, as in the bench. Capacitance from iin to vss is charged through iin while fref rises from vss after the enable edge, and it lengthens the narrow enable transient. A second such run with the bench's 0.3 pF moved to vss gave a narrow enable transient about a quarter longer than with it returned to fref.

A next stage that integrates its input should be reset or held for these times after each edge.

Results
-------

The table gives the specification's rows. The mismatch rows use 30 fixed-seed samples at typical, and every other row the three corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Source
   * - lp_pole_wide
     - 6.0 to 10.0 MHz
     - 7.60 MHz
     - 6.50 MHz slow, 8.83 MHz fast
     - extracted, CI run
   * - lp_pole_narrow
     - 1.5 to 2.5 MHz
     - 1.84 MHz
     - 1.66 MHz slow, 2.09 MHz fast
     - extracted, CI run
   * - bp_q_wide, bp_q_narrow
     - 0.85 to 1.2
     - 1.04, 0.97
     - 1.14 fast, 0.94 slow
     - extracted, CI run
   * - lp_gain_wide, lp_gain_narrow
     - within 1 dB
     - 0.01 dB, 0.02 dB
     - 0.01 dB
     - extracted, CI run
   * - lp_gain_wide_mismatch, lp_gain_narrow_mismatch
     - within 1 dB
     -
     - -0.32 to 0.23 dB, -0.57 to 0.41 dB
     - extracted, sample run
   * - function_tt, function: selectivity after enable
     - at least 18 dB
     - 25.9 dB
     - 23.7 dB fast
     - extracted, CI run
   * - lp_thd, 10 uA at 1 MHz, wide
     - at most 1%
     - 0.50%
     - 0.74% slow
     - extracted, CI run
   * - wakeup_wide, wakeup_narrow
     - 1 us, 3 us
     - 0.29 us, 1.12 us
     - 0.42 us, 1.50 us slow
     - extracted, CI run
   * - bias_start_wide, bias_start_narrow
     - 500 ns, 1500 ns
     - 307 ns, 353 ns
     - 341 ns, 646 ns slow
     - extracted, CI run
   * - buffer_pm
     - at least 45 degrees
     - 82.0 degrees
     - 81.4 degrees fast
     - extracted, CI run
   * - power_wide, power_narrow
     - 1.2 mW, 0.4 mW
     - 0.916 mW, 0.275 mW
     - typical only
     - extracted, CI run
   * - idd_off
     - at most 1 uA at fast
     -
     - 0.83 uA
     - extracted, CI run
   * - model_agreement, wide pole
     - within 5%
     - 0.44%
     - 0.60% fast
     - model against extracted, CI run
   * - noise (stretch), input-referred at 800 kHz, wide
     - at most 30 pA/rtHz
     - 15.5 pA/rtHz
     - 17.1 pA/rtHz fast
     - extracted, CI run, estimate from .noise
   * - pole_ratio (stretch)
     - 3.6 to 4.4
     - 4.12
     - 3.92 to 4.22
     - extracted, CI run

The noise figure is an estimate from ngspice's .noise analysis of the transistor filter, with the source's 1 MOhm and the next stage's loads noiseless. The model's own sum of its blocks' noise gave 10.9 pA/rtHz at typical in the record runs, since it leaves out the correlation through the shared bias lines.

The project's own rows hold the pole and Q with up to 0.5 pF from iin to fref, the wake-up with 10 pF on fref, the LP stop band under -35 dB from ten times the pole to 300 MHz, the LP offset without input (0.167 uA wide at fast, 0.072 uA narrow at slow), and the saturation margins of the one-CFTA bench (schematic). The README's results list them with their figures. No row holds capacitance from iin to vss. With the ac bench's 0.5 pF moved to vss, a scratch run of ``signoff sim signoff/cuatro_biquad.toml ac --corner fast --samples 0 --at source_cap=0.5p`` on commit 5bed12e (extracted, not kept) read the wide Q over 1.2.

Linearity and dynamic range
---------------------------

.. image:: thd_spectrum.png

thd_spectrum.png shows the LP output of the lp_thd row at typical, five periods of a 10 uA tone at 1 MHz (extracted, record runs). The bench thd_levels steps an in-band tone, 1 MHz wide and 500 kHz narrow, at typical (extracted, record runs). The wide range reaches 1% THD at 15.4 uA peak. The narrow range reaches it at 2.1 uA peak, under its full scale of 2.5 uA, where it gives 1.41%. The specification holds the THD in the wide range only. With the model's LP noise bandwidth and the transistor noise density at 800 kHz, the wide range spans 46.3 dB from its noise floor to its 1% point. "Burst records and dynamic range" gives the sweep and the model's figures.

Spread under mismatch
---------------------

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at typical
     - Mean
     - Sigma over mean
     - Range
   * - pole wide
     - 7.60 MHz
     - 1.79%
     - 7.42 to 8.03 MHz
   * - pole narrow
     - 1.85 MHz
     - 3.26%
     - 1.75 to 2.03 MHz
   * - Q wide
     - 1.04
     - 2.18%
     - 1.00 to 1.08
   * - Q narrow
     - 0.97
     - 3.71%
     - 0.91 to 1.04
   * - LP gain wide
     -
     -
     - -0.32 to 0.23 dB
   * - LP gain narrow
     -
     -
     - -0.57 to 0.41 dB

These come from the ac bench's samples of the sample run on the extracted core, with the sigma as a share of the mean. The bench's reference sink is ideal, so the samples hold the filter's own spread only. ``make mismatch`` on commit d3e8b7c draws the same samples at slow and fast, where the 60 samples lie between 6.19 and 9.05 MHz wide and 1.523 and 2.200 MHz narrow, with Q from 0.934 to 1.175 wide and 0.872 to 1.060 narrow, all inside their windows. The LP offset under mismatch reaches 4.30 uA wide and 1.51 uA narrow, against stretch limits of 0.5 and 0.125 uA. spread.png shows the samples of the record runs on commit 7c7ac4c and was not drawn again.

.. image:: spread.png

Area
----

The drawn core measures 309.9 um by 263.1 um, 81,525 um² (core.area_um2 of ``signoff run signoff/core.toml`` on 34a6f75). The bias distributor and the buffer are not drawn and are not included.

.. image:: core_layout.png

Open items
----------

signoff/pending lists every figure not met. The pole moves 7.6 to 9.2% wide and 4.3 to 4.9% narrow from 1.08 to 1.32 V, against a budget of 3%, the narrow pole's sigma under mismatch is 3.26% against 2.5%, and at ss, 85 C, 1.08 V the copies' cascodes keep only a few mV over saturation. A source of 2 pF from iin to fref lifts the wide pole and Q over their windows, which is why the pin table allows 0.5 pF. The wiring's resistance is not accounted yet, and the narrow range's THD has no row.
