Kit-cell netlist of the sequencer
=================================

Four things stood between Yosys and an ngspice netlist of kit cells. ``write_spice`` printed no supply pins, and ``add -global_input`` skips blackbox modules, so rtl/synth.ys opens the cells, adds vdd and vss as the last pins (the kit's SPICE order), and closes them again. Yosys could not parse the ``ifnone`` specify paths of the kit's Verilog, so the script reads only its module, port and direction lines. Yosys scripts do not expand ``$PDK_ROOT``, so a shell line links the kit into build/. The first netlist also carried 65 buf_1 cells left from the reset inverters; an ``opt`` between dfflibmap and abc removes them.

A gate netlist of the present RTL matched the RTL in Icarus over 40 000 random cycles of start, planes, x, pd and rst_n; that comparison was run by hand and is not one of the project's tests.

Since the core moved behind the power-down header, Yosys maps the core (cosca_seq_core) and the always-on part (cosca_seq_aon) as two tops of their own, each flattened, because a hierarchical run renamed the always-on part's output bus when it split the ports and left the top's outputs undriven. spice/sequencer.spice joins the two netlists through the header.

The kit-cell netlists now come from the synthesis of the OpenROAD flow (see the note on the routed sequencer), which maps with its own script and the kit's dont-use list, so rtl/synth.ys is gone. The Makefile keeps the port-only reading of the kit's Verilog, the supply pins and the per-module cut. The flow's synthesis gives 285 cells (246 in the core, 39 in the always-on part) against the 221 of the earlier script, mostly because its speed script sizes for the 2.5 ns clock (ten buf_8, on the tick counter, the release reset and some decode nets).
