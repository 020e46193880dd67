Bit order of the cosimulated vectors
====================================

ngspice's d_cosim fills a Verilog vector from its most significant bit: the first node of the bracketed list is bit N-1. A toy module that copied in[0] to out[0] showed the last listed input on the last listed output.

benches/sequencer.inc lists both vectors from the top bit down, and rtl/cosca_seq_cosim.sv keeps one input and one output vector, as Verilator would reorder separate ports.
