CMFB wake-up
============

Design
------

After pd is released the sequencer holds cm_init for the first 12 ticks of the wake-up, which ties the CMFB node to vbn and precharges the refresh capacitors. It then alternates cm1 and cm2 every second tick for the other 20 ticks, and again through the reset period of every conversion. Each plane period refreshes once, and the hold keeps cm2 throughout without a refresh. Each refresh moves about half of the sense capacitors' error (Cs of 100 fF against Cc of 30 fF and about 130 fF of M3c and M4c gate on the CMFB node).

Symptom
-------

The output common mode 200 ns after pd release differed from its steady value by 0.13% at fs and 0.30% at fast against 0.1% (wake testbench, schematic, the CI run named in the README's results table). cm_init ended about 25 ns after release, while the references settle in up to 80 ns, so the first refreshes sampled unsettled references.

Cause
-----

Three effects add up. The CMFB samples only vcmo and vbn, which settle to 0.1% within about 30 ns of release, but the refreshes made while they move leave their error behind. With cm_init asserted, the CMFB node sits at vbn and the output common mode sits wherever the amplifier's open-loop balance puts it (0.25 V at fs in the wake testbench), so the refreshes start from an error of several hundred mV. And the common mode that the tick-rate refreshes of the wake-up settle to differs by about 10 mV from the one that the once-a-period refreshes of a conversion settle to, and three of those before the reading removed only part of the difference.

Attempts
--------

Every attempt includes the amplifier and bias changes of the notes on the FVF tail and the ladder. Each row is the wake testbench at fast and fs (schematic).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - fast
     - fs
   * - 1
     - cm_init for 24 ticks, then 8 ticks of refresh; Cc 43 to 30 fF, Cs 30 to 45 fF; M3c and M4c at 0.5 um
     - 0.224%
     - 0.0079%
   * - 2
     - as 1, with M3c and M4c back at 1 um, because at 0.5 um their balance moved the common mode 28 to 43 mV above vcmo
     - 0.780%
     - 1.63%
   * - 3
     - cm_init for 12 ticks; Cs 100 fF with wider refresh switches
     - 0.364%
     - 0.306%
   * - 4
     - as 3, the local bias resistor 10 to 2 kOhm
     - 0.358%
     - 0.339%
   * - 5
     - as 3, cm_init for 24 ticks
     - 0.226%
     - 0.807%
   * - 6
     - as 3, 1 pF on the vcmo tap
     - 0.357%
     - 0.270%
   * - 7
     - as 6, the reset period refreshes at the tick rate
     - 0.055%
     - 0.093%
   * - 8
     - as 7, 0.4 pF instead of 0.3 pF of output load in ota_ab
     - 0.061%
     - 0.078%
   * - 9
     - as 8, the vcmo tap back to 0.22 pF, since 1 pF slowed the kick recovery of v2 and v4 past 15 ns at slow
     - 0.064%
     - 0.093%

Attempt 2 showed that the refresh ratio sets the result once the larger M3c gates load the CMFB node, and attempt 4 ruled out the local bias node. Attempt 9 is kept (commit cc51d46), and gives 0.074% at tt and 0.024% at slow. The margin at fs is small. The remaining error is the difference between the two refresh rates' settling points.

On the extracted core
---------------------

With the column on the drawn core's extracted netlist, attempt 9 gave 0.179% at fs and 0.143% at fast (wake testbench, extracted core, signoff sim on the branch that moved the column to it). The references were not the cause: vcmo and vbn at the first hold were within 13 and 20 uV of their steady values. The voltage across Cc (the CMFB node less the output common mode) was compared conversion by conversion at fs, at the end of each cm2 phase. At the end of the first and the second plane period it agreed within 0.05 mV, and at the end of the first and the second hold it was 1.7 mV apart, so the hold's own refresh stored a different error after the wake-up than after a conversion. The ADC's sampling capacitors, which start at 0 V, were ruled out by a run that started them at the held output voltages (the first conversion's common mode moved by 0.08 mV).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - slow
     - fast
     - sf
     - fs
   * - 10
     - as 9, cm1 and cm2 swap every second tick in the wake-up and reset periods
     -
     -
     - 0.158%
     -
     - 0.135%
   * - 11
     - as 10, no refresh in the hold, which keeps cm2
     - 0.019%
     - 0.052%
     - 0.075%
     - 0.017%
     - 0.0036%
   * - 12
     - as 11, with tick-rate swaps as in 9
     - 0.014%
     - 0.463%
     - 0.036%
     - 0.016%
     - 0.020%

Attempt 11 is kept. Attempt 12 is better at fast but fails at slow, which points at transfers that the slower common-mode loop there cannot finish in one tick. With no refresh in the hold the refresh spacing that the wake testbench reads is 80 ns (the plane's cm1 to the first of the next reset period), and the reference at 800 ns is 14.5 of those time constants after release. All figures are from signoff sim of the wake testbench on the extracted core, one run per corner.
