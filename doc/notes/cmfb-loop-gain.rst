Common-mode margin of the loop testbench
========================================

Symptom
-------

The loop testbench printed a common-mode margin of 4.9 to 7.1 degrees over the corners, 5.7 degrees at tt, each in the Ch-across-Cint state, with a common-mode loop gain that stayed within 2 dB of 0 dB from 10 to 110 MHz (loop testbench, schematic, the CI run named in the README's results table). The review of the first cut found that a 5 fC common-mode charge kick on the outputs decays with no ringing at tt, ss and ff, which a loop with 6 degrees of margin cannot do.

Cause
-----

The testbench held four copies of the integrator, one for each probe, on shared frozen control nets and a shared bank_gate. The common-mode current probe injects 1 A into the CMFB node, whose impedance is about 6 kOhm, so in AC its copy swings by kilovolts. Through the switches' gate capacitance and the shared nets that swing reaches the copy that holds the voltage probe, and the voltage ratio read there is pinned near -1. The flat gain near 0 dB was that crosstalk, not the circuit. An earlier version of this note read it as a second common-mode loop through the pMOS pair and Cint and proposed to cut the CMFB's gain well below 1. That cut would have made the wake-up common-mode row worse, because the output common mode 200 ns after release is set by how fast and how completely the switched-capacitor CMFB removes its initial error, and a lower gain leaves more of that error and removes it more slowly.

Fix
---

The testbench now holds one copy of the circuit and runs the voltage and current injections of each probe as successive AC analyses, with every probe magnitude zero except the one in use. The common-mode loop is broken between the amplifier's outputs and the nets they drive (the CMFB's sense capacitors, Cint and the output switches), where both common-mode paths pass: the CMFB, and the pair's own common-mode transconductance through Cint, which the FVF tail does not reject. The CMFB's own return ratio, broken at its output, is printed as a note.

With that, the loop testbench at tt gives a common-mode margin of 80.5 degrees at a 28 to 80 MHz crossover over the five states, the lowest in the Cint-alone state, and 105 degrees on the CMFB's own return ratio (commit 7348003, schematic). The differential margin is 71.6 degrees, also in the Cint-alone state.
