Ladder taps low by the power-down switch
========================================

The pMOS that cuts the reference ladder in power-down adds about 17 Ohm at the top of the string, so every tap read low, by up to 1.4 mV at 5VDD/6.

The top rppd segment is shortened (l = 14.77 um) to absorb the switch. At ff, 85 C a residual of +0.5 mV remains at 5VDD/6, since the switch and the resistor drift apart over the corner. Both figures are from the schematic; the runs that gave them were not recorded.
