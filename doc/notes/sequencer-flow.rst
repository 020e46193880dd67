Routed sequencer
================

The sequencer is taken through the kit's stock OpenROAD flow scripts (``$FLOW_HOME``) by ``flow/run.sh``, which places, routes and reports it in build/flow and prints the figures of the flow testbench. The top is cosca_seq as a whole, the core and the always-on part together, read from every source in rtl/ except the cosimulation wrapper through the flow's slang front end. Synthesis keeps cosca_seq_core and cosca_seq_aon as modules of their own (``SYNTH_KEEP_MODULES``), and the Makefile cuts each of them out of the flow's synthesised netlist (``1_2_yosys.v``) for the kit-cell netlists that the power, pd and header testbenches simulate. One synthesis thus serves both, and ``flow/run.sh`` remakes the column's netlists from it before placing, so the routed cells and the simulated cells cannot drift apart.

The stock flow knows one supply, so the routed block has a single VDD. The core's header, its driver and the decoupling of the core supply are devices of the column's SPICE (spice/sequencer.spice), outside the routed block. The always-on part's isolation gates and synchroniser are routed with the core and timed as one clock domain with it.

Setup
-----

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - clock
     - clk, 2.5 ns
     - 16 ticks per bit period at a 25 MHz bit clock
   * - input and output delay
     - 0.5 ns on start, planes, x and every output, 50 fF on every output
     - the column reads the outputs 2 ns after the edge, as the header testbench samples them
   * - rst_n, pd
     - false paths
     - they set the release synchroniser at once, with or without clk
   * - derate
     - 0.95 early, 1.05 late
     - the specification's 5%
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired, hold margin 50 ps
     - the stock flow repairs one corner unless both are given
   * - floorplan
     - 40% utilisation, density 0.65, ports not buffered
     - unbuffered ports keep the routed cells close to the synthesised ones
   * - clock tree
     - at most 8 sinks to a cluster, buffers 100 um apart
     - the kit's fanout limit of 8 binds the clock tree too
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cell grid
   * - fillers
     - fill_1 and fill_2, no decap cells
     - decap cells placed before detailed routing break it

The figures are read from the flow's own reports. The final step writes the worst setup and hold path of each path group at each corner alone (flow/corners.tcl, on the extracted parasitics of the final report) and the testbench takes the lowest slack over slow and fast. route_violations counts the detailed router's markers in its report (an empty report is a clean route). A missing report or section, a path without its slack, or a number that does not parse fails the testbench.

Results
-------

First run of ``flow/run.sh``, on commit bf6a674 (before the sequencer's clock gates), on two threads, which took 2 min 48 s from floorplan to the final report (synthesis about 10 s more). The slacks are from the routed netlist with the parasitics that OpenRCX extracts.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - setup slack (ns)
     - 0.1039
     - 1.2870
     - at least 0
   * - hold slack (ns)
     - 0.2015
     - 0.1128
     - at least 0
   * - route violations
     - 0
     -
     - at most 0

The slowest path at slow runs from the tick counter through the plane decode into the x_held multiplexers. Recovery and removal of the core's reset from the synchroniser hold with 0.77 ns and 0.76 ns at slow. The routed block holds 341 cells (6098 um2, 44% of its core) against the 285 that were synthesised: the clock tree adds 17 buffers and 14 dummy loads, and repair adds 25 buffers and sizes up 23 cells. The column's testbenches simulate the 285 synthesised cells with the clock pin driving every flip-flop, so these additions are not in the sequencer's transistor power.

The column's testbenches were run once on the flow's netlists of bf6a674 with ``signoff sim --samples 0`` (schematic). The header testbench passes at slow and fast: the core supply is back at 95% in 1.74 ns and 1.04 ns after pd falls (1.64 ns and 1.04 ns with the earlier netlist), with no mismatch against the RTL at any of the 37 ticks. The pd testbench reads 1.00 uA at fast (0.88 uA before), against the specification's 2 uA.

With the clock gates (the core's registers in four groups behind the kit's latch-based gate, see the note on the sequencer's clock gating), the flow bench at tt (``signoff sim signoff/cosca.toml flow``, on commit 8b43b81) reads setup slack 0.1288 ns at slow and 1.2314 ns at fast, hold slack 0.2734 ns at slow and 0.1156 ns at fast, and no route violation. The synthesis gives 267 cells (228 in the core with 4 clock gates, 39 in the always-on part).

Problems met
------------

With the clock gates merged, the first flow run missed setup by 0.0301 ns at slow, on the gating check of the xd group's gate. Its enable was decoded from the next tick and the next state, a path of nine cells launched by registers behind the free-running gate, whose own gate and clock subtree make them 0.33 ns later than the raw clock at the xd gate's pin. The enable is now written from the present tick and state (the edge into tick 8 leaves tick 7, where the state cannot move), which is the same function; the logic bench still reads fails 0, and the slack at slow is 0.1288 ns, now on an output port.

The first synthesis stopped with "No such module: cosca_seq_core". slang names each module after its instance (``cosca_seq_core$cosca_seq.core``), so ``SYNTH_KEEP_MODULES`` found nothing to keep. A canonicalisation step (flow/canonicalize.tcl) now maps each kept module's cells and renames it to its own name before synthesis.

The cut netlists then carried the always-on part's ports in another order than the RTL's: slang gave reset the second place, where the RTL declares it fifth. A positional instance would have tied the synchroniser's output to rst_n. spice/sequencer.spice now lists the port order of each part, its instances follow it, and the Makefile deletes a netlist whose ports differ from that list.

Yosys's ``write_spice`` writes the top module's cells without a ``.subckt`` around them. The cut therefore clears the top attribute before it writes, as the earlier script did.
