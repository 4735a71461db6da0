Design failures
===============

Each failure below was met while the filter was brought up, first as the first transistor cut and then as the restructured CFTA. Every figure is from the schematic unless its section names the extracted core. Where a section names a signoff command, the figure comes from that command on the design of that time. The other figures come from plain ngspice runs made while designing, which are not kept in the project: for the CFTA and bias sections, runs of the bias distributor and core at the typical corner with an ideal 0.60 V fref; for the fref buffer sections, runs of the buffer alone and in the filter at the three corners; for the burst section, runs of the burst deck against the ac sweep at typical.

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

Fix, open. The pin table limits the source capacitance at iin to 0.5 pF. A regulated follower input that lowers Rf is the planned fix, and the case stays listed as pending. On the restructured filter with the core extracted, the same command on commit ab68bee reads 8.37 MHz with Q of 1.33 at 2 pF and Q of 3.54 at 5 pF.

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

Fix. The burst runs keep the step near 1/62 of the high tone's period, 0.5 ns wide and 2 ns narrow. Against 0.25 ns and 1 ns, whose high tone read 0.03 dB low against .ac, ``signoff sim signoff/cuatro_biquad.toml burst --corner tt --samples 0`` on the extracted core reads the selectivity 0.05 dB higher in the wide range (25.48 against 25.42 dB) and 0.06 dB higher in the narrow range (26.49 against 26.43 dB), where the finer steps come from a plain ngspice run of the same run deck with only the steps changed.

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

LP stop band rose to -23 dB through fref
----------------------------------------

