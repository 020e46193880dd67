Gain of the extracted unit capacitor
===================================

Symptom
-------

With the extracted cell array in the column (signoff/cosca.toml edited on a copy to list cim_array with its layout in place of cim_cell, every other block as in commit 6548cf5), the inl testbench at tt meets the INL row with 0.0029 LSB but misses the project's gain row: the 16-row full scale is 0.568 LSB above 16 LSB, against 0.25 LSB. The mac testbench at tt reads its all-one sum as 15.56 LSB against 14.96 LSB with the schematic array.

Cause
-----

The row_charge testbench reads 9.516 fC onto colp at tt on the extracted array, 4.2% more than the 9.134 fC of the kit's 2.2 um unit at 1.2 V. The extraction puts 0.336 fF between each line and its own row's bottom plate: TopMetal1 crosses the 0.6 um of Metal5 that MIM.c asks for around every MIM, and the top plate's edges stand over that margin. Less the 0.030 fF to the other line's plate, the unit grows by 0.306 fF. Cint and Ch are still the schematic's 48 units each, so the single-plane full scale grows by the same 4%.

Fix
---

Only the ratio of the row's unit to the integrating capacitor's sets the gain. A lone 2.2 um unit drawn with one TopMetal1 tab across its margin extracts 0.298 fF between its plates in the same extraction style, so Cint and Ch drawn from the same unit carry nearly the same share, and the full scale should then fall back to within about 0.5% (0.08 LSB) of the schematic's. The row stays missed with the drawn array until the capacitor array is drawn; it was not rerun with both. The model reads the extracted array's unit together with its rows' wiring (``netlist_unit`` in cosca/model.py), so that its full scale follows the layout; the model testbench was not run on this change.

With the capacitor array drawn as well, both sides of the ratio carry their wiring, and the gain row holds: 0.054 LSB at tt, 0.050 at slow, 0.070 at fast, 0.051 at sf and 0.067 at fs, and 0.027 to 0.067 LSB over the ten mismatch samples at tt (inl testbench, every leaf extracted, clean-clone CI run of b9912b9).
