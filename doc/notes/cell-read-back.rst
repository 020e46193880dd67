Bit lines above the supply during a read
========================================

The mac testbench reads each weight back as the bit-line difference 1.9 ns after the word line rises. At tt that difference is 1.239 V in magnitude for every row, 39 mV more than the 1.2 V supply, so one bit line leaves the rails.

A side run of the mac testbench at tt on the schematic cells (outside CI, deck and log in build/side, the read of row 0 from 620 ns) shows where the extra voltage comes from. It printed the bit lines at each step of the read:

.. list-table::
   :header-rows: 1

   * - instant
     - bl
     - blb
   * - precharge still on (620.45 ns)
     - 1.200 V
     - 1.207 V
   * - precharge released, word line still low (620.95 ns)
     - 1.235 V
     - 1.236 V
   * - sensed, 1.9 ns after the word line rises (622.95 ns)
     - 1.239 V
     - 0.7 mV
   * - word line falling (lowest over all reads)
     - -12.4 mV
     - -12.5 mV

Both lines float once the precharge pMOS turns off. Its gate rises through the full supply, and the gate-drain overlap capacitance and the channel charge released by the turning-off device lift each line by about 35 mV. The rising word line adds about 4 mV more through the overlap of the access transistors on the line that stays high. The line on the cell's low side is pulled to vss by the cell and dips 12 mV below it when the word line falls, through the same overlap.

This does no harm. The high line sits 40 mV above the supply, which forward-biases the precharge device's drain junction by 40 mV, far below conduction, and pushes no charge into the cell, whose high node is held by its pull-up and sees the line only through an access transistor with its drain above its source. The sensed difference is what a sense amplifier on the bit lines sees, and every weight of the pattern reads back (read_errors 0 in mac at every corner). The precharge belongs to the bank's read circuits, not to the column, so the testbench's device stands for them and is kept as drawn.
