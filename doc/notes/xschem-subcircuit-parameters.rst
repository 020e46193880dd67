Subcircuit parameters of the tgate
==================================

The integrator sizes each transmission gate with ``wn`` and ``wp``, but xschem 3.4 with ``top_is_subckt`` writes only the ports on the ``.subckt`` line of the top schematic, so the device lines referred to parameters that ngspice never saw ("Undefined parameter [wn]"). Neither a template in the schematic nor a symbol beside it changed that.

The Makefile now appends the defaults from the symbol's template (``xschem/tgate.sym``) to the ``.subckt`` line of any leaf that has a symbol.
