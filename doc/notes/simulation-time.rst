Run time of the column testbenches
==================================

The first single-plane transfer run took 3.6 minutes for 340 ns, which put the whole inl row (five corners and ten mismatch samples of 2.1 us each) far beyond the CI budget. ngspice caps the time step at the print step when no maximum is given, so ``tran 20p`` forced 20 ps steps, and the clock's pulse source added four breakpoints every 2.5 ns.

The testbenches now print at 100 ps (50 ps in settle, which keeps reltol 1e-4), run the clock as a sine where it reaches only the sequencer's input bridge (the power testbench keeps a pulse, since its kit-cell sequencer sees the edge), and use reltol 1e-3. Two-level trial runs at tt on the schematic gave the same held levels with reltol 1e-4 and 1e-3 within 1 uV (-0.3984154 V and -0.3984142 V). A 340 ns run now takes 49 s.

Where the time steps go
-----------------------

A five-conversion copy of the inl testbench (695 ns, tt, schematic) with ``rusage all`` took 11475 time points, 1208 of them rejected, and 89% of the analysis time went into loading the device models. In the ticks where no control changes, ngspice stepped at the 100 ps cap, and the steps followed the clock's sine (about 16 a tick when the cap was raised), so the clock sets the step count more than the column's activity. The same copy was run with other settings:

.. list-table::
   :header-rows: 1

   * - settings
     - time points
     - level 0 to level 4 against the first row
   * - reltol 1e-3, steps up to 100 ps (the testbenches' settings before)
     - 11475
     - reference
   * - reltol 1e-3, steps up to 100 ps, without the clock pin's 10 fF
     - 11475
     - within 0.1 uV
   * - reltol 1e-3, steps up to 500 ps
     - 10706
     - within 4 uV
   * - pulse clock with 100 ps edges, steps up to 500 ps
     - 16474
     - within 13 uV
   * - reltol 2e-3, steps up to 250 ps
     - 8364
     - within 22 uV
   * - reltol 3e-3, steps up to 250 ps
     - 7019
     - within 35 uV

The shifts are nearly common to all levels: from level 0 to level 4 the span grew by 12 uV at reltol 3e-3, a gain change of 0.006%. The inl, mac and mac_long testbenches now run at reltol 3e-3 with steps up to 250 ps. settle keeps reltol 1e-4 and 50 ps, since its band is 0.8 mV, and wake keeps reltol 1e-3, since it bounds the reference's movement to 0.01%, about 60 uV of common mode.

Run times at tt on the schematic, wall clock on the shared 8-core machine while one other simulation of this work and other work ran, so each figure can be off by a third:

.. list-table::
   :header-rows: 1

   * - testbench
     - simulated
     - before
     - after
     - figures before and after
   * - inl
     - 2132 ns
     - 8.2 min
     - 5.6 min
     - inl_lsb 0.00140 and 0.00145, gain_err_lsb 0.0690 and 0.0687, line_min_v 0.0876 V and 0.0887 V
   * - mac
     - 892 ns
     - 4.3 min
     - 2.6 min
     - sum_err_lsb 0.0045 and 0.0050, read_errors 0 and 0
   * - mac_long
     - 2092 ns
     - 8.2 min
     - 6.4 min
     - sum_err_lsb 0.0049 and 0.0052, read_errors 0 and 0
   * - settle
     - 340 ns
     - 2.6 min
     - unchanged
     - settle_ns 9.90
   * - wake
     - 853 ns (500 ns before its reference moved)
     - 3.3 min
     - unchanged
     - cm_err_pct 0.028, plane_err_pct 0.0057

"Before" for mac and mac_long is their new stimulus with zero weights at the old settings. Each figure is from a single run: before, inl and settle at commit 699e971 and mac and mac_long at 435d2a1; after, inl and mac_long at a1a0ae8 and mac at 82331f9; wake at 6c440ed. The planted fault in the cells' row gate reruns mac at every corner, which adds five mac runs to CI.

The whole CI run
----------------

The clean-clone CI run of 7bcacd0 took 55 minutes on 8 cores against the 30 minutes aimed at. signoff starts the testbenches' runs in the order of the specification's rows, whatever the order of the testbenches in signoff/cosca.toml, so power, one 23-minute run at tt, starts after the 31 runs of inl, settle, loop, wake and pd and sets the end of the run. Attempts, each a single signoff sim run at tt on commit 8b43b81 (schematic cells, extracted core, kit-cell sequencer from the flow's synthesis) while up to seven other runs shared the machine:

.. list-table::
   :header-rows: 1

   * - attempt
     - wall clock
     - figure
     - kept
   * - testbenches listed longest first in signoff/cosca.toml (commit 7bcacd0)
     - no change in the order of the runs
     - none changed
     - no; the order went back to the listed one
   * - inl with steps up to 1 ns in place of 250 ps
     - 5 min 56 s against 5 min 8 s
     - inl_lsb 0.00156 against 0.00151, gain_err_lsb 0.0734 against 0.0737
     - no: the clock's sine sets the step, not the cap
   * - power at reltol 3e-3 in place of 1e-3
     - 18 min 25 s against 22 min 35 s
     - power_mw 0.8004 against 0.7999, sequencer_mw 0.4120 against 0.4116
     - yes
   * - power at reltol 1e-3 with a 100 ps print step (so steps up to 100 ps)
     - 18.5 min, with fewer runs beside it
     - power_mw 0.7986
     - no: no faster than the reltol change, and further from the reference
   * - power at reltol 3e-3 with a 100 ps print step
     - stopped at 172 ns
     - ngspice: time step too small at bank_gate
     - no

The power testbench keeps its 50 ps print step with reltol 3e-3. The figure moved by 0.07%, against the row's 33% margin. The CI run that the README names gives the whole run's time.
