Netlists built against the wrong kit
====================================

The shell environment here exports ``PDK`` for another kit. With ``PDK ?=`` in the Makefile, xschem read that kit's rc file, so capacitors vanished and device lines had no pins, and a failed netlist stayed behind as up to date.

The Makefile sets ``PDK := ihp-sg13g2`` and deletes a target whose recipe fails (``.DELETE_ON_ERROR``).
