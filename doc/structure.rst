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

The pair's drains feed PMOS self-cascode diodes. The lower device runs in its linear region and the upper device, with twice its aspect ratio, holds its drain-source voltage near 70 mV wide and 38 mV narrow. Each x output adds a copy of one load diode to an NMOS copy of the other side's sinking diode. The sinking diodes xnd1 and xnd2 are fed by copies of the loads whose drains are held at fref by PMOS devices on the cg line, so that every PMOS copy sits at the drain voltage of the outputs. All NMOS diodes are plain and all NMOS copies are cascoded on vbnc, so each main device sits at its diode's Vds. The tail is the exception. Its cascode on vbnc runs in its linear region at the slow corner, where the pair's source leaves it too little room, and the tail device then sits below its diode's Vds.

.. list-table::
   :header-rows: 1

   * - Current at typical (uA), schematic operating point of the node-pole runs below
     - Wide
     - Narrow
   * - NMOS unit, from the vbn line
     - 6.2
     - 1.25
   * - Ib, four units
     - 24.1
     - 4.9
   * - It, six units
     - 35.6
     - 7.4
   * - each x output, each load and feed
     - 17.8
     - 3.7

The wide range runs five times the narrow current. The pairs' gm/Id is 27 wide and 30 narrow, so gm grows 4.5 times, and the slower nodes of the narrow range take the pole ratio to about 4.1.

Bias levels
-----------

vbn is the unit diode's gate. vbnc is a cascode Vgs above a replica of the unit diode, so every NMOS copy sits at its diode's Vds in both ranges. A start-up device conducts while vbnc is low and sits near Vgs = 0 afterwards. pcas is a PMOS cascode Vsg below a resistor drop that shrinks from 0.22 V wide to 0.13 V narrow. The pairs' loads and every PMOS signal copy are self-cascodes with no bias of their own. The one-CFTA bench holds every signal device at least 50 mV over its saturation voltage with no input, and in saturation at full scale, ±10 uA wide and ±2.5 uA narrow, at every corner. The tail cascode and the composite mirrors' lower devices are left out, since they run in their linear region by design.

Disabled state
--------------

en low opens every branch of the distributor. Inside each CFTA local inverters drive PMOS devices that park pbias, d1 and d2 at vdd, so every PMOS source and copy is off, and NMOS devices park cg, z and f at vss. vbnc is parked low and pcas high, so every output cascode is off and the six outputs take at most 1 uA together when a next stage holds them at 0.6 V. An input current still present flows through xparkf to vss. The start-up device of the vbnc replica sits in a branch that the distributor opens, and its gate vbn is parked low. The distributor, the buffer and the parked CFTAs draw 0.63 uA together at the fast corner, the supply bench's idd_off, in the signoff run recorded in the README.

fref and the capacitors
-----------------------

C1 is sixteen and C2 ten unit MIMs of 20.42 um by 20.42 um. Their bottom plates return to fref through 100 Ohm poly leads, which add zeros near 155 MHz with C1 and 260 MHz with C2 against the loops' excess phase. C2/C1 of 5/8 gives an ideal Q of 0.79, and the excess phase left after the lead, with the drawn core's wiring, lifts it to about 1. The capacitor currents return through fref, so the buffer carries a 23 pF NMOS gate from fref to vss that holds fref above the loop's bandwidth. The LP stop band then stays under -35 dB from ten times the pole to 300 MHz with 0 and 10 pF outside.

Node poles
----------

Every internal node of the loops keeps its pole at least fifteen times above the filter pole, and Q is centred with the remaining excess phase by C2/C1. The poles below come from plain ngspice runs of the deck that ``signoff sim signoff/cuatro_biquad.toml ac --corner tt --samples 0 --schematic`` wrote on commit ab68bee, at typical with the filter enabled. These scratch runs are not kept. An ac current was injected at each node of CFTA1 in turn, with 1 F from n1 and from n2 to ground. That opens the filter's loops without moving the operating point, since a node inside a closed loop reads the loop's response instead of its own pole. For dn, f and iin the pole is gm over the node's capacitance from the operating point, and the injection with open loops gave 176 MHz and 79 MHz at dn and a current transfer from iin into the follower that falls off at 179 MHz and 53 MHz. Rf at iin is 2.18 kOhm wide and 7.68 kOhm narrow, and iin carries 98 fF wide and 86 fF narrow of its own beside the bench's 0.3 pF source.

.. list-table::
   :header-rows: 1

   * - Node
     - Wide (MHz)
     - Narrow (MHz)
   * - d1, pair load
     - 123
     - 48.2
   * - d2, pair load
     - 143
     - 55.9
   * - nd1, sinking diode fed through the load copy
     - 243
     - 111
   * - nd2, sinking diode
     - 208
     - 93.8
   * - tail
     - 742
     - 383
   * - cg line, pole of the same phase at the filter pole
     - 151
     - 82
   * - dn, follower diode with three copies
     - 173
     - 77.4
   * - f, follower input
     - 853
     - 278
   * - iin, with the bench's source
     - 183
     - 53.6
   * - self-cascode middles, feed outputs, Ib source nodes and output mirror nodes
     - above 900
     - above 380

The lowest node is the pair load d1, 15.7 times the wide pole of 7.83 MHz and 25 times the narrow pole of 1.92 MHz of the same run. Around the main loop a signal passes all three followers and two x outputs. Each x output takes half its current through d1 and half through d2 and nd2, so its lag is half the sum of those paths. With CFTA1's poles for every CFTA and iin in place of CFTA3's f node, f0/fp sums to about 0.51 rad wide and 0.29 rad narrow, over the architecture's budget of 0.15 rad. The two lead zeros take back about 0.08 rad wide and 0.02 rad narrow. Q is therefore centred with this lag, by C2/C1 of 5/8, and not by keeping every node 40 times above the pole. The ac rows hold Q at every corner, with 0.5 pF at iin and under mismatch. On the extracted core the typical pole reads 7.70 MHz wide and 1.88 MHz narrow, a ratio of 4.09, with Q of 1.01 and 0.95, in the signoff run recorded in the README.
