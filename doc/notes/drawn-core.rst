Drawn amplifier core
====================

The cell ota_core_open (ota_ab, sc_cmfb and bias_gen, with the loop break pin pairs of the core interface) is drawn by ``layout/ota_core_open.tcl`` in Magic from the kit's own device generators: MOS transistors, rppd resistors and cap_cmim capacitors. ``make layout`` writes ``build/layout/ota_core_open.gds`` and the schematic that LVS compares it with, ``build/layout/ota_core_open.spice`` (the three leaf netlists and the ota_core_open definition of ``spice/ota_core.spice``). Magic leaves EXTBlock off its rppd cells, so a KLayout step (``layout/finish_gds.py``) copies each resistor's pSD to EXTBlock. The picture (``doc/layout.png``) is rendered from the GDS of commit 837c8d8.

Every device size is in the table at the top of the script: total width, length, the schematic's finger count and the fingers drawn in each unit. The script stops when a device is not placed exactly as many times as its sizes call for. A finger width that is no multiple of 10 nm (M3c and M4c, 1.675 um) is drawn 5 nm wider by the generator, which LVS accepts within its 1%.

Floorplan
---------

Devices stand in rows, one well kind to a row, with a tie strip along the bottom of each row: a pSD substrate tie in the nMOS and resistor rows and a 1 um wide nSD well tie in the pMOS rows.

.. list-table::
   :header-rows: 1

   * - row, from the bottom
     - devices
     - body
   * - resistors
     - the ladder (R1 to R5, Rtop) in one array with a dummy at each end, Rb, and Rtail as four 19 um segments in series, each with dummies
     - vss
   * - pMOS bias
     - ladder switch, bias generator pMOS, tail switch, M13
     - vdd
   * - pMOS amplifier
     - M9/M10 mirror family and M7/M8 cascode family, each interdigitated between dummies; power-down switches
     - vdd
   * - nMOS amplifier
     - M3/M4 mirror family, M5/M6 cascode family and M3c/M4c, each interdigitated between dummies
     - vss
   * - input quad
     - M1, M2, M1a, M2a in the common-centroid order ABCD DCBA between dummies, and M11
     - tail
   * - nMOS bias
     - M12 and M12c interdigitated, the vbn diode with Msink_pc, bias generator nMOS
     - vss
   * - CMFB nMOS, CMFB pMOS
     - phase logic and the switches, the two halves mirrored about MS5
     - vss, vdd
   * - capacitors
     - Ccomp and the CMFB capacitors (Ccomp_p Csp Ccp Cb Ccn Csn Ccomp_n, symmetric about Cb), then the ladder's C1 to C5, then Ctail
     - 

The mirror, cascode and input devices are drawn as two-finger units whose inner strip is the drain (for M5 and M6 the folding node, for M7 and M8 the cascode source), so each unit puts one strip on its high-impedance net.

Wiring
------

Every drain and source strip drops on Metal2 into the channel below its row, every gate rises on Metal2 into the channel above, and each meets a Metal3 track of its net. A net on more than one track gets one Metal4 column, placed where the tracks it joins are shortest in total and 1.5 um clear of other columns. Capacitor plates come down on Metal4, the top plate through a TopMetal1 tab and a TopVia1 landing. The high-impedance nets take the tracks nearest their devices, each followed by a quieter net or an empty track, and tracks are 0.8 um apart. Every port is labelled on Metal3 at the first track of its net.

Checks
------

Figures from commit 837c8d8, extracted with ``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - check
     - command
     - result
   * - kit DRC, LVS, extraction
     - ``signoff run signoff/ota_core.toml --only drc,lvs,pex``
     - no violation; LVS matches; 843 fF of wiring (ota_core_open.wiring_fF)
   * - LU.b and the wide-metal spacing rules
     - ``make layout-rules``
     - no violation
   * - area
     - ota_core_open.area_um2
     - 22,204 um\ :sup:`2`

The drawn core's loop margin is read by the core_loop testbench as the lowest over its five states, which is the state with Ch across Cint (P = 1) at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - schematic
   * - tt
     - 59.8 deg
     - 65.2 deg
   * - slow
     - 62.0 deg
     - 67.3 deg
   * - fast
     - 56.6 deg
     - 62.2 deg

All six figures are from ``signoff sim signoff/ota_core.toml core_loop --corner C --samples 0`` on commit 837c8d8, the schematic ones with ``--schematic``. The fast corner keeps 1.6 deg above the specification's 55 deg, so a size change that loads the mirror nodes needs this testbench run again on the extracted core.
