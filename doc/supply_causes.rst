Pole over supply and temperature
================================

The LP pole is gm over C, and the pairs' gm follows the PTAT reference, so neither the supply nor the temperature should move it. On commit d15b6a5 it still moved 13% from 1.08 to 1.32 V at typical. This document splits that term by block and by device group, names the causes, and gives the terms of the structure that replaced the pair loads.

Method
------

The account was run with plain ngspice on scratch copies of the schematic cells of commit d15b6a5, outside signoff. These scratch decks are not kept. Each deck instantiates bias, core and fref_buffer with a supply of their own, the bench's reference sink on a fourth, and the bench's source and next-stage loads. The pole is the BP magnitude peak of an ac sweep from 1 to 40 MHz wide and 0.2 to 10 MHz narrow at 100 points a decade, read by the project's measure code. One supply at a time steps from 1.08 to 1.32 V while the others stay at 1.2 V.

Inside the core, the copies of cells/cfta.spice split vdd into three nets. The Ib group holds xpdiode, xrepsrc, xinsrc, xzp, xzc1p and xzc2p. The γ group holds the pair loads, the feeds and the PMOS halves of the five x outputs, so a load and its copies always step together. Everything else stays on the core's own vdd. A last step leaves every supply at 1.2 V and moves only the pairs' drains, by a 0 V source between each pair device and its load stepped to ±0.12 V, which changes the pair's Vds by the same amount as the γ group's step.

Results
-------

Each figure is the pole at 1.32 V over the pole at 1.08 V, less one, with the iref of the temperature. The pair column is the pair's drain alone stepped by 0.24 V, and the copies column is the γ group less the pair column.

.. list-table::
   :header-rows: 1

   * - Case
     - Pole at 1.2 V (MHz)
     - All
     - Core
     - Bias
     - Buffer
     - Ib group
     - γ group
     - Pair Vds
     - Copies
   * - tt, 27 C, wide
     - 7.83
     - +13.0%
     - +11.7%
     - +1.2%
     - -0.1%
     - -0.6%
     - +12.3%
     - +8.3%
     - +4.0%
   * - tt, 27 C, narrow
     - 1.917
     - +9.8%
     - +8.2%
     - +1.6%
     - -0.1%
     - -1.2%
     - +9.0%
     - +4.8%
     - +4.2%
   * - ss, 85 C, wide
     - 6.62
     - +17.3%
     - +16.7%
     - +1.2%
     - -0.2%
     - -0.3%
     - +17.1%
     - +12.3%
     - +4.8%
   * - ss, 85 C, narrow
     - 1.679
     - +11.4%
     - +10.0%
     - +1.4%
     - -0.2%
     - -0.6%
     - +10.5%
     - +6.3%
     - +4.3%
   * - ss, 0 C, wide
     - 6.90
     - +13.8%
     - +12.2%
     - +1.4%
     - 0.0%
     - -0.6%
     - +12.8%
     - +8.1%
     - +4.6%
   * - ss, 0 C, narrow
     - 1.714
     - +11.4%
     - +9.3%
     - +1.7%
     - +0.1%
     - -1.3%
     - +10.2%
     - +5.2%
     - +5.1%
   * - ff, 85 C, wide
     - 9.03
     - +12.4%
     - +11.3%
     - +1.1%
     - -0.2%
     - -0.6%
     - +11.9%
     - +8.5%
     - +3.4%
   * - ff, 85 C, narrow
     - 2.232
     - +9.0%
     - +7.8%
     - +1.2%
     - -0.1%
     - -0.9%
     - +8.5%
     - +5.2%
     - +3.4%

The bench's reference sink on its own supply moved the pole by less than 0.01% in every case.

Causes
------

Both suspected causes are real, and the pair is the larger one. The γ group carries nearly the whole core term, and the Ib group and the buffer are small and of the other sign.

The pair's drain sits a load Vsg below vdd, so its Vds follows vdd one for one. The pair devices are halo-implanted, and in weak inversion their Early voltage is under 1 V at any length. A scratch sweep of one sg13_lv_nmos at W/L = 160 and 17.8 uA read 0.66 V at L = 0.3 um, 1.07 V at 1 um and 1.67 V at 4 um, so a longer pair buys little. At typical the pair's gds is 35 uS at Vds 0.23 V and 25 uS at 0.45 V, against 121 uS of the self-cascode load's lower device, so the load takes only about 80% of the pair's signal current and that share follows vdd. At ss, 85 C, 1.08 V the pair reaches the edge of saturation, which is where the term is largest.

The self-cascode copies sit with their drains at fref while the load diodes sit a Vsg below vdd. Their upper devices raise the output resistance only a few times, so every copy's ratio to its load follows vdd too, which moves γ of every x output and with it ω0.

The bias distributor adds about 1.2% through its cascode lines, whose levels are set from vddb.

Temperature
-----------

Over 0 to 85 C with the PTAT reference the same scratch decks read -3.3% to -6.8% wide and -0.4% to -2.1% narrow at the three processes and supplies, the largest at ss and 1.08 V, where the pairs leave saturation when hot.

The structure as built
----------------------

The pair loads and every copy of them became low-voltage cascode mirrors on the line pcasl, which removes the copies' part. The pole_supply bench of ``signoff run signoff/cuatro_biquad.toml`` on commit cf632f9 reads the ratio between 1.32 and 1.08 V at 1.083, 1.092 and 1.076 wide and 1.043, 1.049 and 1.043 narrow at typical, slow and fast, against the 1.03 of the plan. What remains is the pair's output conductance, and "Pole over supply" among the attempts gives the analysis.

The temperature term reads from the crossing run of ``signoff run signoff/crossings.toml`` on the same commit and the sign-off run. At ss and 1.08 V the wide pole moves from 6.50 MHz at 0 C to 6.36 MHz at 85 C (2.2%) and the narrow pole from 1.658 to 1.623 MHz (2.1%). At ff and 1.32 V the wide pole moves from 9.00 MHz at 0 C to 8.83 MHz at 85 C (1.9%) and the narrow from 2.108 to 2.094 MHz (0.7%). These lie inside the plan's 3%. The other pairings of process and supply were not run at both temperatures.
