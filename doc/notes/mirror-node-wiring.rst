Mirror nodes loaded by the wiring
=================================

The first layout with the mended sizes (commit fe6ec22) gave the drawn core 48.4 deg of loop margin at tt on the extracted netlist (core_loop testbench), against 65.2 deg on the schematic. Each nMOS mirror node (nmirror_p, nmirror_n) carried 31 fF of wiring and each pMOS mirror node 24 fF, against none in the schematic, which has no wire load there.

The nets were found by deleting groups of capacitors from the extracted netlist and rerunning the worst state alone. Without any wiring capacitance the margin was 66.0 deg, and without that of the four mirror nodes it was 66.2 deg. The folding nodes came next (5.6 deg). Most of the mirror nodes' capacitance was coupling: to each other, to the cascode sources beside them and to the folding nodes. Each unit had been drawn as one finger, so every drain had a strip and a wire of its own, and the first two-finger units put the drain on both outer strips instead of the inner one.

The script now draws the mirror, cascode and input devices as two-finger units with the drain on the inner strip, places M3c and M4c in the mirror row so the input quad sits right above the mirrors, gives the high-impedance nets the tracks nearest their devices with a quieter net or an empty track between them, spaces tracks 0.8 um and Metal4 columns 1.5 um apart, and puts each column where the tracks it joins are shortest. The mirror nodes now carry 15 to 16 fF (nMOS) and 13 to 14 fF (pMOS), and the extracted margin is 59.8 deg at tt, 62.0 deg at slow and 56.6 deg at fast (commit 837c8d8).
