Wake-up reference conversion
============================

The wake testbench compares the output 200 ns after pd release with a reference conversion of the same input, all 16 rows in one plane. The reference was the third conversion, about 440 ns after release. Against the eighth conversion the common-mode error at fast grew from 0.303% to 0.312%, so the reference was itself still moving. Two successive conversions that agree within 0.01% do not show a settled reference either, because the CMFB refresh leaves a fixed share of the error each period and a slow refresh moves little per conversion while it is still far from its end.

The slowest settling of the output common mode is the refresh once per period (one cm1 and cm2 pair every 16 ticks). Each refresh leaves Cc/(Cc + Cs) of the sense capacitors' error, so the time constant is the period over ln((Cc + Cs)/Cc). The post step reads Cc and Cs from the sc_cmfb netlist that was simulated and fails when the reference is read earlier than ten of those time constants after release, or when it still moves by more than 0.01% from the conversion before it. With the first cut's Cc of 43 fF and Cs of 30 fF the time constant was 76 ns, and the reference, the sixth conversion, is read 800 ns after release, 10.6 time constants. With the mended CMFB (Cc 30 fF, Cs 100 fF) it is 27 ns. The formula leaves out the gate capacitance of M3c and M4c on the CMFB node (about 130 fF); the note on the CMFB's wake-up puts the share moved per refresh at about half with it, a time constant of 58 ns, and 800 ns is 13.9 of those. Once the reset period refreshed at the tick rate, the testbench first read its refresh period there (5 ns); it now reads the spacing of the plane's and the hold's refreshes, one period.

A first version kept the sequencer idle between the 200 ns conversion and two late ones, to shorten the run. It failed its own check at tt: the conversion after nine idle periods and the one after it differed by 0.022% in common mode (wake testbench, tt, schematic, commit 435d2a1). In idle the outputs are shorted, and the refresh appears to settle to another point than during conversions, which the next conversions leave at the refresh time constant. The conversions now run back to back from the first one, as in use. The reference moves by 0.00033% at tt and 0.00020% at fast from the conversion before it (wake testbench, schematic, commit 6c440ed). Against this reference the common mode at 200 ns is 0.028% off at tt and 0.309% at fast, and the plane output 0.0057% and 0.0168%. The idle version took 3.6 minutes at tt and the back-to-back one 3.3 minutes, because the time step follows the clock more than the activity (see the note on run time).
