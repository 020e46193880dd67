Run time of the column testbenches
==================================

The first single-plane transfer run took 3.6 minutes for 340 ns, which put the whole inl row (five corners and ten mismatch samples of 2.1 us each) far beyond the CI budget. ngspice caps the time step at the print step when no maximum is given, so ``tran 20p`` forced 20 ps steps, and the clock's pulse source added four breakpoints every 2.5 ns.

The testbenches now print at 100 ps (50 ps in settle, which keeps reltol 1e-4), run the clock as a sine where it reaches only the sequencer's input bridge (the power testbench keeps a pulse, since its kit-cell sequencer sees the edge), and use reltol 1e-3. Two-level trial runs at tt on the schematic gave the same held levels with reltol 1e-4 and 1e-3 within 1 uV (-0.3984154 V and -0.3984142 V). A 340 ns run now takes 49 s.
