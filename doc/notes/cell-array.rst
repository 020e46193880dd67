Drawn cell array
================

The cell array cim_array holds the column's 16 cim_cell rows between a dummy row at each end. It is drawn by ``layout/cim_array.tcl`` in Magic: one row is drawn once as the Magic cell cim_cell from the kit's generated devices and stepped 18 times at a 6.0 um pitch, without mirroring, so every row and every unit capacitor has the same shape and the same neighbours. ``make layout`` writes ``build/layout/cim_array.gds`` and the schematic that LVS compares it with, ``build/layout/cim_array.spice`` (the cim_cell netlist and ``spice/cim_array.spice``, which ``spice/cim_array.py`` types out). The picture is ``doc/cim_array.png``.

Row
---

The row is 21.1 um wide. Its 18 devices stand in two rows of ten columns at a 1.8 um pitch, in signal order: the access device of q, the two storage inverters, the access device of qb, the NAND pair of q, the NAND pair of xd, the ``active`` inverter, the plate_n driver, the always-on pass gate and the plate_p driver. nMOS devices sit above a vss rail with a substrate tie along the whole row, and pMOS devices below a vdd rail with its well tie. The two unit capacitors (2.2 um cap_cmim) sit over the drivers, Cminus over the plate_n driver and Cplus over the plate_p driver, and each driver reaches its bottom plate through a via stack from Metal1 to Metal5.

.. list-table::
   :header-rows: 1

   * - layer
     - use
   * - Metal1
     - contacts, the n to p risers of each output, gate links, rails
   * - Metal2
     - the crossing of q and qb in the latch, the nand jumpers, the pass gate's gate ties
   * - Metal3, vertical
     - bl, blb, and the vdd and vss straps that join the rows' rails
   * - Metal4, horizontal
     - wl and xd, under the bottom plates
   * - Metal5
     - the unit capacitors' bottom plates
   * - TopMetal1, vertical
     - colp and coln, 1.8 um wide, over the top plates

Lines and dummies
-----------------

colp and coln run the height of the 16 rows as TopMetal1 stripes that are the top plates' own metal, and reach 0.45 um into each dummy row, 1.65 um short of the dummy's top plate. bl, blb and the supply straps run through all 18 rows. wl and xd cross the row under the bottom plates, so the plates screen them from the lines over most of their length.

The dummy rows are the same cell. Their wl and xd are tied to the vss strap by a Via3 at the crossing, so their NAND holds plate_n at vdd and plate_p at vss, and their top plates are carried on TopMetal1 beyond the array's ends to a TopVia1 landing and a Metal4 bus to vss. The lines can be reached from above on TopMetal2, past the bottom dummy.

Ports are labelled in the top cell: vdd, vss, bl and blb on their Metal3 lines, colp and coln on the stripes, and wl0 to wl15 and xd0 to xd15 on Metal4 at the array's left edge. The extracted netlist takes its port order from ``spice/cim_array.spice``.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - command
     - result
   * - kit DRC, LVS, extraction
     - ``signoff run signoff/cim_array.toml``
     - no violation; LVS matches; 376.6 fF of wiring (cim_array.wiring_fF)
   * - LU.b and the wide-metal spacing rules
     - ``make layout-rules``
     - no violation
   * - area
     - cim_array.area_um2
     - 2,425 um\ :sup:`2` (21.4 um by 113.3 um)

Extracted with ``parasitics = "c"``, colp carries 18.1 fF of wiring and coln 18.6 fF (6.7 fF of it between the two lines), bl 19.5 fF, blb 14.9 fF, and each wl and xd about 3.3 fF, against the estimates of 25, 30, 4 and 3 fF that the column held before. Each inner row couples 0.336 fF from colp to its own plate_p (0.334 fF from coln to plate_n) and 0.030 fF to the other plate; the two end rows couple 0.328 fF, because the stripes end beyond them. Each xd line couples 25.7 aF to coln and 16.3 aF to colp where it leaves the plates' cover, so a row drive that rises moves 11 aC between the lines whatever the row holds, about 0.06% of an LSB; the row_charge testbench does not measure it.

Row charge
----------

The row_charge testbench (``benches/row_charge.sp``) writes a 1 into every row at once through the bit lines, holds colp and coln at vcmi (VDD/3) with the testbench's sources, raises each row's xd in turn and integrates each source's current over 2 ns from the edge. The figure is the largest difference of any row's charge from the mean of the 16 rows, on either line, in percent of that mean. Its limit of 0.5% follows from the transfer: a row that far from the mean moves a single-plane level by 0.005 LSB, and 16 rows of such errors bend the 17-level transfer by at most 8 x 0.005 = 0.04 LSB, a sixth of the INL row's 0.25 LSB. The post step refuses a row of the wrong sign and a mean outside 0.8 to 1.25 times the unit's charge, Cu VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - row_err_pct
     - colp mean (fC)
     - coln mean (fC)
   * - tt
     - 0.118
     - 9.516
     - -9.490
   * - slow
     - 0.108
     - 9.867
     - -9.842
   * - fast
     - 0.130
     - 9.081
     - -9.048
   * - sf
     - 0.118
     - 9.040
     - -9.014
   * - fs
     - 0.118
     - 9.994
     - -9.966

All figures are from ``signoff run signoff/cim_array.toml`` on the extracted array of commit 6548cf5 (SIGNOFF PASS, 30 s for the whole run). The worst row is row 15, next to the top dummy, at every corner. Each corner's simulation takes under a minute. At tt the mean is 4.2% above the 9.134 fC of the kit's unit at 1.2 V, which the note on the extracted unit's gain explains.

In the column
-------------

``spice/column.spice`` instantiates cim_array in place of the 16 rows and keeps wire estimates only between leaves: 2 fF on each line for about 20 um of TopMetal1 to the line switches, and 2 fF on each bit line for about 20 um of Metal3 to the write and read devices. With signoff/cosca.toml edited on a copy to list cim_array with its layout in place of cim_cell, the mac testbench at tt (``signoff sim signoff/cosca.toml mac --corner tt --samples 0``, extracted array and amplifier core, schematic switches) gives 0.0049 LSB against the 0.25 LSB row and reads every weight back, in 139 s of wall time with other runs on the machine; the same testbench on the schematic array gives 0.0081 LSB in 128 s. Its all-one sum reads 15.56 LSB against 14.96 LSB on the schematic array, which is the larger extracted unit.
