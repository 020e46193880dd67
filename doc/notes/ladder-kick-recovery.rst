Ladder kick recovery
====================

Symptom
-------

The bias generator's testbench kicks the VDD/3 tap (v2) and the 2VDD/3 tap (v4) with a 365 fF capacitor, about Ch, charged 0.4 V away, and asks each tap to be back within 2 mV in 15 ns. The review of the first cut found v2 at 15.9 ns at slow. v2 also drove M11's gate, so a precharge kick moved the output common mode by about 24 mV for 10 ns at tt.

Cause
-----

The recovery time is the tap's source resistance times the tap capacitance, times the log of the kick over 2 mV. A larger decoupling capacitor lowers the kick but lengthens the time constant more than it shortens the log, so it makes the recovery slower. Adding M11's filter to v2 (step below) made it slower again, 19.4 ns at ss, 1.14 V, 0 C.

Fix
---

- M11's gate takes its own copy of v2, through 40 kOhm of rppd into 0.15 pF (vtail), so a kick on v2 reaches M11 about six times smaller (32 mV for a 203 mV kick at ss).
- The ladder's segments are 0.92 times as long, which raises the ladder current to about 110 uA at tt. The generator and ladder draw 114 uA at ss and 147 uA at ff, 1.26 V, 85 C with the lowest resistors, against the 150 uA budget.
- The tap decoupling falls from 0.35 pF to 0.22 pF.

v2 now recovers in 13.3 ns and v4 in 11.6 ns at ss, 1.14 V, 0 C (8.8 and 8.4 ns at ff, 1.26 V, 85 C), and every reference, vtail included, settles to 0.1% within 59 ns of pd release (bias generator testbench, schematic, commit cc51d46). A 1 pF capacitor on the vcmo tap alone, tried for the CMFB's wake-up, slowed v2 to 18.3 ns and v4 to 16.4 ns at ss, because the taps share the string, and was taken out.
