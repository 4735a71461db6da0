Signal path and CFTA structure
==============================

This document describes the filter's connections and the CFTA cell as built. It replaces the signal path, the CFTA description and the fref buffer's load of the architecture, which matched the first transistor cut. Pins, ranges, benches and budgets not named here are unchanged.

Connections
-----------

Each CFTA has a current follower from its f input to its z outputs and an NMOS pair that turns the z voltage into x output currents. Every z output is inverting, Iz = -α If, where If flows into f and Iz flows out of the z pin. The x outputs give Ixp = γp gm Vz and Ixn = -γn gm Vz, where Vz is the z node's voltage above fref.

.. list-table::
   :header-rows: 1

   * - CFTA
     - f input sums
     - z drives
     - z copies
     - x outputs
   * - 1
     - xp1 of CFTA2
     - n1, with C1
     - none, both cut
     - xp1 to iin, xp2 to ibr, xp3 to iap, xn1 to ilp, xn2 cut
   * - 2
     - z of CFTA3
     - n2, with C2
     - zc1 to ihp, zc2 cut
     - xp1 to f1, xp2 to ibp, xp3 to iap, xn1 to iin, xn2 to ibpn
   * - 3
     - iin, xp1 of CFTA1 and xn1 of CFTA2
     - f2
     - zc1 to ibr, zc2 to iap
     - none, its pair is off

CFTA1's feedback output sums with the input at iin, the f input of CFTA3. The current into iin is therefore the HP current, and CFTA3 passes it to f2 and to two copies. With D(s) = s²C1C2 + s gm2 C1 + gm1 gm2, the ideal responses are these.

.. list-table::
   :header-rows: 1

   * - Output
     - Sum of
     - Response
   * - ilp
     - xn1 of CFTA1
     - gm1 gm2 / D
   * - ihp
     - zc1 of CFTA2
     - s²C1C2 / D
   * - ibp
     - xp2 of CFTA2
     - s gm2 C1 / D
   * - ibpn
     - xn2 of CFTA2
     - -s gm2 C1 / D
   * - ibr
     - xp2 of CFTA1 and zc1 of CFTA3
     - -(s²C1C2 + gm1 gm2) / D
   * - iap
     - xp3 of CFTA1, xp3 of CFTA2 and zc2 of CFTA3
     - -(s²C1C2 - s gm2 C1 + gm1 gm2) / D

ω0² = α1 α2 α3 γp1 γp2 gm1 gm2 / (C1 C2) and Q² = α1 γp1 γp2 gm1 C2 / (α2 α3 γn2² gm2 C1), where γp2 belongs to CFTA2's xp1 output into f1 and γn2 to its xn1 output into iin. At DC the loop forces CFTA1's xp1 to carry -iin, so the LP gain is γn1/γp1 of CFTA1 alone. The follower gains drop out of it, and with them the input chain that set half of the gain variance of the first cut.

CFTA3's pair is switched off by its tail cascode gate, a port of the cell tied to vss in CFTA3 and to vbnc in the others. Its x outputs are tied to vss and carry only leakage. The z copies and the xn2 output of CFTA1 and the zc2 copy of CFTA2 are not used. Each has its NMOS cascode gate as a port, so the core ties the output to vdd and the gate to vss, and neither half of the copy conducts. This saves about 115 uA at the fast corner, and the three cells stay identical.

CFTA cell
---------

The follower is a PMOS common-gate device xcg whose source is f. Its gate line cg comes from a quarter-current replica that sits at fref, so f sits near fref. A PMOS source xinsrc, with a low-voltage cascode on pcas, supplies Ib into f. The NMOS diode xdn takes Ib + If, and each z output is an NMOS copy of xdn, cascoded on vbnc, minus a PMOS Ib source cascoded on pcas. Each output thus passes one mirror stage. An error of the local Ib line cancels at every z output, since xinsrc and the z sources are copies of the same diode.

The pair's drains feed PMOS low-voltage cascode diodes. The lower device xload1 takes its gate from the pair's drain d1, and the upper device xload1c sits on the line pcasl with its drain on d1. Each x output adds a copy of one load, lower and upper device alike, to an NMOS copy of the other side's sinking diode, and the sinking diodes xnd1 and xnd2 are fed by two more such copies (xfeed1, xfeed2). pcasl holds the drain of every lower device at one level whatever its output's voltage, so a copy's ratio to its load no longer follows the supply. The upper device of each load diode is the exception. Its Vds is the lower device's Vsg less the level that pcasl sets, so at the fast corner it enters its linear region. There it only adds a small resistance in series with the diode, and its lower device still sits within 20 mV of its copies' drain level (0.233 V against 0.248 to 0.252 V at fast, narrow).

All NMOS diodes are plain and all NMOS copies are cascoded on vbnc, so each main device sits at its diode's Vds. The tail is the exception. Its cascode on vbnc runs in its linear region, where the pair's source leaves it too little room, and the tail device then sits below its diode's Vds.

The bias reaches each CFTA as currents. The distributor's line for a CFTA flows into the local diode xlinediode, which the Ib sink xpsink and the replica sink xrepsink copy, so a drop on this CFTA's vss moves the diode and its copies together. The tails of CFTA1 and CFTA2 copy one diode xtaildiode, which the core places between the two CFTAs. An error of that diode moves gm1 and gm2 together, so it cancels in Q.

