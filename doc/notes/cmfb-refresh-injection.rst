Common-mode pumping by the CMFB refresh
=======================================

In the first sc_cmfb the four switches of each refresh capacitor opened on one edge. The channel charge of the output-side switch landed in the refresh charge every cycle and walked the output common mode 20 to 30 mV away from vcmo.

The switches on the vcmfb side now open two gate delays before the output side, and each phase waits for the other phase's late switches, so the wake-up ticks (which have no gap between cm1 and cm2) cannot overlap them. The pumping fell to about 2 mV. The remaining offset is charge injection as well and is still open (wake testbench, cm_err_pct).
