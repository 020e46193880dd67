Common-mode pumping by the CMFB refresh
=======================================

In the first sc_cmfb the four switches of each refresh capacitor opened on one edge. The channel charge of the output-side switch landed in the refresh charge every cycle and walked the output common mode 20 to 30 mV away from vcmo.

The switches on the vcmfb side now open two gate delays before the output side, and each phase waits for the other phase's late switches, so the wake-up ticks (which have no gap between cm1 and cm2) cannot overlap them. The pumping fell to about 2 mV. Both figures are from the schematic at tt; the runs that gave them were not recorded.

In the column's wake testbench the output common mode 200 ns after pd release still differed from its steady value by 0.116% at tt, against 0.1% (wake testbench, schematic, before the change below). Most of that is not the refresh: the ADC capacitors, at 0 V, pull the common mode down by about 330 mV when ph_s first connects them, and the common-mode loop recovers at 0.61 per tick, which leaves about 0.5 mV at the reading. A smaller part is a wake-up residual that follows the output-side switches' kick. Halving the output-side refresh switches (4 um to 2 um) moved that residual so that the two partly cancel: 0.022% at tt and 0.0075% at slow, but 0.13% at fs and 0.30% at fast, where the residual has the other sign (wake testbench, schematic, the CI run named in the README's results table). A faster common-mode loop is the fix at the cause, and it conflicts with the common-mode phase margin, which is also open.
