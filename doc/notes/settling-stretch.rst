Settling for a 50 MHz bit clock
===============================

Symptom
-------

The settling stretch row asks for 0.1% of the full-plane step within 7.5 ns. The column settles in 10.27 ns at slow, 8.74 ns at sf, 8.34 ns at fs, 8.26 ns at tt and 7.07 ns at fast (settle testbench, extracted core, clean-clone CI run of 5a1945f). The 15 ns row of the 25 MHz bit clock is met at every corner.

Cause
-----

At slow the accumulate loop crosses over at 124.6 MHz with 67.6 degrees (loop testbench, extracted core, same run), a time constant of 1.28 ns, and the model testbench reads a slew rate of 0.29 V/ns at slow (see the note on the column model). The output slews until its error falls to about SR tau = 0.37 V, then decays linearly over ln(0.37 V / 0.76 mV) = 6.2 time constants, 7.9 ns, so with the slewed part and the drivers' edge the step takes about 10 ns. Reaching 7.5 ns needs a crossover near 175 MHz at slow with more slew current, while the phase margin row holds the lowest differential margin, at fast in the Cint-alone state, at 55 degrees or more; that margin is 64.3 degrees on the extracted core.

Attempts
--------

Each attempt changes the compensation capacitors on the amplifier's outputs (Ccomp_p and Ccomp_n, 16 um square MIMs) or every bias current at once, through the width of bias_gen's reference diode Mdiode (4 um: 1.5 times the currents at 2.66 um, twice at 2 um). Each was run once with signoff sim at slow (settle) and at fast (loop) with ``--schematic`` on a copy of commit 5a1945f; the last two rows also on the extracted core of the CI run of 5a1945f, with the two Ccomp devices and Mdiode's two fingers edited in its extracted netlist, since the drawn core was not redrawn for an attempt.

.. list-table::
   :header-rows: 1

   * - attempt
     - source
     - settle at slow (ns)
     - pm_deg at fast (deg)
   * - the design as it is
     - schematic
     - 9.91
     - 69.0
   * - 1: Ccomp at half its area (11.3 um square)
     - schematic
     - 8.06
     - 59.7
   * - 2: bias currents 1.5 times
     - schematic
     - 8.65
     - 67.8
   * - 3: both
     - schematic
     - 7.33
     - 58.2
   * - 4: bias currents twice
     - schematic
     - 8.43
     - 66.7
   * - 5: bias currents twice, Ccomp 13.5 um square
     - schematic
     - 7.73
     - 61.9
   * - 6: bias currents 1.5 times, Ccomp 13.5 um square
     - schematic
     - 7.89
     - 63.2
   * - the design as it is
     - extracted core
     - 10.27
     - 64.3
   * - 3 on the extracted core
     - extracted core, devices edited
     - 7.66
     - 53.6

Only attempt 3 met 7.5 ns, and only on the schematic. On the extracted core it settles in 7.66 ns and its differential margin at fast falls to 53.6 degrees, below the phase margin row's 55 degrees, with the crossover at 211.7 MHz. Doubling the currents gains little over 1.5 times them (8.43 ns against 8.65 ns at slow); why was not traced. None was kept: every attempt that comes near 7.5 ns takes the phase margin row, which binds, below or close to its limit once extracted.

Fix
---

None within this amplifier's sizing. A faster loop at the same margin would need its non-dominant poles moved higher, which these attempts did not try. The row stays in signoff/pending with its best figure, 10.27 ns at slow on the extracted core.
