Pole over supply
================

The own rows supply_ratio_wide and supply_ratio_narrow hold the pole at 1.32 V over the pole at 1.08 V to at most 1.03 at each locked corner, the budget of the plan's section "Over the whole operating range". On commit d15b6a5 the ratio was 1.13 wide and 1.10 narrow at typical. "Pole over supply and temperature" splits that term: the pairs' output conductance, whose drain follows vdd, gives about two thirds of it and the PMOS copies' ratio about a third.

Every attempt below was judged in scratch runs of plain ngspice on copies of the schematic cells, with the distributor and buffer of commit d15b6a5 and the bench's kit-device reference sink, at 1.08, 1.2 and 1.32 V. The decks are those of "Pole over supply and temperature" with one supply for the whole filter. These scratch runs are not kept. Margins are vds less vdsat from the operating point of CFTA1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ratio, typical, wide and narrow
     - Ratio, ss at 85 C, wide and narrow
     - Kept
   * - 1
     - The pair loads, the feeds and the PMOS halves of the x outputs become low-voltage cascode mirrors. Each lower device is 16 um by 0.5 um in four fingers, each upper device 8 um by 0.2 um on pcas. The feeds' common-gate devices go, since the cascode holds each lower drain where it holds the load's.
     - 1.084 and 1.049
     - 1.098 and 1.062. The pair's drain margin there rises from -0.5 to 101 mV
     - yes
   * - 2
     - As attempt 1 with lower devices of 32 um, and in a second run with the pair at 96 um by 0.6 um, the same W/L, for a lower output conductance
     - 1.072 and 1.044. With the longer pair 1.071 and 1.060
     - 1.086 and 1.056
     - no. The load diodes' cascodes sit 86 mV under saturation at ff, 85 C, 1.32 V, and the longer pair gains little since its Early voltage grows only from 0.66 to 1.07 V with length
   * - 3
     - As attempt 2 with an NMOS cascode of 192 um by 1 um over each pair device, its gate on fref, so that the pair's Vds no longer follows vdd
     - 1.024 and 1.018
     - 1.033 and 1.022
     - no. The pair sits 26 mV under saturation at ss, 85 C, 1.08 V and 13 mV under at typical, so the ratio holds only because the pair has left saturation

Analysis
--------

The pair runs in weak inversion at a Vdsat of about 0.13 V at 85 C, and its Early voltage is under 1 V at any length the cell can afford, so its output conductance is 15 to 25% of the load's conductance however the load is sized. That share moves with the pair's Vds, and the pair's drain sits a load Vsg below vdd. Only a cascode over the pair takes vdd out of its Vds. At ss, 85 C, 1.08 V the tail node sits at 0.35 V and the load diode holds d1 near 0.63 V, which leaves 0.28 V for the pair and a cascode, where each needs its Vdsat and 50 mV, about 0.34 V together. A cascode therefore needs about 60 mV more than the supply gives there, and the rows stay in the pending list.

The design as it stands is attempt 1 with the cascodes on their own line pcasl and the tail line of the current-line structure. ``signoff run signoff/cuatro_biquad.toml`` on commit cf632f9 reads the ratio at 1.083, 1.092 and 1.076 wide and 1.043, 1.049 and 1.043 narrow at typical, slow and fast, on the extracted core.
