Output common-mode offset of the CMFB
=====================================

Symptom
-------

In the column's transient testbenches the output common mode sat 10 to 12 mV above vcmo at tt and at fast with 1.14 V, and 4 to 6 mV above it at slow, on the extracted core. The sc_cmfb block testbench, whose common-mode amplifier is an ideal one of gain 1.5, settled 4.4 mV high at tt against its own 0.6 mV check.

Cause
-----

The offset has two parts.

The static part is the current that M3c and M4c must carry at the folding nodes against what vbn gives them. With the switched-capacitor loop replaced by an ideal one that holds vcmfb at vbn plus the output's common-mode error, the ota_ab block testbench reads the error that this balance leaves (cm_err_mv, schematic): +0.95 mV at tt, -0.31 mV at slow, -4.73 mV at fast, -1.03 mV at sf and +0.76 mV at fs. At tt it is small.

The larger part was charge injection onto the refresh capacitors Cs. When a refresh ends, the nMOS of MS2 (vcmfb side of Cs to the local vbias) opens first and leaves its channel's electrons on the plate, while its pMOS, at about 0.45 V, holds little charge to return when it opens one inverter later. Cs then carries a level shift about 7 mV larger than vcmo - vbias, and the loop settles with the output common mode that much higher. Scaling every refresh switch to a tenth of its width removed it in the block testbench (0.45 mV with a still differential drive), which placed the error in the switches rather than in the capacitor ratio or the loop.

Fix
---

The pMOS of MS2 (MS2pp, MS2np) is 2.8 um wide in place of 1.5 um, so that its holes, released as it opens last, cancel the nMOS electrons. The sizes of the drawn core changed with it, and the core is still clean in DRC and matches in LVS (signoff run signoff/ota_core.toml --only drc,lvs). Settled error of the sc_cmfb block testbench (signoff's corners, schematic):

.. list-table::
   :header-rows: 1

   * - MS2 pMOS width
     - tt (mV)
     - slow (mV)
     - fast (mV)
   * - 1.5 um
     - +4.36
     -
     -
   * - 2.8 um
     - -0.02
     - -0.46
     - +0.46
   * - 3.0 um
     - -0.69
     -
     -

Half-size nMOS dummies on the Cs plates cancelled it as well (0.45 um: -0.09, -0.44 and +0.17 mV), but they add devices that the drawn core does not hold. The block testbench's wake-up check, read at 80 ns during the fast refreshes, still fails at tt with 1.1 mV (4.7 mV before).

What remains
------------

On the extracted core, with the new switch, the column still holds its output common mode above vcmo. At tt it is 3.0 to 5.8 mV as ph_a opens in the four planes of mac, 9.2 to 9.5 mV as ph_s opens (mac) and up to 12.6 mV as ph_c opens before a single plane (inl). The largest readings (cm_err_mv, signoff sim of each testbench at each corner, commit 0714846):

.. list-table::
   :header-rows: 1

   * - testbench
     - tt (mV)
     - slow (mV)
     - fast (mV)
     - sf (mV)
     - fs (mV)
   * - inl
     - 12.6
     - 8.4
     - 18.1
     - 13.9
     - 10.4
   * - mac
     - 9.5
     - 4.4
     - 15.5
     - 9.5
     - 8.8
   * - wake, from 200 ns on
     - 12.1
     - 7.5
     - 17.6
     - 13.3
     - 9.7

 The common mode rises through the hold, where cm2 keeps Cs across the outputs without a refresh and the ADC's capacitors are connected, and it is highest in the one-plane sharing, where the CMFB is refreshing and Cc alone senses the outputs. Neither the static balance nor the refresh injection accounts for this at tt, and it was not traced further. The project's common-mode rows stay listed as misses with their figures.

With every leaf drawn and extracted (the cell array, the capacitor array and the switch leaves besides the core), the same readings are lower: cm_err_mv 5.73 mV in inl at tt, largest as ph_c opens (5.5 to 5.7 mV there, 3.5 to 3.9 mV as ph_s opens), and 10.5 mV in mac at fast (signoff sim of commit 1d727d4, one testbench at one corner).

A third attempt widened the pMOS of MS4, the vcmfb-side switch that joins Cs to the CMFB's output, from 1.5 to 2.8 um, on the view that its nMOS electrons land on vcmfb each time a refresh ends. In inl at tt on the drawn column the reading moved the other way, from 5.73 to 9.35 mV (ph_c instants down to 4.7 mV, ph_s and ph_a instants up to 7.2 and 6.6 mV), so MS4 was left at 1.5 um. After three recorded attempts the rows stay listed as misses with their figures.
