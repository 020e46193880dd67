Sequencer power and leakage
===========================

The synthesised sequencer has 221 kit cells with 66 flip-flops, and every flip-flop is clocked on every tick: the enables of the RTL became multiplexers that feed each output back to its input. Its own testbench (benches/blocks/sequencer_cells_tb.sp, typical, 400 MHz) gave 0.61 mW during a four-plane conversion, most of it clocking flip-flops whose data did not change, against a budget of 0.25 mW, simulated from the kit cells' SPICE with no layout extracted. At ff, 1.26 V, 85 C with pd high and clk stopped the cells leak 2.03 uA, more than the macro's 2 uA on their own.

The supply cut is made: the core sits behind a pMOS header opened in pd, with the release synchroniser and the isolation gates on the always-on vdd (see the note on the sequencer's supply cut). The clock gating of the x, xd and status registers (about 41 flip-flops, about 0.3 mW) is not made yet, so the power row is met with the sequencer's cells drawing about 0.6 mW at 400 MHz.
