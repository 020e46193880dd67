Skew between the complementary plate drivers
============================================

With equal inverter sizes the plate_p path of cim_cell, whose first stage is an always-on transmission gate, led plate_n by 20 ps on the active edge and lagged it by 20 ps on the return (28 ps at sf). The lines then saw unequal charge for that time.

The pMOS of the ``active`` inverter and of the transmission gate were widened from 0.30 um to 0.45 um. The skew is now 19 ps or less at tt, sf and fs in the cim_cell testbench (schematic).
