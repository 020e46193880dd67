Column operating point
======================

The first full-column runs stopped before the transient: Newton, gmin stepping and source stepping all failed on the operating point, and the transient fallback left the nodes at NaN. Sixteen bistable 6T cells, floating summing and halving-capacitor nodes and the class-AB amplifier's local loops give the solver no unique point to find.

Every column testbench now starts from zero with ``uic`` and ramps vsupply from 0 V over 10 ns (20 ns in the wake and pd testbenches), then releases ``rst_n``. The column powers up as it would on a chip, and the weights are written after the ramp.
