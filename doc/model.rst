Behavioural model
=================

The model in model/ describes the filter by the equations of the CFTA biquad with the non-ideal terms of "A new current tunable current input current output biquad using CFTAs" (Section 3, non-ideal analysis, and Section 4, parasitic study), written for the connection of this core. It predicts the six responses, the input-referred noise and the wake-up, and it runs the burst records and the dynamic-range sweeps that CI does not make.

Equations
---------

Each CFTA has a follower with Iz = -α If and a pair with Ixp = γp gm Vz and Ixn = -γn gm Vz, as in "Signal path and CFTA structure". The model gives each term its frequency dependence.

.. list-table::
   :header-rows: 1

   * - Term
     - Form in the model
     - Meaning
   * - α(s)
     - α / (1 + s/ωα)
     - follower tracking, with the phase-equivalent pole of dn and the cg line
   * - γ gm(s)
     - γ gm / (1 + s/ωγ), one pole for each x output
     - pair output, with the phase-equivalent pole of its load and sinking diode
   * - Zf(s)
     - Rf + s Lf
     - follower input, which rises with frequency as xcg's gate follows f
   * - share at a node
     - 1 / (1 + Zf Ysh)
     - the part of a node's current that enters the follower when Ysh loads the node beside it
   * - Y1, Y2
     - 1/Rz + s (Cz + Cwire) + 1 / (Rlead + 1/(sC))
     - z node with its capacitor, lead and the drawn wiring

With a1, a2 and a3 the followers' α(s) times their share, and g the x outputs' γ gm(s), the loop gives D = Y1 Y2 + a2 a3 gn2 Y1 + a1 a2 a3 gp1 gp2. This is Eq. (13) of the paper for a core whose CFTA1 feeds back at iin, ahead of CFTA3. With Y = sC it reduces to ω0² = a1 a2 a3 gp1 gp2 / (C1 C2) and ω0/Q = a2 a3 gn2 / C2. The LP output is a1 a2 a3 gn1 gp2 / D, so its DC gain is γn1/γp1 and does not depend on α3. The HP output is a3 times the zc1 tracking of CFTA2 times Y1 Y2 / D, so α3 sets the HP gain. The same state equations take currents injected at iin, f1 and f2, which carry the blocks' noise to the LP output.

The buffer's output impedance at fref is measured and printed but left out of the responses. The pairs, the followers' gate lines, the bench's source and the next stage all take fref as their reference, so a ripple on fref reaches the response only through the part of the z loads that returns to ground, a term two orders below the capacitor currents.

Parameters
----------

The bench model (model/bench.py, run by ``signoff run`` at every corner) takes the parameters from blocks and compares the model with the transistor filter at the same corner.

1. It reads the drawn core's wiring capacitance from the extracted netlist that signoff supplies. The wiring of each CFTA's inner nets is added as grounded capacitors to the matching nodes of the schematic CFTA in the block deck. The wiring of n1, n2, iin, f1 and f2 and the coupling between the capacitor plates stay in the model.
2. It runs benches/model_blocks.sp, where the distributor and the buffer feed three schematic CFTAs tied as in the core. Each follower is driven from an ideal current source with z held at fref, each pair by a voltage at z with the x outputs held at fref. The deck also drives the output admittances that load iin, f1 and f2, one capacitor unit, one lead and fref, runs the bias start-up transient and the blocks' .noise runs.
3. It runs the ac deck on the extracted core, fits the parameters into a file parameters.json in its run folder, loads the model from that file and prints the model's pole, Q and LP gain beside the transistors' in both ranges. A missing or damaged parameter file stops the bench with an error.

DC values are read at 100 kHz. Each pole is fitted to the block's phase from half to twice the range's nominal pole, 8 MHz wide and 2 MHz narrow. At typical, ``signoff sim records/records.toml model`` on commit 7c7ac4c gave these parameters.

.. list-table::
   :header-rows: 1

   * - Parameter, CFTA1 at typical
     - Wide
     - Narrow
   * - α, and its pole
     - 0.942, 124 MHz
     - 0.937, 54 MHz
   * - Rf, Lf
     - 2.21 kOhm, 1.43 uH
     - 7.70 kOhm, 12.7 uH
   * - gm of one pair device
     - 482 uS
     - 112 uS
   * - γp of xp1, and its pole
     - 0.818, 79 MHz
     - 0.896, 31 MHz
   * - Rz, Cz
     - 1.18 MOhm, 107 fF
     - 4.26 MOhm, 89 fF
   * - C1, C2 with the plate wiring
     - 10.20 pF, 6.39 pF
     - 10.20 pF, 6.39 pF
   * - follower input noise at 800 kHz
     - 6.1 pA/rtHz
     - 3.0 pA/rtHz
   * - bias start, blocks only
     - 106 ns
     - 225 ns
   * - fref impedance at the nominal pole
     - 459 Ohm
     - 403 Ohm

γ is below 1 because it is taken against the gm of one pair device, which the x output only approaches when the tail node is held. The follower loses about 6% of its input to the output resistance of its Ib source, and α sets the loop gain with that loss.

Agreement
---------

The row model_agreement holds the wide-range pole of the model within 5% of the extracted core's at every corner. The same run gave the figures below, where the circuit column is the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole wide, model and circuit (MHz)
     - Q wide
     - Pole narrow (MHz)
     - Q narrow
     - Pole error wide, narrow
   * - tt
     - 7.685, 7.695
     - 1.029, 1.011
     - 1.880, 1.881
     - 0.959, 0.954
     - 0.13%, 0.04%
   * - slow
     - 6.358, 6.360
     - 0.967, 0.952
     - 1.590, 1.590
     - 0.929, 0.926
     - 0.03%, 0.02%
   * - fast
     - 9.315, 9.336
     - 1.132, 1.109
     - 2.271, 2.273
     - 1.006, 1.000
     - 0.23%, 0.09%

The model's Q reads up to 2.1% high, and its LP gain at a tenth of the pole lies within 0.05 dB of the circuit's. With the node poles removed, the same parameters at typical give a Q of 0.80 wide and 0.83 narrow and a pole 10% and 6% lower (a scratch evaluation of the model on the typical parameter file, not kept). The excess phase of the loop is therefore what the model must carry.

The model's input-referred noise at 800 kHz, wide range, is 10.9 pA/rtHz at typical in the same run, against 15.2 pA/rtHz from the noise bench's .noise run on the extracted core in the sign-off run on ab68bee. The model sums the blocks' noise as uncorrelated sources and takes each pair's noise as one voltage at z. It leaves out the correlation that the shared bias lines give the three CFTAs, so it reads low and stands only as an estimate.

Tests
-----

tests/test_model.py holds the model to the ideal biquad within 0.1% with ideal parameters, to the paper's transfer functions of all six outputs, to a pole that moves by the square root of 2 when one gm doubles, and to the ω0 and Q of Eq. (14) for set tracking factors. With α3 of 0.9 the HP gain falls by 0.92 dB and the LP gain stays, as the equations above give for this connection. A missing, garbled or incomplete parameter file fails to load.
