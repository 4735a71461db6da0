Design failures
===============

Each failure below was met while the first transistor cut was brought up. Every figure is from the schematic, since nothing is drawn or extracted yet. Where a section names a signoff command, the figure comes from that command on the design of that time. The other figures come from plain ngspice runs made while designing, which are not kept in the project: for the CFTA and bias sections, runs of the bias distributor and core at the typical corner with an ideal 0.60 V fref; for the fref buffer sections, runs of the buffer alone and in the filter at the three corners; for the burst section, runs of the burst deck against the ac sweep at typical.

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

Cause. f3 is inside the damping loop, and Rf is near 3 kOhm in the wide range. The run ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --at source_cap=2p,5p`` gave a wide pole of 9.26 MHz with Q of 1.37 at 2 pF, and Q of 4.4 at 5 pF, against 7.68 MHz and 1.05 with the bench's 0.3 pF.

Fix, open. The pin table limits the source capacitance at iin to 0.5 pF. A regulated follower input that lowers Rf is the planned fix, and the case stays listed as pending.

The narrow pole ran 42% high at the fast corner
-----------------------------------------------

Cause. The tail cascode took its gate from fref. At the fast corner in the narrow range the local tail diode's Vgs fell to 0.20 V, below its cascode's drain, so that cascode left saturation and the tail ran 12% above its units. ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast --samples 0`` read 2.80 MHz narrow at fast.

Fix. The tail cascodes take their gate from a diode of four times their density, so both tail drains sit about 0.09 V above vss. The same run then read 1.57, 1.90 and 2.47 MHz narrow at slow, typical and fast.

Pair cascodes in triode at the slow corner
------------------------------------------

Cause. The PMOS loads of the pair needed 0.62 V of Vsg at the slow corner, so the pair cascodes kept only 0.06 V and the LP THD read 2.9% there.

Fix. The pair-side PMOS mirrors are twice as wide, and the follower's bias source has no cascode, so f keeps its swing. ``signoff sim signoff/cuatro_biquad.toml thd --corner slow --samples 0`` read 1.02% after the first change and 0.90% after the second. The attempts on LP THD keep each step.

Burst read the high tone too low
--------------------------------

Cause. Gear integration damps fast tones, so at a 1 ns step the 32 MHz tone read 0.26 dB low against .ac, which flattered the selectivity.

Fix. The wide burst run uses a 0.25 ns step (0.03 dB error) and the narrow run 1 ns.

fref buffer follower gate pulled along by fref
----------------------------------------------

Cause. The follower's gate was fed from a replica chain of about 128 kOhm, so fref dragged it through the gate capacitance. The loop margin fell to 35 degrees and the output impedance rose to 3.7 kOhm at 10 MHz.

Fix. A source follower of about 10 kOhm drives the gate, with a MIM bypass of ten times the gate capacitance.

fref level spread with the corners
----------------------------------

Cause. A level made of a weak-inversion NMOS Vgs plus the follower's Vsg spread fref from 0.42 V at fast to 0.71 V at slow, which broke the core's upper stacks at slow and its tail at fast.

Fix. The level comes from a diode near its zero-temperature-coefficient point, and the source follower's Vgs cancels part of the follower's Vsg. fref now lies between 0.57 and 0.65 V over the corners and crossings.

fref buffer dead at enable
--------------------------

Cause. With the common gate on fref, the fold stayed off while fref started at vss, so the loop never started.

Fix. A small common-gate device gated by the level starts the fold and then carries about 0.2 uA.

fref buffer margin with no external load
----------------------------------------

Cause. The buffer alone had been checked with 2 pF of strays, but the core loads fref with less, and the margin with nothing outside fell to 59 to 63 degrees in the filter.

Fix. A 1.9 pF MIM on fref. The fref_loop bench reads at least 75 degrees at the three corners, with and without 10 pF outside.
