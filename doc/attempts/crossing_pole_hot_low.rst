Pole when hot at low supply
===========================

The crossing ss_hot_low (ss devices, worst-case passives, 1.08 V, 85 C) puts the wide LP pole at 5.92 MHz on the extracted core, under its window of 6 to 10 MHz ("Crossing runs"). The eight crossing cases span 5.92 to 9.66 MHz wide, a ratio of 1.63 inside the window's 1.67. The pairs sit at the edge of saturation there, and their output conductance loads the pair loads. The attempts below were run in a scratch copy on commit 7c7ac4c, one run at a time, with ``signoff sim crossings/crossings.toml ac --corner ss_hot_low`` and ``--corner ff_cold_high`` for the crossing, ``signoff sim signoff/cuatro_biquad.toml ac --samples 0`` and ``cfta`` at the three locked corners, and for attempts 2 and 3 ``startup`` and ``wakeup`` at slow. Every pole and Q is on the extracted core, and the margins are from the schematic one-CFTA bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_hot_low wide pole
     - Locked rows run
     - Kept
   * - 1
     - the pcas drop resistor xpcdrop at 34 um instead of 37.7 um, 0.20 V wide, which puts the ib cascodes 10 mV short of saturation at ss_hot_low instead of 32 mV
     - 5.928 MHz, missed
     - all met. The narrow margin at slow falls from 62.6 to 51.8 mV
     - no, the cascodes are not the cause
   * - 2
     - the vbn line diode xnline 3% narrower, so that every copy carries 3% more current and the crossing spread is centred in the window
     - 6.055 MHz, met. ff_cold_high reads 9.92 MHz
     - all met. The typical poles read 7.91 MHz and 1.95 MHz
     - no, both ends of the crossing window keep under 1% margin
   * - 3
     - the nine upper devices of the PMOS self-cascodes (xload1c, xload2c, xfeed1c, xfeed2c and the five x output copies) at 12 um instead of 8 um, three times the aspect ratio of the lower device, which lifts d1 by about 13 mV and the pair's drain margin at ss_hot_low from -0.5 to 13.4 mV. The core was redrawn, DRC clean, the kit's LVS deck matched and the core's own rows met
     - 6.175 MHz, met. ff_cold_high reads 9.76 MHz
     - all met. Wide Q with 0.5 pF at iin reads 1.157 at fast, the narrow offset 0.091 uA at fast and the wide stop band -36.3 dB at slow
     - not yet, see below

Attempt 3 goes at the cause and meets the case with margin at both ends. It changes the drawn core and the output copies, so it moves every figure that the documents give. It has not been through the mismatch rows, the burst, distortion, supply, disabled, fref loop, noise and model benches, the other six crossing cases, or a whole ``signoff run``. It is therefore not adopted in this revision, and the case stays in the pending list with its best figure, 6.175 MHz from attempt 3, as the change to carry through the full sign-off next.

The case was closed by a fourth change, made for the pole over supply: the pair loads and their copies became low-voltage cascode mirrors whose lower devices run near weak inversion, which lifts d1 and the pair's drain margin at ss_hot_low above 50 mV. ``signoff run signoff/crossings.toml`` on commit cf632f9, now part of CI, reads the wide pole at 6.36 MHz there, against 6.18 MHz, the window less 3%.
