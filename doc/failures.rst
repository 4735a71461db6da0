Design failures
===============

Each failure below was met while the first transistor cut was brought up at the typical corner. The figures come from ngspice runs of the block with an ideal 0.60 V fref, before the fref buffer existed, unless a section says otherwise.

Follower input lost 7% of the signal to its own bias source
------------------------------------------------------------

Cause. Every CFTA has a header switch, while its PMOS current sources took their gates from lines made in the distributor on vddb. The header drop moves with the signal current, so the sources' Vsg moved with it, and 7% of an input step went into the Ib source instead of the common-gate device. The same drop lowered every PMOS current by several percent.

Fix. Each CFTA makes its own PMOS lines (pbias and pcas) from the distributor's NMOS line, with its diode on the switched rail, so the drop is common to the diode and the sources.

Mirror copies ran 10% short
---------------------------

Cause. Simple diodes sat at Vds = Vgs (about 0.40 V) while the cascoded copies sat near 0.27 V. At L = 0.3 um the NMOS output conductance made the copies 10% weaker, and the follower gain fell to 0.85.

Fix. Every signal mirror input is a wide-swing cascode diode, so the diode and its copies share one drain voltage.

Unit devices with different finger widths did not match
-------------------------------------------------------

Cause. Line diodes drawn as one finger of 4 um were mirrored into tail devices of 6 um fingers, and the narrow-width effect made the tail 12% strong.

Fix. Every unit family has one finger width (nu 2 um, nc 2 um, pu 4 um, pc 4 um), and a device of k units has k fingers.

Range groups shared one switch
------------------------------

Cause. The four groups of the scaled line current shared one enable switch, so the wide range raised its drop and every group lost current. The current ratio came out 3.9 instead of 4.

Fix. Each group has its own enable switch, and the base group has an always-on device that matches the drop of a range switch.

Narrow tail current 13% high
----------------------------

Cause. The tail and its line diode sat at different drain voltages, and the difference changed with range. In weak inversion the short-channel drain dependence of an NMOS at L = 0.5 um moved the tail current by 13% in the narrow range.

Fix. The tail has a cascode whose gate is fref, and its local diode has the same cascode, so both drains sit at fref minus one Vgs in either range.

Pair gm fell in the wide range and rose with the supply
-------------------------------------------------------

Cause. The pair drains sat one PMOS Vsg below the rail, so their voltage followed the supply, and at L = 0.25 um the pair's output conductance reduced the effective gm by about 15% in the wide range. The wide pole moved 9.6% for a 10% supply step, and the pole ratio fell to 3.2.

Fix. The pair has NMOS cascodes whose gate is one diode above the tail node, so the pair's Vds is held near 0.13 V in both ranges. The supply sensitivity fell to 3.5%. The narrow line current is 1.75 units against 7.75 wide, which sets the pole ratio near 3.9.

The parked cascode line drew 110 uA while disabled
---------------------------------------------------

Cause. vbnc is parked high so that an input current still finds the follower diode, but the line's own diode stack then conducted from vddb to vss.

Fix. A switch at the foot of the stack opens it while disabled. The disabled vddb current fell to 0.4 uA at the fast corner.

Source capacitance at iin moves the pole
----------------------------------------

Cause. f3 is inside the damping loop, and Rf is near 3 kOhm in the wide range. With 2 pF at iin the wide pole rose from 7.9 to 9.7 MHz and Q from 1.04 to 1.32, and 5 pF made the loop nearly unstable (Q of 4).

Fix, open. The pin table limits the source capacitance at iin to 0.5 pF. A regulated follower input that lowers Rf is the planned fix, and the case stays listed as pending.
