Sequencer supply cut in power-down
==================================

Symptom
-------

With clk stopped and pd high, the sequencer's kit cells leaked 2.03 uA at ff, 1.26 V, 85 C (their own testbench), and the pd testbench read 2.59 uA for the whole macro against the specification's 2 uA.

Design
------

The sequencer holds nothing worth keeping over power-down, so its core (cosca_seq_core, every flip-flop of the sequencing) sits behind a pMOS header that pd opens, and only a small always-on part (cosca_seq_aon) stays on vdd. Yosys maps the two as separate tops, and spice/sequencer.spice joins them with the header, its driver and the decoupling of the core supply.

The always-on part holds the release synchroniser (two flip-flops set at once by pd or rst_n) and an isolation gate on each of the 31 outputs, the status outputs included. While the synchroniser is set, each output is forced to its wake-up level (rst, ph_l, ph_p, sel2r and cm_init high, the rest low). Yosys maps these to and2 and nand2b cells whose isolating input alone decides the output, so a core output near 0 V does not draw current through them. Isolation gates were chosen over shunt clamps, because a clamp holding a cell output high would feed the cut supply back through the output pMOS's drain and well. The core's flip-flops are held in reset by the synchroniser until its second clk edge after pd falls, so each is reset while powered and the sequencer starts in wake-up, and the isolation lets go on the same edge.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - header
     - sg13_lv_pmos, 140 um / 0.2 um, 28 fingers
     - 0.2 um leaks 1.0 nA/um at ff, 85 C against 4.1 nA/um at 0.13 um, for 1.4 times the on-resistance (3.5 kOhm um at ss, 0 C)
   * - header driver
     - sg13g2_buf_4 on vdd
     - a sharp gate edge from the pd pin's 1 kOhm source in the testbenches
   * - decoupling
     - cap_cmim, 60 um x 60 um
     - holds the core supply through the clock edges, and charges through the header within a clk period

The leakage figures of the header device come from an operating-point run of single devices, made by hand outside the project's testbenches.

Results
-------

The header testbench (benches/header.sp, schematic) runs the kit-cell sequencer behind its header beside the cosimulated RTL, both driven from the same pins. pd is released with the core supply at 0 V, raised again during the wake-up with clk stopped, and released with the core still charged. At every tick, 2 ns after the clock edge, each of the 31 outputs of the kit cells must show the RTL's level (mismatches), and the core supply must reach 95% of vdd within one clk period (2.5 ns) of pd falling (ramp_ns). In the CI run named in the README's results table (the flow's netlist, with the clock gates) the core supply was restored in 1.69 ns at slow and 1.09 ns at fast, with no mismatch at either corner. The pd testbench then reads 1.002 uA at fast against the specification's 2 uA, with the core's supply at 22 mV; the earlier Yosys netlist, without the gates, gave 1.64 ns, 1.04 ns and 0.882 uA (CI run of 7bcacd0).

The first fast run raised pd 0.65 ns before a sample and counted two mismatches (cm2 and cm_init). The kit cells had reached their wake-up levels within 0.5 ns; the cosimulated RTL answers an input 1 ns late, d_cosim's default delay, so the reference had not yet moved. pd now rises just after a clock edge, 2 ns before the sample.

The testbench takes about 8.5 minutes a corner for 105 ns, so it runs at slow and fast only, the corners that the plan names for this check.
