Drawn switch leaves
===================

Every transmission gate of the integrator is a drawn cell of its own size: tgate_4 and tgate_20 for the gates that spice/integrator.spice sized by the parameters wn and wp, and sample_switch, the sampling switch of the xschem leaf of that name. ``make netlists`` writes ``build/netlist/tgate_4.spice`` and ``build/netlist/tgate_20.spice`` from the tgate leaf's netlist with ``spice/tgate_size.py``, which works out the leaf's parameter expressions for the size, since LVS compares numbers. ``layout/switch.tcl`` draws each cell in Magic from the kit's MOS generator (``make layout`` runs it once per cell with SWITCH_CELL set), and the gate's control inverters are drawn in the same cell.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - area
     - used for
   * - tgate_4
     - 4 um nMOS and pMOS, one finger each; inverter 1.33 um and 0.67 um
     - 156 um\ :sup:`2`
     - summing-node reset, line and accumulate switches, Ch's top plate, the ladder selects
   * - tgate_20
     - 20 um nMOS and pMOS in four fingers of 5 um; inverter 6.67 um in two fingers and 3.33 um
     - 222 um\ :sup:`2`
     - output short, Ch's bottom plate
   * - sample_switch
     - 20 um gate and 3 um gate, 1.5 um dummies, the NAND and its inverter, two inverters for the dummies
     - 719 um\ :sup:`2`
     - output sampling onto the ADC's capacitors

Layout
------

Each cell has two rows: the nMOS devices with a substrate tie along their bottom, and the pMOS devices above in an n-well with a well tie along theirs. Fingers are 5 um wide at most. Every drain and source strip drops on Metal2 into the channel below its row, every gate rises on Metal2 into the channel above, and each meets a Metal3 track of its net; gates take the lower tracks of a channel and strips the upper ones, so no two stubs overlap. A net on more than one track gets a Metal4 column of its own at the right of the rows. Each port is labelled on Metal3 at the lowest track of its net.

Checks and figures
------------------

The switches' own configuration is ``signoff/switches.toml``, with the testbench ``benches/switch.sp``. On-resistance is read with 1 mV across each closed switch, controls high through 1 kOhm, at the slow corner, where it is highest. The sampling pedestal is read on two copies of sample_switch, one at each end of the single-plane range per side (VDD/2 less and plus 0.2 V through 200 Ohm onto a 0.5 pF kit MIM), with ph_l falling at the end of hold tick 5 and ph_s at the end of tick 14. The change of the differential pedestal over the range is twice the difference of the two sides' pedestals. Figures from ``signoff run signoff/switches.toml`` on commit 9ebd974 (SIGNOFF PASS, all on extracted layouts):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow
     - tt
     - fast
   * - tgate_4 at VDD/2
     - 10 kOhm
     - 5.78 kOhm
     -
     -
   * - tgate_4 at vcmi
     - 2 kOhm
     - 684 Ohm
     -
     -
   * - tgate_20 at VDD/2
     - 1.5 kOhm
     - 1.05 kOhm
     -
     -
   * - sample_switch at VDD/2, both gates
     - 1.2 kOhm
     - 939 Ohm
     -
     -
   * - sample_switch at VDD/2, narrow gate alone
     - 10 kOhm
     - 8.62 kOhm
     -
     -
   * - pedestal change over the single-plane range
     - 0.05 LSB
     - 0.0014 LSB
     - 0.0023 LSB
     - 0.0045 LSB

The budgets are given with their reasons beside the rows. The 4 um gate is weakest at VDD/2 (5.78 kOhm at slow), where only the line switch passes, while the drivers' kick lifts the line; where the integrator uses it, near vcmi, it is 684 Ohm. On the schematic the on-resistances agree within 0.1 Ohm, and the pedestal change at slow is -0.0010 LSB.

The kit DRC deck, LVS and the project's layout rule check report no violation on any of the three cells.
