Operating point of the loop testbench
=====================================

The loop testbench freezes the switches in each closed-loop state and needs a DC path at the summing nodes and the CMFB node. With bare 1 TOhm and 1 GOhm resistors ngspice never found the operating point by Newton, gmin or source stepping; its transient fallback stopped before the slow nodes settled, so the output common mode sat 20 mV to 600 mV from vcmo and the differential output, open at DC, ran to a rail. Sixteen bistable cells in each of four copies made it worse, and a first ``op`` with every switch open failed outright.

The testbench now loads the lines with the cells' unit capacitors (the rows at rest) instead of the cells, reads vdd from ``.csparam`` instead of an operating point, and holds the summing nodes and the CMFB node through 100 MOhm from servos of gain 100. The transient fallback then settles, and the common-mode error is 0.03 mV at tt (loop testbench, schematic, the CI run named in the README's results table). The servos hand over to the loops' own paths below 2 MHz. On the common-mode loop that handover makes a 0 dB crossing of its own, which the testbench first took for the crossover; margins are now read at the last crossing (see the note on the CMFB loop gain).
