Wiring between the array's plates
=================================

Symptom
-------

With the drawn array and the drawn 4 um and 20 um gates listed with their layouts in signoff/cosca.toml (cim_cell and the sampling gates still schematic), the inl testbench at tt met its INL row (0.0015 LSB) but missed the gain row: 0.808 LSB against 0.25 LSB (``signoff sim signoff/cosca.toml inl --corner tt --samples 0``, on the array of commit 9ebd974). Every step of the transfer was 5.1% short of VDD/24.

Cause
-----

The ratio testbench read each group as 383 fF where its 48 units make 365.4 fF, so 17.6 fF of wiring lay between each group's top and bottom plates: the TopMetal1 strip that joined a column's top plates ran over the merged Metal5 bottom plates between the units and along their edges. The gain is 2 Cu/Cint, and the schematic cell's Cu carries no wiring at all. A lone cap_cmim from the kit's generator extracts 0.18 fF of its own between its plates, so no drawn unit reaches the schematic's value.

An earlier form of the same wiring failed the halving rows. With Ch's top plates joined by TopMetal2 fingers over the whole column, Ch read 0.26 to 0.29% above Cint at tt (0.25% allowed), the fingers' fringe reaching the bottom plates beside the TopMetal1 strips.

Fix
---

Each unit's pad now rises through a TopVia2 to a TopMetal2 strip, which lies farther from the bottom plates, and the bottom plates are no longer merged under the strip but joined by a Metal4 line at their edge. The wiring between each group's plates fell to 13.5 fF (0.28 fF a unit, against the lone unit's 0.18 fF), and every group carries the same, so the ratios agree within 0.033%.

State
-----

The same inl run on the array of commit afc875b gives 0.671 LSB (a full-scale error of -4.19%), with the INL at 0.0015 LSB and the offset at 0.040 LSB. The rest cannot be removed from the array alone. The gain holds only if the cell array's Cu carries the same wiring between its plates as a unit of this array, 0.28 fF at tt. The drawn cell array's unit should be compared with it, and what is left over falls to the gain trim. The column's model now reads Cint from the array in the simulated netlist, with the wiring between the group's two plates where the array is extracted, so that it shows the same gain as the transistors.
