Copy cascodes when hot at low supply
====================================

The plan asks every stack to keep 50 mV over Vdsat at ss, 85 C, 1.08 V as well as at the slow corner. The own crossing rows cfta_margin_wide and cfta_margin_narrow at ss_hot_low hold the one-CFTA bench to that. Each PMOS copy of a pair load is a lower device under a cascode on pcasl, and its drain sits at fref, so the two devices share vdd less fref. At ss, 85 C, 1.08 V fref sits at 0.67 V, which leaves 0.41 V for both, and their saturation voltages take 0.28 to 0.31 V of it before any margin.

Every attempt below was judged on the schematic one-CFTA bench with ``signoff sim signoff/cuatro_biquad.toml cfta --corner tt,slow,fast --schematic`` and a scratch configuration of the ss_hot_low corner with the same bench, on working copies between commits 8064f7d and the revision that adds this document. The figures are the smallest vds less vdsat with no input.

.. list-table::
   :header-rows: 1

   * - Attempt
     - pcasl line
     - Copies' lower devices, slow and ss_hot_low
     - Copies' cascodes at ss_hot_low
     - Kept
   * - 1
     - a fixed drop of 0.2 V above a replica at the cascodes' wide density, the cascodes 8 um by 0.2 um
     - 49 mV wide at slow, above 57 mV at ss_hot_low
     - -10 mV wide and -58 mV narrow
     - no. The narrow range's cascodes run less dense than the replica, which adds about 50 mV to the lower devices' drain voltage narrow
   * - 2
     - as attempt 1 with cascodes of 24 um by 0.2 um, so that they run near weak inversion
     - 58 mV wide at slow, above 57 mV at ss_hot_low
     - 6 mV wide and -43 mV narrow
     - no, for the same reason in the narrow range
   * - 3
     - a drop that carries a fixed current and one unit that follows the range, 0.2 V wide and 0.14 V narrow, over a replica at the cascodes' density when wide
     - 62 mV wide and 75 mV narrow at slow, 55 mV wide and at least 75 mV narrow at ss_hot_low
     - 4 mV wide and 37 mV narrow
     - yes

Attempt 3 meets every margin at the three locked corners, and at ss_hot_low it splits the stack as evenly as one line allows. Moving the line by 10 mV moves the lower devices' margin one way and the cascodes' the other way. The sum of both margins at ss_hot_low is about 60 mV wide, so no level of pcasl gives each device 50 mV there. Only a lower fref or copies that need less than two saturation voltages would, and fref is held where the NMOS stacks under it keep their own margin at slow. The crossing rows at ss_hot_low therefore stay in the pending list with the figures of attempt 3.
