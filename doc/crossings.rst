Crossing runs
=============

The locked corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The filter does not follow that pairing everywhere. The PTAT reference raises every bias current by 31% from 0 to 85 C, so a CFTA has the least headroom when it is hot at low supply, not when it is cold. Each X output of a CFTA subtracts an NMOS copy from a PMOS one, so a process that skews the two device types moves the outputs' balance. The pole is set by weak-inversion gm over C1 and C2, and gm follows the reference rather than the process, so the MIM corner moves the pole on its own. The crossings below test these cases. Each block's shortest bench, and the one-CFTA bench of the saturation rows, is run once at each crossing, and CI runs them all.

Cases
-----

In every case the reference is PTAT, iref = 10 uA · T / 300.15 K with T in kelvin, as at the locked corners. The kit's model library holds the skewed corners (its sf is slow NMOS with fast PMOS, and fs the reverse), so both are run. The two cases of passives against transistors keep the supply and temperature of the locked corner of the same process, so only the resistor and MIM corners differ from it.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Resistors and MIM
     - Supply
     - Temperature
     - iref
   * - ss_cold_high
     - ss
     - wcs
     - 1.32 V
     - 0 C
     - 9.100 uA
   * - ss_hot_low
     - ss
     - wcs
     - 1.08 V
     - 85 C
     - 11.932 uA
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - 11.932 uA
   * - ff_cold_high
     - ff
     - bcs
     - 1.32 V
     - 0 C
     - 9.100 uA
   * - sf
     - sf
     - typical
     - 1.2 V
     - 27 C
     - 10.000 uA
   * - fs
     - fs
     - typical
     - 1.2 V
     - 27 C
     - 10.000 uA
   * - ss_fast_passives
     - ss
     - bcs
     - 1.08 V
     - 0 C
     - 9.100 uA
   * - ff_slow_passives
     - ff
     - wcs
     - 1.32 V
     - 85 C
     - 11.932 uA

Benches and rows
----------------

The core is judged on the ac bench, the bias distributor on the startup bench, the fref buffer on the fref_loop bench and the CFTA's headroom on the one-CFTA bench, all as in ``signoff/cuatro_biquad.toml``. The ac bench gives the pole (BP magnitude peak), Q, the LP gain at a tenth of the pole, the largest LP gain from ten times the pole to 300 MHz with nothing on fref, and the LP output with no input, in both ranges. The startup bench gives the time from the enable edge until the vddb current is within 1% of final. The fref_loop bench gives the smallest phase margin of four loops (both ranges, with none and 10 pF on fref).

``signoff/crossings.toml`` is a configuration of kind models with its own corners and rows. It does not include the locked limits file, and it has no mismatch, source capacitance or fref load sweeps. The pole and Q rows hold their figures 3% inside each edge of the specification's windows, so that a crossing leaves room for mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
   * - lp_pole_wide
     - 6.18 to 9.71 MHz
   * - lp_pole_narrow
     - 1.545 to 2.427 MHz
   * - bp_q_wide, bp_q_narrow
     - 0.8755 to 1.165

The LP gain, stop band and offset rows, the bias start-up rows and the buffer's phase margin keep the specification's limits. The saturation margins of the one-CFTA bench (cfta_margin_wide, cfta_margin_narrow, cfta_saturation_wide, cfta_saturation_narrow) keep the limits of the sign-off configuration, and the iref pin's headroom over the 0.2 V of a cascoded NMOS sink is held at ss_hot_low, the crossing with the lowest supply and the largest reference. The core is simulated extracted from its layout, as in the sign-off configuration, and bias, fref_buffer and the one-CFTA bench from their schematics.

Running
-------

``make signoff``, which ``make test`` and CI call, runs ``signoff run signoff/crossings.toml`` after the other two configurations. The figures are written to ``build/signoff/crossings/spec/values.csv`` and ``table.md``, and each run's deck and log to ``build/signoff/crossings/spec/BENCH/CASE``. The rows that the circuit misses today are listed in ``signoff/pending``.

Results
-------

The figures below come from ``signoff run crossings/crossings.toml -j 3`` on commit ab68bee, when the configuration still lay in ``crossings/`` and held the specification's windows, with the core extracted from its layout and bias and fref_buffer as schematics. The run's report labels every row as met or missed on the schematic, though each run's cells.spice holds the extracted core. The missed figure is in bold.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - sf
     - fs
     - ss_fast_passives
     - ff_slow_passives
   * - LP pole, wide (MHz)
     - 6.0 to 10.0
     - 7.24
     - **5.92**
     - 8.31
     - 9.66
     - 7.83
     - 7.62
     - 7.87
     - 7.54
   * - LP pole, narrow (MHz)
     - 1.5 to 2.5
     - 1.77
     - 1.56
     - 2.08
     - 2.28
     - 1.92
     - 1.86
     - 1.96
     - 1.84
   * - BP Q, wide
     - 0.85 to 1.2
     - 0.974
     - 0.942
     - 1.062
     - 1.120
     - 1.022
     - 1.002
     - 1.041
     - 0.988
   * - BP Q, narrow
     - 0.85 to 1.2
     - 0.938
     - 0.927
     - 0.982
     - 0.996
     - 0.960
     - 0.949
     - 0.967
     - 0.948
   * - LP gain, wide (dB)
     - -1 to 1
     - -0.03
     - -0.08
     - -0.05
     - -0.02
     - -0.03
     - -0.04
     - -0.04
     - -0.03
   * - LP gain, narrow (dB)
     - -1 to 1
     - 0.00
     - -0.01
     - -0.01
     - 0.01
     - -0.00
     - 0.00
     - -0.00
     - -0.00
   * - LP stop band, wide (dB)
     - at most -35
     - -37.0
     - -36.6
     - -39.0
     - -39.0
     - -37.8
     - -38.0
     - -38.2
     - -37.7
   * - LP stop band, narrow (dB)
     - at most -35
     - -39.3
     - -39.4
     - -39.6
     - -39.6
     - -39.4
     - -39.5
     - -39.4
     - -39.5
   * - LP offset, wide (uA)
     - at most 0.5
     - 0.064
     - 0.000
     - 0.012
     - 0.137
     - 0.088
     - 0.039
     - 0.032
     - 0.061
   * - LP offset, narrow (uA)
     - at most 0.125
     - 0.025
     - 0.057
     - 0.094
     - 0.012
     - 0.026
     - 0.045
     - 0.004
     - 0.080
   * - Pole ratio (stretch)
     - 3.6 to 4.4
     - 4.09
     - 3.80
     - 3.99
     - 4.23
     - 4.07
     - 4.11
     - 4.02
     - 4.09
   * - Bias start-up, wide (ns)
     - at most 500
     - 140
     - 106
     - 113
     - 109
     - 106
     - 88
     - 162
     - 112
   * - Bias start-up, narrow (ns)
     - at most 1500
     - 477
     - 196
     - 116
     - 230
     - 277
     - 287
     - 497
     - 117
   * - Buffer phase margin (deg)
     - at least 45
     - 81.6
     - 84.6
     - 82.8
     - 79.8
     - 82.3
     - 81.7
     - 82.2
     - 82.6

