Sequencer clock gating
======================

Symptom
-------

Every flip-flop of the kit-cell sequencer was clocked at 400 MHz, because Yosys turns the enables of the RTL into multiplexers that feed each output back to its input. The x, xd and status registers change a few times in a period and drew most of the sequencer's power, which was 0.61 mW against the plan's 0.25 mW budget (see the note on the sequencer's power and leakage).

Design
------

The core's registers are clocked in four groups, each through the kit's latch-based clock gate (sg13g2_lgcp_1). The gate's latch holds the enable while clk is high, so a gated clock has no glitch.

.. list-table::
   :header-rows: 1

   * - group
     - registers
     - enable
     - edges in a four-plane conversion
   * - free-running
     - state, tick counter, request, phase controls (28 flip-flops)
     - always
     - 96
   * - activations
     - x_held (16)
     - the edge that starts a plane period
     - 4
   * - row drive
     - xd and its flag xd_on (17)
     - the rise of xd at tick 8, and its fall at tick 1 once it has risen
     - 8
   * - status
     - busy, valid, plane (4)
     - tick 15, the period boundary
     - 6

The RTL describes the gate as cosca_clock_gate, which is the kit cell when Yosys reads it (SYNTHESIS defined) and a latch with an AND gate in Icarus and the cosimulation.

Without a clock tree the gate delays its clock by 0.1 to 0.3 ns, so registers on the bare clk would launch before the gated ones capture. The free-running group is therefore clocked through an always-open gate of the same cell. It carries the largest load, so its edge is never earlier than a gated group's, and the gated registers hold their data. The data are also made to hold by construction. The status registers take the state that follows the boundary, which is the same just before and just after the boundary edge. xd takes x_held or zero by its own flag, so it depends on no free-running register, and x_held moves only on the edge that starts a plane period, when the xd gate is closed. The request and plane-count registers stay on the free-running clock, since their data come from free-running registers on the edge where they load.

Results
-------

The project's own Yosys script of that time (commit b8ad37b) mapped the core to 193 kit cells (4430 um2) with 65 flip-flops and 4 clock gates, against 216 cells (4640 um2) with 64 flip-flops and 20 multiplexers before (4 now). The logic testbench passes on the RTL (logic bench, commit 8fc63ef), and a by-hand run of the same testbench in Icarus on the Yosys netlists, with the kit's Verilog cell models stripped of their specify blocks (zero delay), gave no miss either. That gate-level run is not one of the project's testbenches. The column's testbenches now simulate the netlist of the OpenROAD flow's synthesis (see the note on the routed sequencer), which gives 228 core cells with 65 flip-flops and 4 clock gates, and 39 always-on cells (build of commit 8b43b81).

The power testbench at tt (one four-plane conversion at a 25 MHz bit clock, kit-cell sequencer driving the extracted core and the schematic cells) reads the whole column's power and the share that enters the sequencer's cells, which includes the charge of the controls and row lines that they drive:

.. list-table::
   :header-rows: 1

   * - run
     - sequencer_mw
     - power_mw
     - rest of the column
   * - before the gating: commit 7bcacd0 with the sequencer probe of commit 51e3764 applied, reltol 1e-3
     - 0.624
     - 1.012
     - 0.388
   * - after the gating: commit 8b43b81, reltol 1e-3
     - 0.412
     - 0.800
     - 0.388
   * - after the gating: commit 8b43b81 with reltol 3e-3, the testbench as CI runs it from commit fc7039b
     - 0.412
     - 0.800
     - 0.388

The gating takes 0.21 mW off the sequencer. Its 0.41 mW is still above the plan's 0.25 mW budget for the sequencer, but that share counts the switch gates and the xd lines of the column, and the whole column meets the power row, 0.80 mW against 1.2 mW (signoff sim at tt on each commit, schematic cells, extracted core).

The header testbench (slow, schematic, kit cells) found no mismatch between the kit cells and the RTL at any tick through pd entry and exit, and the core supply reached 95% in 1.64 ns, after the change (signoff sim at commit b95ad8c). With the flow's netlist it reads 1.69 ns at slow and 1.09 ns at fast, again with no mismatch (signoff sim at commit 8b43b81).