Cause. Above the pole the input current flows through C2 into fref. The buffer's output impedance there rose from 410 Ohm at 1 MHz to 850 Ohm near 60 MHz, because its loop gain had faded and the 1.9 pF MIM was too small to take over. fref then moved by 0.7 to 0.9 mV for each microampere of input from 20 to 80 MHz in the wide range. The LP output follows fref through the next stage's load, and its 0.21 pF to vss (the next stage's 0.2 pF and about 15 fF of the output cascodes) turned that movement into output current, 70 nA for each microampere at 80 MHz in the wide range. The paths inside the CFTAs carried about 20 dB less, mostly through the common-gate lines that make f2 and iin follow fref. ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast --samples 0`` read the largest LP gain above ten times the pole as -23.3 dB wide and -31.0 dB narrow at typical, and -22.2 dB wide at fast.

Fix. An NMOS gate of about 23 pF from fref to vss replaces the MIM. The output impedance now peaks at 470 to 510 Ohm near 10 MHz and falls to 90 Ohm at 80 MHz and 22 Ohm at 300 MHz. The same command then read -39.85 dB or lower at the three corners in both ranges, with and without 10 pF on fref. The loop's margin rose to at least 80.8 degrees at a unity-gain frequency near 10 MHz, and the wide wake-up takes 0.11 us longer at typical (0.31 us).

The leak had cut a notch into the LP response near 35 MHz, where the wide burst places its out-of-band tone (32 MHz). The wide selectivity of the burst bench fell from 33.9 to 26.3 dB at typical, against 27.0 dB for the same filter with an ideal fref. The row function is still set by the narrow range at fast, at 21.5 dB.

Lead resistors set a floor under the LP stop band
-------------------------------------------------

Cause. The 250 Ohm leads in series with C1 and C2 add a zero that holds each integrator's gain at gm R far above the pole, so the LP response flattens near (gm R)² instead of falling. With the pairs at 48 um the largest LP gain above ten times the pole read -34.8 dB wide at typical and -33.2 dB at slow in scratch runs of the ac bench, which are not kept.

Fix. 100 Ohm leads, with C1 and C2 resized so that Q stays centred with the smaller lead, sixteen and ten units of 20.42 um on the drawn core. ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` on commit ab68bee reads -36.6 dB or lower in the wide range and -38.9 dB or lower in the narrow range, with and without 10 pF on fref.

LP gain and Q spread under mismatch in the first cut
----------------------------------------------------

Cause. The LP gain was α3 γn1/γp1. α3 came through a chain of three mirrors in CFTA3, and each x output passed two mirror stages of small devices sized for their node poles. Over 30 fixed-seed samples at typical the gain spread over -3.10 to +3.03 dB narrow and -2.01 to +1.45 dB wide in the signoff run of commit f37c8fb.

Fix. CFTA1's feedback output sums at iin, the f input of CFTA3, so the LP gain is γn1/γp1 of CFTA1 alone. Each z output is one NMOS copy of the follower's diode minus a PMOS Ib source, and the NMOS devices of the x outputs grew to 6 um² at L = 1 um. 30 fixed-seed samples at typical now spread the wide gain over -0.28 to +0.19 dB and the narrow gain over -0.42 to +0.47 dB on the schematic, as the Matching document records, and over -0.29 to +0.25 dB and -0.52 to +0.57 dB on the extracted core in ``signoff run signoff/cuatro_biquad.toml`` on commit ab68bee.

LP output carried a microampere with no input
---------------------------------------------

Cause. The follower's bias source xinsrc had lost its cascode for the THD row, so its drain sat near fref while its diode and the z sources sat about 0.2 V below the rail. It carried 20.9 uA against 19.3 uA in the z sink at typical, wide, in the review's operating-point run, and the LP output carried 1.34 uA with no input, 2.19 uA at fast, in the signoff run of commit f37c8fb.

Fix. xinsrc and every PMOS source of the follower have a low-voltage cascode on pcas, so all of them sit at the same drain voltage. ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast`` on commit ab68bee reads at most 0.080 uA wide and 0.078 uA narrow.

Disabled outputs conducted into a live next stage
-------------------------------------------------

Cause. With en low, the PMOS output copies conducted backwards into the parked rail, and vbnc, parked high, let CFTA3's copies mirror its input diode while an input current was still present. At fast, with a 10 uA input and the outputs held at 0.6 V by their own source, about 122 uA flowed into the six outputs, in a scratch copy of the supply bench made by the review of the first cut on commit f37c8fb, which is not kept. No bench saw it, because every load returned to the parked fref.

Fix. The CFTAs lost their headers, and their PMOS gates are parked at vdd by local devices. vbnc is parked low and pcas high, so every output cascode is off. The disabled bench holds the outputs at 0.6 V and reads 0.22 uA at fast in ``signoff run signoff/cuatro_biquad.toml`` on commit ab68bee.

Wide power over its limit at the fast corner
--------------------------------------------

Cause. The unused outputs were tied to vss, so each kept its PMOS half conducting: the zc1, zc2 and xn2 copies of CFTA1 and the zc2 copy of CFTA2, about 115 uA at the fast corner (1.32 V, 85 C). The supply bench read 1.355 mW wide at fast on the schematic of a revision before the core was drawn, whose commit the history does not keep.

Fix. Each of those copies has its NMOS cascode gate as a port of the cell. The core ties the output to vdd and the gate to vss, so neither half conducts. The vbnc replica runs on one unit instead of two. ``signoff sim signoff/cuatro_biquad.toml supply --corner fast --samples 0`` on commit ab68bee reads 1.184 mW at fast, and the narrow bias start-up at slow reads 508 ns in the signoff run of the same commit. The signoff run of the drawn core reads 0.853 mW at typical, where the specification states the power.

Node poles read inside the closed loops
---------------------------------------

Cause. The node-pole table of the signal path and CFTA structure document was first made by injecting an ac current at each node of CFTA1 with the filter's loops closed. At d1, d2 and nd2 the loop pulls the node's impedance at low frequency down to about half, so the -3 dB point of that impedance lay far out on its roll-off. On commit ab68bee that method reads 316 MHz at d1 wide, where the node's own pole is 123 MHz, and the table named iin as the lowest node.

Fix. The injections now run with 1 F from n1 and from n2 to ground, which opens the loops and leaves the operating point as it was. At d1 the closed and opened impedances agree within 0.3% at 100 and 200 MHz. The table now names d1 as the lowest node, 15.7 times the wide pole and 25 times the narrow one, and the excess phase it sums is about 0.51 rad wide instead of 0.36. Q was always centred on the measured response and did not move.

Follower input taken as capacitive
----------------------------------

Cause. The model first gave each follower an input of Rf in parallel with a capacitance, fitted from the block run's input impedance at the nominal pole. The fit came out negative, -0.29 pF wide at typical, because the input impedance rises with frequency: 2.206 kOhm at 100 kHz and 2.212 kOhm plus 71 Ohm reactive at 7.9 MHz wide. xcg's gate line comes from a replica whose own node pole lets the gate follow f as the frequency rises.

Fix. The model takes the input as Rf in series with Lf, 1.43 uH wide and 12.7 uH narrow at typical, and the parameter file rejects a value that is not positive. The model's wide pole then lies within 0.23% of the extracted core's at all three corners in the record runs on commit 7c7ac4c.

Crossing loss put on the cascodes
---------------------------------

Cause. The crossing document first read the wide pole's loss at ss_hot_low as the ib cascodes leaving saturation, from the one-CFTA bench at the same conditions. A shorter pcas drop that put the cascodes back in saturation left the pole at 5.93 MHz. The loss follows the pairs, whose output conductance loads their loads at 1.08 V.

Fix. The crossing document and the pending list gave the pairs' drain margin as the cause, and "Pole when hot at low supply" records the attempts. The change adopted in the end is the low-voltage cascode loads, whose lower Vsg lifts the pair's drain, and the crossing run of ``signoff run signoff/crossings.toml`` on commit cf632f9 reads the wide pole at 6.36 MHz at ss_hot_low, inside the window less 3%.

Load cascodes on the Ib cascodes' line ran their lower devices in the linear region
----------------------------------------------------------------------------------

Cause. The low-voltage cascode loads first took their cascode gate from pcas, whose replica runs at the density of the Ib cascodes. The load cascodes run about six times denser, so their larger Vsg ate the line's drop and left every lower device in its linear region. The pair then drove a load of low conductance through a cascode, and ``signoff sim signoff/cuatro_biquad.toml ac --corner tt,slow,fast --samples 0`` on the extracted core read a wide Q of 1.20 at typical and 1.40 at fast. The fresh review of the changed plan found the same by hand.

Fix. The loads and their copies have their own line pcasl, a drop over a replica at their own density. The same command then read 1.04 at typical and 1.14 at fast.

The model took a capacitor unit of the old size
-----------------------------------------------

Cause. The block deck of the model characterises one MIM unit, and benches/model_blocks.sp named its size itself. When the core's unit grew from 20.42 to 20.95 um the model kept the old one, and ``signoff sim signoff/cuatro_biquad.toml model --corner tt`` read a pole error of 5.02%, over its 5% limit.

Fix. The bench's unit follows the core's, and model/bench.py fails when the block deck's unit or lead differs from the core's. The same command then read 0.48%.

A nodeset from the transient fallback did not converge
------------------------------------------------------

Cause. The first nodeset files were written from the state that ngspice's transient fallback reaches at slow. CFTA3's pair nodes carry no current and take another value there than in a direct operating point, and from that start the ac, fref_loop and noise decks at slow still fell back to the transient operating point.

Fix. ``make nodeset`` writes the files from a direct operating point that starts from the committed ones, and names only the filter's labelled nets. Every deck then converged directly at tt, slow and fast.

Longer device rows broke the NWell tie rule
-------------------------------------------

Cause. The wider Ib sources and the load copies lengthened the PMOS rows of the CFTA, and the kit's DRC deck reported LU.a, P+ active more than 20 um from an NWell tie, in the middle of the mirror rows.

Fix. The Ib sources are split over four rows, and each mirror row has a tie in its middle.

The planted start-up fault no longer fails
------------------------------------------

Cause. The vbnc replica's PMOS diode and source were widened fourfold so that the replica's cascode keeps 50 mV at ss, 85 C, 1.08 V, where it had 15 mV. The wider source conducts enough in weak inversion to start the loop by itself, so with the start-up device removed ``signoff sim signoff/cuatro_biquad.toml startup --corner tt,slow,fast --schematic`` on a patched copy read a narrow start of 182, 182 and 207 ns, inside the 1500 ns limit.

Fix, open. The start-up device is kept as the guard against the loop's zero-current state, and the fault stays in the configuration as a listed miss. The design was not made weaker to catch it.

The disabled current rose to 0.96 uA at fast
--------------------------------------------

Cause. The new line pcasl is parked high while disabled, like pcas, and the NMOS sinks of both lines then hold 1.32 V with their gates parked low. At ff and 85 C they leaked about 130 nA, and ``signoff sim signoff/cuatro_biquad.toml ac startup supply --corner tt,slow,fast --samples 0`` read idd_off at 0.956 uA against the 1 uA limit.

Fix. A switch at the foot of each line's sinks opens while disabled. An operating point of the disabled filter at fast then drew 0.82 uA.

The ideal reference sink pulled the parked pin under vss
--------------------------------------------------------

Cause. The first ideal sink drew {iref} at any voltage, so while the filter was disabled it pulled the parked iref pin to about -12 mV through the parking device. In the crossing run of ``signoff run signoff/crossings.toml`` on commit cf632f9 the start-up transient at ss_cold_high then stopped at 73 ns, before the enable edge, with a timestep of 1.25e-21 s.

Fix. The sink's current fades within the last 50 mV above vss, as a real sink's does, and leaves the enabled state unchanged. ``signoff sim signoff/crossings.toml startup --corner ss_cold_high`` then read 326 ns wide and 586 ns narrow.

Planted faults read as errors in the shortened ac sweep
-------------------------------------------------------

Cause. The shortened ac deck sweeps each range in three parts, and a figure had to come from one part. The fault tail_range_switch_missing moves the narrow pole near 7.6 MHz, past the narrow peak part that ended at 7.9 MHz, and the fault xp1_sink_short moves it to 1.24 to 1.58 MHz, whose stop band from ten times the pole started under the stop part. In ``signoff run signoff/cuatro_biquad.toml`` on commit cf632f9 the tail fault's row gave no value at every corner, and once the peak part had been widened, the CI run on commit 5a34184 gave the xp1 fault's row no value at tt and fast. A row with no value is not a failing row, so the fault check did not count either fault as caught.

Fix. The narrow peak part reaches 14 MHz, and parts that follow each other on one grid join into one sweep, so the stop band may start in the peak part. Both faults then read as failing figures at every corner: 6.75 to 7.63 MHz narrow and 1.54 to 1.59 dB of wide LP gain.

The MIM array's bottom plates stood too close for M5.f
------------------------------------------------------

Cause. The rows of the array were drawn 1.6 um apart, and the Metal5 bottom plate of each unit reaches 0.6 um past its MIM. Two plates of 22 um then faced each other 0.4 um apart over a run of 22 um, at 45 places on the drawing of commit 1d1b66b, where M5.f asks 0.6 um. The kit's DRC deck and the project's wide-metal spacing script both measured with shielding, so each plate's own edge hid the plate beside it, and both read the core clean.

Fix. The rows are 1.8 um apart, which leaves the 0.6 um, and the project's script measures without shielding. On the drawing of commit 34a6f75 the script and ``make drc`` read the core clean and ``make lvs`` reads a match, and the script reads the 45 places on the drawing of commit 1d1b66b.