.. list-table::
   :header-rows: 1

   * - Current at typical (uA), schematic operating point
     - Wide
     - Narrow
   * - line into xlinediode
     - 6.18
     - 1.24
   * - Ib, four units
     - 23.9
     - 4.94
   * - It, a copy of the shared tail diode
     - 33.5
     - 7.51
   * - each x output, each load and feed
     - 16.9
     - 3.77

The tail line runs 4.67 times its narrow current in the wide range, and the tail reaches 4.46 times once its cascode's linear region is counted. The pairs' gm/Id is 27.5 wide and 30.4 narrow, so gm grows about 4 times, and the slower nodes of the narrow range take the pole ratio to about 4.1. These currents come from an operating point of the deck that ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --schematic`` wrote on the revision that adds this paragraph, run on its own.

Bias levels
-----------

vbnc is a cascode Vgs above a replica of the distributor's own unit diode, so every NMOS copy sits at its diode's Vds in both ranges. A start-up device conducts while vbnc is low and sits near Vgs = 0 afterwards. pcas is a PMOS cascode Vsg below a resistor drop of about 0.14 V wide and 0.10 V narrow, and it biases the cascodes of the Ib sources. pcasl is a replica of the load cascodes, at their density when wide, below a drop of 0.2 V wide and 0.14 V narrow, and it biases the cascodes of the pair loads and every PMOS copy of them. Both drops carry a fixed current and a part that follows the range, so the lower devices keep their margin in the narrow range without starving the upper devices at ss, 85 C, 1.08 V.

The one-CFTA bench holds every listed signal device at least 50 mV over its saturation voltage with no input, and in saturation at full scale, ±10 uA wide and ±2.5 uA narrow, at every corner. The tail cascode and the upper devices of the two load diodes are left out for the reasons above.

Disabled state
--------------

en low opens every branch of the distributor. Inside each CFTA local inverters drive PMOS devices that park pbias, d1 and d2 at vdd, so every PMOS source and copy is off, and NMOS devices park the line diode, cg, z and f at vss. The core parks the shared tail diode at vss. vbnc is parked low and pcas and pcasl high, so every output cascode is off and the six outputs take at most 1 uA together when a next stage holds them at 0.6 V. An input current still present flows through xparkf to vss. The start-up device of the vbnc replica sits in a branch that the distributor opens, and its gate vbn is parked low. The distributor, the buffer and the parked CFTAs draw 0.83 uA together at the fast corner, the supply bench's idd_off, in the CI run recorded in the README.

fref and the capacitors
-----------------------

C1 is sixteen and C2 ten unit MIMs of 20.95 um by 20.95 um. Their bottom plates return to fref through 100 Ohm poly leads, which add zeros near 155 MHz with C1 and 260 MHz with C2 against the loops' excess phase. C2/C1 of 5/8 gives an ideal Q of 0.79, and the excess phase left after the lead, with the drawn core's wiring, lifts it to about 1. The capacitor currents return through fref, so the buffer carries a 23 pF NMOS gate from fref to vss that holds fref above the loop's bandwidth. The LP stop band then stays under -35 dB from ten times the pole to 300 MHz with 0 and 10 pF outside.

Node poles
----------

Every internal node of the loops keeps its pole at least fifteen times above the filter pole, and Q is centred with the remaining excess phase by C2/C1. The poles below come from a plain ngspice run of the deck that ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --schematic`` wrote on the revision that adds this table, at typical with the filter enabled. This scratch run is not kept. An ac current was injected at each node of CFTA1 in turn, with 1 F from n1 and from n2 to ground, and the pole is where the node's impedance falls 3 dB. That opens the filter's loops without moving the operating point, since a node inside a closed loop reads the loop's response instead of its own pole. The f and iin nodes were not measured again after the Ib sources were widened. Before that, on commit ab68bee, the current transfer from iin into the follower fell off at 179 MHz wide and 53 MHz narrow, and Rf at iin was 2.18 kOhm wide and 7.68 kOhm narrow.

.. list-table::
   :header-rows: 1

   * - Node
     - Wide (MHz)
     - Narrow (MHz)
   * - d1, pair load
     - 112
     - 48.8
   * - d2, pair load
     - 135
     - 58.7
   * - nd1, sinking diode fed through the load copy
     - 247
     - 112
   * - nd2, sinking diode
     - 205
     - 97.7
   * - dn, follower diode with three copies
     - 178
     - 81.2
   * - cg line
     - 430
     - 141
   * - tail
     - 821
     - 430
   * - lower drain of an x output copy (xp1pm)
     - 1980
     - 651

The lowest node is the pair load d1, 14.7 times the wide pole of 7.60 MHz and 26.5 times the narrow pole of 1.84 MHz of the extracted core at typical in the CI run that the README records. Q is therefore centred with this lag, by C2/C1 of 5/8, and not by keeping every node 40 times above the pole. The ac rows hold Q at every corner, with 0.5 pF from iin to fref and under mismatch.
