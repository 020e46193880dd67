OTA DC gain
===========

Symptom
-------

The plan budgets 60 dB of DC gain over a swing of 0.2 V per side. ota_ab's testbench (with the bias generator, an ideal common-mode loop in the bench) gave 45.5 to 53 dB in the review of the first cut, and M8, the output cascode at the top of the swing, had 7 mV above Vdsat at ss.

Cause
-----

At the ends of the swing the gain is lost to headroom, not to output resistance. With 0.2 V on each output, M8's Vsd falls under its Vdsat at the top (-10 mV at ss, 1.14 V, 0 C and -37 mV at ff, 1.26 V, 85 C) and M5's at the bottom of the other output at ff (-3 mV). In the middle of the range the mirrors' short lengths (0.15 um and 0.2 um) set the gain.

Attempts
--------

Each was run in ota_ab's testbench at ss, 1.14 V, 0 C and ff, 1.26 V, 85 C (schematic), against the 15 uA tail of the note on the FVF tail.

1. M3, M4, M9, M10 and their mirror units twice as long at the same current density: gain at mid-swing rose from 52.6 to 54.4 dB at ss and from 49.1 to 50.8 dB at ff, the lowest over the swing from 49.6 to 51.9 dB and 45.1 to 47.4 dB. The larger mirror gates moved the non-dominant poles down, and the Cint-alone margin of that testbench fell from 68 to 53 degrees at ss and from 63 to 46 degrees at ff. Not kept.
2. The output cascodes M5 to M8 and the units that bias them longer (0.5 um and 0.8 um) at the same density: mid-swing gain 54.4 dB at ss and 50.6 dB at ff, but no gain at the ends, where M8 and M5 leave saturation as before. Not kept.
3. M7 and M8 twice as wide (20 um, 8 fingers), with vbpc as before (ota_ab's testbench through benches/blocks/corner.py at ss, 1.14 V, 0 C, wcs and ff, 1.26 V, 85 C, bcs, schematic, on a copy of commit beb8b54): mid-swing gain 53.2 dB at ss and 49.5 dB at ff against 52.7 and 49.2 dB, the lowest over the swing 49.3 and 44.7 dB against 49.5 and 45.1 dB. M8's headroom at the top of the swing fell from -10 to -30 mV at ss and from -37 to -63 mV at ff: with its gate held at vbpc, the wider cascode needs less Vsg, so its source, and with it the room left above the output, moves down. Not kept.

The gain stays at 52.6 dB at mid-swing and 49.6 dB over the swing at ss, 1.14 V, 0 C, 51.8 and 48.9 dB at tt, 51.8 and 48.7 dB at sf, 51.3 and 47.0 dB at fs and 49.1 and 45.1 dB at ff, 1.26 V, 85 C. Hot at 1.14 V, outside the locked corners, the lowest over the swing falls to 41.6 dB at ss and 39.4 dB at ff (the crossings run of ota_ab's testbench). ota_ab's testbench prints the gain at mid-swing and the lowest over the swing, with the output devices' headroom at the ends, at every corner. The INL of the column is 0.004 LSB at fast against 0.25 LSB, so the gain shortfall does not reach a row of the specification. The top of the swing leaves vdd less the output's highest level, 0.37 V at ss, for the Vsd of M10 and M8 together, and the two Vdsat take about 0.31 V of it; the next step would be lower Vdsat in both, M9 and M10 with their mirror units wider as well as M7 and M8, with vbpc moved to share the room, at the cost of the mirror poles that attempt 1 met. It was not tried.
