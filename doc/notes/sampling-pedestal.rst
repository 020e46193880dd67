Sampling switch and its pedestal
================================

The ADC keeps what its 0.5 pF capacitors (adcp, adcn) hold once ph_s opens at the end of tick 14 of the hold, so the charge that the sampling switch leaves on them belongs to the transfer. The switch is a leaf of its own, sample_switch:

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - control
     - opens
   * - wide gate
     - nMOS and pMOS, 20 um each
     - ph_s and ph_l, through a local NAND2 and inverter
     - at the end of hold tick 5, when ph_l falls
   * - narrow gate
     - nMOS and pMOS, 3 um each
     - ph_s, with its own inverter
     - at the end of hold tick 14
   * - dummies on the ADC side
     - nMOS and pMOS, 1.5 um each, drain and source on adcp or adcn
     - one inverter after the narrow gate's device of the same type
     - turn on as the narrow gate opens

The wide gate takes the ADC capacitor off the previous sample in ticks 0 to 5 (at most 1.2 kOhm at ss). The narrow gate then tracks for 22.5 ns and opens last. Its resistance peaks at 10 kOhm at ss near mid-supply, a 5 ns time constant on 0.5 pF, so more than four time constants remove the wide gate's own pedestal. Each dummy forms its channel from the ADC capacitor alone and takes back the half of the narrow gate's channel charge that lands there.

Why one gate cannot do it
-------------------------

The signal-dependent part of a switch's pedestal goes as W L over the ADC's capacitance, and its tracking time constant as that capacitance times L over W, so the product does not depend on the width. The earlier 30 um transmission gate on ph_s left -12.2 mV at 0 rows and +12.7 mV at 16 rows on the held sample at tt, a change of 0.50 LSB over the single-plane range and a gain error of 0.42 LSB against the project's 0.25 LSB row. A 3 um gate alone moves its pedestal by 1.24 mV per side over 0.4 to 0.8 V at tt, 0.049 LSB differential, with no margin to the 0.05 LSB budget at fast.

Figures
-------

Pedestal change per side over 0.4 to 0.8 V, from the switch's own testbench (200 Ohm source, 20 fF on the output, 0.5 pF MIM, controls through 1 kOhm with 50 ps edges, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - narrow gate alone (mV)
     - with the dummies (mV)
   * - tt
     - 1.24
     - 0.023
   * - slow
     -
     - -0.016
   * - fast
     -
     - 0.134
   * - sf
     -
     - -0.023
   * - fs
     -
     - 0.106

The column's own figures (inl, pedestal_lsb and residue_lsb) are in the project's review table under D1.
