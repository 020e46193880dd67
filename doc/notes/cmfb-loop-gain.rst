CMFB loop gain near 0 dB
========================

Symptom
-------

The loop testbench first printed a common-mode margin of 26 to 34 degrees with a crossover of 0.3 to 0.6 MHz, far below the differential crossover of about 110 MHz. Its deck at tt from the CI run of commit 067e71e, run by hand with the loop's magnitude and phase written out (accumulate state, 40 points a decade), showed three 0 dB crossings of the common-mode loop: falling at 0.52 MHz, rising at 12.9 MHz and falling again at 112 MHz. Between 10 and 110 MHz the loop gain stayed within 2 dB of 0 dB, with its phase near -180 degrees.

Cause of the wrong figure
-------------------------

The servo that holds the CMFB node at its balance (100 MOhm from a source of gain 100, see the note on the loop testbench's operating point) feeds the same node as the CMFB's sense capacitors. It dominates the returned signal below about 2 MHz and hands over to the capacitors above. The first falling crossing, which the testbench read, is that handover, not the CMFB loop's crossover.

Fix of the measurement
----------------------

Each margin is now read at the loop's last 0 dB crossing, its crossover, and the post step reads a phase past -180 degrees back as a negative margin. With that, the deck at tt gives common-mode margins of 5.7 to 25 degrees over the five states, the lowest with Ch across Cint, and a common-mode crossover within 5% of the differential one in the accumulate states (signoff sim of the loop testbench at tt, schematic). The differential figures did not change, since that loop crosses 0 dB once.

Cause in the circuit, not fixed yet
-----------------------------------

In the same run the summing nodes' common mode moved with the output common mode, within 5 dB of it from 10 kHz to 100 MHz, through Cint, and the gain from the CMFB input (M3c, M4c) to the output common mode was at most 7 dB from 10 to 100 MHz. The reading taken from this is that the amplifier's pMOS pair, whose FVF tail is shared with the M11 shunt at vcmi, acts as a second common-mode loop through Cint as fast as the differential one, so the CMFB loop sees a flat gain near 1 set by a ratio of transconductances rather than a loop that rolls off through 0 dB. That reading is not proven by a separate testbench yet.

Next steps: measure the inner common-mode loop on its own (break at the summing nodes in common mode), then either give the CMFB a gain well below 1 above the inner loop's crossover, so it only sets the DC level, or make it the dominant loop with its own compensation. The row stays in signoff/pending until then. No design attempt has been made on this row yet.