The skewed corners and both cases of passives against transistors meet every row. The bias distributor starts and the buffer stays stable in every case. The narrow-range start-up is slowest with slow transistors at 0 C, and stays well inside its limit.

The run's verdict was SIGNOFF FAIL, and its spec check failed on the missed row below alone. In several cases the operating point of the extracted core converged only through ngspice's transient fallback, which signoff notes, and the figures of those cases agree with those of the neighbouring cases.

Runs in CI
----------

``signoff sim signoff/crossings.toml ac startup fref_loop cfta -j 2``, on the files of commit 2df99db with the ideal bench sink, reads the wide pole at 5.92 MHz at ss_hot_low against the narrowed window's 6.18 MHz, and 9.53 MHz at ff_cold_high against 9.71 MHz. The narrow pole spans 1.558 to 2.249 MHz and Q 0.927 to 1.120, inside their narrowed windows. The iref pin keeps 233 mV over 0.2 V at ss_hot_low. The one-CFTA bench misses three rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Case and device
   * - cfta_margin_wide
     - at least 50 mV
     - -31.8 mV and 47.1 mV
     - ss_hot_low at xinsrcc, ss_fast_passives at xinsrc
   * - cfta_margin_narrow
     - at least 50 mV
     - 43.6 mV
     - ss_fast_passives at xinsrc
   * - cfta_saturation_wide
     - at least 0 mV
     - -54.6 mV
     - ss_hot_low at xzpc

These rows and lp_pole_wide stand in ``signoff/pending`` until the circuit change for the supply and the hot low-supply case is adopted.

Missed cases
------------

At the specification's windows, only ss_hot_low misses a row, lp_pole_wide, at 5.92 MHz on the extracted core. The schematic, which has carried no wire loads since the core was drawn, reads 6.02 MHz in ``signoff sim crossings/crossings.toml ac --corner ss_hot_low --schematic --samples 0 -j 1`` on commit ab68bee. The circuit was left as it is, and the case stays listed in the pending list as crossing_pole_hot_low. "Pole when hot at low supply" records three attempts at it.

The reading of the cause is a loss of headroom in the wide range when hot at low supply. Two further runs on commit ab68bee support it. ``signoff sim crossings/crossings.toml ac --corner ss_hot_low --at vdd=1.2 --out build/diagnose/ac_ss_hot_1v2 -j 1`` gives a wide pole of 6.52 MHz on the extracted core, so the same process and temperature pass at 1.2 V. ``signoff sim signoff/cuatro_biquad.toml cfta --corner slow --samples 0 --at temp=85 --at iref=11.932e-6 --out build/diagnose/cfta_slow_hot -j 1`` puts a CFTA on its own bench at the conditions of ss_hot_low. In the wide range with no input, the low-voltage PMOS cascodes of the ib sources at f, z, zc1 and zc2 (xinsrcc, xzpc, xzc1pc, xzc2pc) sit 26 to 32 mV below their saturation voltage, and the pairs sit at the edge (vds 133 mV against 134 mV). The same bench gives a smallest margin of 77 mV at the locked slow corner, which is cold, in the signoff run recorded in the README, and 64 mV at the conditions of ss_hot_low with ``--at vdd=1.2`` added. The reference current and the thermal voltage both rise with temperature, so the saturation voltage of these weak and moderate inversion devices grows while 1.08 V leaves no room for it. The narrow range carries less current, keeps 57 mV of margin and meets its pole, though 1.56 MHz is its lowest on the extracted core. The locked corners do not cover this case, since the slow corner is cold and the fast corner has 1.32 V.

The attempts showed that the cascodes are not what lowers the pole. With the pcas drop shortened until the cascodes sit in saturation, the pole stays at 5.93 MHz. With only the core raised to 1.2 V it returns to 6.49 MHz. The loss follows the pairs, which sit at the edge of saturation. Their output conductance rises from 41 uS at 1.2 V to 52 uS at 1.08 V while their gm moves by 1.4%, and that conductance loads the pair loads at d1 and d2. d1 sits a load voltage under vdd, so no level of the distributor reaches it. These figures come from plain ngspice runs on copies of the crossing decks, which are not kept.
