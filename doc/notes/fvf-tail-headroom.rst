FVF tail headroom and current
=============================

Symptom
-------

At fast (ff, 1.26 V, 85 C) M11, the input device of the FVF tail, sat in triode: the loop testbench printed its Vsd less Vdsat as -97 mV in every closed-loop state (commit 7348003, schematic), in line with the review of the first cut (tail 0.827 V, M11's drain 0.749 V, Vsd 78 mV against Vdsat 182 mV). A tail in triode no longer holds the pair's source where settling is tightest.

The same review found the tail current at half of what the schematic said. M12 (3 um by 1 um) mirrors the 4 um diode of the bias generator at 10 uA, so it sinks 7.5 uA, not the 15 uA of its note. The accumulate crossover was 107 MHz at tt against the plan's 110 MHz, and slow settled in 11.3 ns.

Cause
-----

M11's drain is M13's gate, which sits one Vsg of M13 below the supply, while M11's source sits one Vsg of M11 above VDD/3. The drain follows the whole supply and the source a third of it, and at fast M13's Vsg is at its smallest (fast pMOS, hot), so the drain rises to within a few tens of mV of the tail. The cascode M12c on vbnc kept the drain from being lowered, since at slow it needs about 0.35 V below it.

Fix
---

- The tail current is 15 uA, as the note always said. Every device of ota_ab that carries the bias doubles its width at its length, so the current densities, and with them the voltages that the bias generator copies, stay as they were.
- M13 keeps a width of 2 um at twice the current (four times the density), which raises its Vsg and lowers M11's drain.
- M12c takes its gate from vbn instead of vbnc, and with M12 (both 12 um by 1 um) forms a self-cascode that acts as a 12 um by 2 um sink, 15 uA from the 10 uA diode. It leaves M11's drain free to go about 0.15 V lower at slow than the cascode on vbnc did.

M11's Vsd less Vdsat, the lowest over the five states of the loop testbench, is now 81 mV at fast, 323 mV at tt and 524 mV at slow, and M12c's is 341, 217 and 85 mV (loop testbench, schematic, commit 13a1929). ota_ab's testbench with the bias generator gives 14.7 uA in M11 at ss, 1.14 V, 0 C and 16.9 uA at ff, 1.26 V, 85 C. The accumulate crossover of the loop testbench is 140 MHz at tt, 135 MHz at slow and 150 MHz at fast, with differential margins of 71.1, 71.9 and 69.1 degrees, and settle gives 9.9 ns at slow (same commit, schematic). The output load capacitors grew from 0.15 to 0.4 pF to keep the bare core's margin with Ch across Cint at 62 degrees or more (core_loop testbench).

Open
----

M1 and M1a still differ at ss, 14.4 uA against 12.5 uA, because their drains sit at about 0.22 V and 0.54 V. Input devices of 0.35 um length at the same density halved that difference but took 7% off the crossover and most of M11's margin at fast, so the length stays at 0.2 um and the common-mode feedback takes up the difference. M13 is in triode at ss (its Vsd is 89 mV under Vdsat in ota_ab's testbench); the FVF loop still holds, with 105 degrees of margin at slow.
