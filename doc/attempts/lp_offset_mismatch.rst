LP offset under mismatch
========================

The stretch rows lp_offset_wide_mismatch and lp_offset_narrow_mismatch hold the LP output current with no input within 0.5 uA wide and 0.125 uA narrow, 5% of each range's full-scale input, in each of 30 fixed-seed mismatch samples at typical. On the extracted core the samples reach 4.03 uA wide and 1.42 uA narrow (the sign-off run on ab68bee that the README records). Without mismatch the offset reads 0.080 uA wide and 0.078 uA narrow at worst.

Where the offset comes from
---------------------------

At DC the two integrators force the z currents of CFTA1 and CFTA2 to zero. The LP output then carries, each with unit weight, the DC errors of the three followers' z outputs and of the xp1 and xn1 outputs of CFTA1 and CFTA2. Each z output is an NMOS copy of the follower diode less a PMOS Ib source, about 24 uA wide, and each x output is a PMOS copy of a pair load less an NMOS copy of a sinking diode, about 17.8 uA wide.

The account below steps each device's threshold by 3 mV in a copy of the ac deck on the schematic at typical and scales the change by the kit's threshold sigma of 3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the gate area. It covers the threshold terms only. Its root sum is 1.54 uA wide and 0.53 uA narrow, against 1.61 uA and 0.54 uA from the 30 samples of ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --schematic`` on commit 85fcb1e. On the schematic the samples reach 3.06 uA wide and 1.09 uA narrow, with 24 and 28 of 30 samples over the limits. The extracted core draws other samples, which is why its extremes differ.

.. list-table::
   :header-rows: 1

   * - Devices
     - Share wide
     - Share narrow
   * - NMOS sinking diodes and sink copies xnd1, xnd2, xxp1n and xxn1n, in CFTA1 and in CFTA2
     - 38%
     - 38%
   * - follower mirrors xdn and xzn of the three CFTAs
     - 47%
     - 45%
   * - PMOS loads, feeds and their copies, in CFTA1 and in CFTA2
     - 11%
     - 13%
   * - Ib sources and the distributor's lines
     - 4%
     - 4%

To reach the limits at about three sigma, the offset sigma must fall to 0.167 uA wide and 0.042 uA narrow, nine and thirteen times lower. By Pelgrom scaling that needs 86 times the gate area of every stepped device wide and 164 times narrow, about 276,000 um² against 1,683 um² now. Even the best split of area over the devices needs at least 36,600 um², with xdn, xzn and the sinks about 220 times larger. Their node capacitance would grow in proportion and put the dn and nd poles, now 77 to 111 MHz narrow, under the filter pole.

Attempts
--------

The attempts were simulated on the schematic at typical in a scratch copy with ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --schematic`` (30 samples, the same seeds as above) and the one-CFTA bench at the three corners. None was kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset, 30 samples
     - Other rows
     - Kept
   * - 1
     - the NMOS follower mirrors and sinks at twice W and twice L, four times the area at the same W/L, 666 um² more gate area in the core
     - sigma 0.94 uA wide and 0.32 uA narrow, 41% lower, worst 2.37 and 0.82 uA. The offset without mismatch rose to 0.54 uA wide
     - Q wide 1.80, since the dn and nd capacitance grew fourfold. The longer devices run 33 mV lower Vgs, so the copies sit above their diodes' Vds. The narrow saturation margin falls to 37.9 mV at fast
     - no
   * - 2
     - the same devices at lower gm/Id and the same area, W/L cut by half (5.6 um by 1.4 um and 4.2 um by 1.4 um), with the vbnc replica at the same size so that the copies keep their diodes' Vds
     - sigma 1.32 uA wide and 0.47 uA narrow, 18% and 13% lower, worst 2.47 and 0.91 uA
     - the wide saturation margin falls to 41.4 mV at slow and 22.8 mV at fast, and an output cascode leaves saturation at full scale at fast. The fast wide pole reads 10.09 MHz without mismatch, over its window
     - no
   * - 3
     - on paper only: a signed current DAC of five bits and sign into ilp, with one stored code per range set at test
     - a residual of half an LSB plus the offset without mismatch, 0.2 uA LSB wide and 0.08 uA narrow. One code scaled between the ranges leaves 0.46 uA wide, so each range needs its own
     - a new block with 12 stored bits and about 6 uA of DAC current, which the pin list does not provide. Its drift over temperature and supply is not evaluated
     - no, not built

Neither the area nor the overdrive of the mirrors reaches the rows, since both run out of node bandwidth or headroom long before the spread has fallen ninefold, and a trim needs a block that the specification does not ask for. The rows stay open in the pending list with their best figures, 4.03 uA wide and 1.42 uA narrow on the extracted core.
