Drawn capacitor array
=====================

The cell cap_array holds Cint and Ch of both sides, 4 x 48 units of the cell's own 2.2 um cap_cmim, in one array with a ring of dummy units. ``layout/cap_array.tcl`` draws it in Magic from the kit's cap_cmim generator, and ``make layout`` writes ``build/layout/cap_array.gds``. Its schematic, ``spice/cap_array.spice``, is typed out by ``spice/cap_array.py``, and the integrator instantiates it in place of the four cap_bank48 banks. The picture (``doc/cap_array.png``) is rendered from the GDS described here.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - net
     - layer
     - edge
   * - sumn, outp
     - Cint_p top and bottom plates
     - TopMetal2, Metal3
     - top, bottom
   * - sump, outn
     - Cint_n top and bottom plates
     - TopMetal2, Metal3
     - bottom, top
   * - half_in_p, half_out_p
     - Ch_p top and bottom plates
     - TopMetal1, Metal3
     - top, bottom
   * - half_in_n, half_out_n
     - Ch_n top and bottom plates
     - TopMetal1, Metal3
     - bottom, top
   * - vss
     - dummies, vss ring and substrate tie
     - Metal5
     - ring

Floorplan
---------

Units stand on a 4.0 um pitch in both directions, 25 columns by 14 rows. One group takes a whole column of 12 units, and the columns run in this order, left to right (D is a dummy column)::

    D  Ip Ip D  Hp Hp D  In In D  Hn Hn D  Hn Hn D  In In D  Hp Hp D  Ip Ip D

where I is Cint and H is Ch. The order is its own mirror image, so every group's centroid lies at the array's centre and a linear gradient in either direction cancels in every ratio. Every group stands in two pairs of columns, so each sees the same coupling between its own columns, and a vss dummy column separates every pair from the next. A dummy row at the top and bottom closes the ring, so every active unit has a unit on all four sides.

Each unit's TopMetal1 pad rises through a TopVia2 to a TopMetal2 strip over its column. Cint's strips run on to a TopMetal2 bus at the edge of the group's top plates. Ch's strips drop through a TopVia2 past the dummy ring to a TopMetal1 bus, since one layer can hold only two interleaved combs. Bottom plates are joined by a Metal4 line along the plates' edge, clear of the strip above, and leave through a Metal4 riser to a Metal3 bus at the opposite edge, so a group's top and bottom nets never run side by side outside the array. Every bus spans the same width, so both sides carry the same bus capacitance. Each dummy's top plate is shorted to its own bottom plate through a TopVia1 outside the MIM, and the dummies hang on a Metal5 ring with a substrate tie at its lower left corner.

The cell measures 99.4 um by 84.0 um as drawn. Its boundary reaches 24 um further right (10,366 um\ :sup:`2` in all), a band kept free for the gain trim's units. A five-bit trim of each group in steps of a series pair of the kit's smallest MIM (1.15 um) takes 124 pairs, about 13 um\ :sup:`2` each on a shared Metal5 plate, which the band's 2,000 um\ :sup:`2` holds with room for its wiring.

Checks and figures
------------------

The array's own configuration is ``signoff/cap_array.toml``. Its rows compare each group with its partner from an AC run of ``benches/cap_ratio.sp`` on the extracted array, which drives one bottom plate at a time with every other plate at AC ground. Figures from ``signoff run signoff/cap_array.toml`` on commit c5c46cd (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - Cint_p, Cint_n (fF)
     - 378.85
     - 413.66
     - 344.07
   * - Ch_p against Cint_p (%)
     - -0.0005
     - -0.0002
     - -0.0006
   * - Ch_n against Cint_n (%)
     - 0.030
     - 0.027
     - 0.032
   * - Cint_p against Cint_n (%)
     - 0
     - -0.0002
     - -0.0003

The rows allow 0.25%. A ratio that far off moves the 16-row full scale by at most 0.04 LSB, a quarter of what the gain row leaves over its worst figure on the schematic array, and the rest is left to the units' random mismatch, which no extraction shows.

Each group carries 13.5 to 13.6 fF of wiring between its own top and bottom plates at tt, 0.28 fF a unit, where a lone cap_cmim from the generator extracts 0.18 fF. The rest of the extracted wiring at tt (ratio testbench, ``signoff sim signoff/cap_array.toml ratio --corner tt``):

.. list-table::
   :header-rows: 1

   * - nets
     - fF
   * - each output (outp, outn) to vss
     - 40.1 to 41.1
   * - each Ch bottom plate to vss
     - 39.0 to 39.2
   * - each summing node and Ch top plate to vss
     - 22.5 to 24.8
   * - Cint and Ch top plates of one side
     - 5.3 to 5.4
   * - Cint and Ch bottom plates of one side
     - 4.1
   * - any net of one side to any net of the other
     - 2.7 at most (half_in_p to sump, where Ch_p's strips face Cint_n's across a dummy column)

The kit DRC deck, LVS and the project's layout rule check (``$PYTHON_EXE -m cosca.layout_rules build/layout/cap_array.gds``) report no violation. The planted fault ``tests/faults/strip_misses_first_unit.patch`` starts the top-edge groups' strips one pitch up, which leaves the first unit of every Cint_p and Ch_p column off its group; LVS catches it.

In the column
-------------

The column's testbenches were run once each with the array and the two tgate sizes listed with their layouts in signoff/cosca.toml (cim_cell and the sampling gates still schematic, the core extracted), with ``signoff sim signoff/cosca.toml BENCH --corner C --samples 0`` on commit afc875b, whose bottom-plate buses were 0.8 um wide where they are now 0.4 um (the model on commit eb50795, which reads Cint from the array):

.. list-table::
   :header-rows: 1

   * - testbench and corner
     - figures
     - run time
   * - inl, tt
     - INL 0.0015 LSB; gain row missed, 0.671 LSB (0.25 LSB allowed)
     - 4.0 min
   * - loop, tt
     - lowest DM margin 72.0 deg, CM 81.9 deg, FVF 99.3 deg; accumulate crossover 108 MHz
     - 0.8 min
   * - settle, slow
     - row not measured: the testbench refuses a step 3.81% short of 16 LSB; the project's settling function on its waveform gives 11.9 ns
     - 1.6 min
   * - model, tt, with the three drawn cells also in its cell list
     - Cint read as 378.9 fF; model agreement 0.020 LSB; the model's own gain error 0.632 LSB; dynamic range 60.3 dB
     - 5.8 min

The gain row misses because the schematic cell's Cu has none of the wiring that each drawn unit of the array carries (see the note on wiring between the array's plates). Against the same testbench on the array's schematic with the same wire estimates (loop, tt, commit f361a9d, 66.0 deg and 131 MHz), the array's plates and buses load the outputs and summing nodes more than the estimates they replace, which lowers the accumulate crossover below the 110 MHz of the budget and raises the margin.
