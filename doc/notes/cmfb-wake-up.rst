CMFB wake-up
============

Design
------

After pd is released the sequencer holds cm_init for the first 4 ticks of the wake-up, which ties the outputs to vcmo through a tgate_20 each, ties the CMFB node to vbn and precharges the refresh capacitors between vcmo and the local bias node, which Rb (4 kOhm) and Cb (50 fF) filter from vbn. It then alternates cm1 and cm2 every second tick for the other 28 ticks, and again through the reset period of every conversion. Each plane period refreshes once, and the hold keeps cm2 throughout without a refresh. Cs is 100 fF and Cc 30 fF, with about 130 fF of M3c and M4c gate on the CMFB node. The sections below keep the history: the first ones describe cm_init held for 12 ticks.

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

At the hot crossings
--------------------

The column's corners hold 85 C only with ff and fs transistors at 1.26 V. At ss, 1.26 V, 85 C with worst-case passives the first conversion's output common mode 200 ns after release sat 0.215% above its steady value after a long power-down (the run starting from the operating point with pd high) and 0.171% after the wake testbench's short one, and at ss, 1.14 V, 85 C 0.107% after a long one. From the second conversion on the common mode was steady within 0.001%.

Cause
~~~~~

With cm_init holding the CMFB node at vbn, the common-mode loop is open while the bias generator comes up (the cascode biases vbnc and vbpc take about 40 ns after release, M11's filtered gate about 50 ns at ss and 85 C). The amplifier's open-loop balance ran the outputs down to about 0.16 V, and a long power-down leaves them near 0 V to begin with. Once cm_init ended, the loop had to pull the outputs up with M3c and M4c's share of the fold current alone, about 9 mV/ns at ss and 85 C, so the slew ended only about 85 ns after release, and overshot. The reset period's refreshes, with the summing nodes tied to vcmi and only the CMFB closing the common-mode loop, took out only a fifth to a third of the rest per refresh, and the plane's single refresh left about 1.3 mV for the first hold.

Attempts
~~~~~~~~

Each figure is the first conversion's common mode against the sixth at 200 ns after release, in percent, positive above. They come from ngspice runs of the deck that signoff sim wrote for the wake testbench at each corner, on the extracted leaves of commit cfc900f, with the attempt made in that deck (switches added to the integrator, capacitor sizes changed in the extracted core, the sequencer rebuilt from changed RTL). The runs start from the operating point with pd high, except at slow, which starts from 0 V like the wake testbench.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ss, 1.26 V, 85 C
     - ss, 1.14 V, 85 C
     - slow
     - fs
   * - 0
     - as landed: cm_init for 12 ticks, Cs 100 fF
     - +0.215
     - +0.107
     -
     -
   * - 1
     - the outputs tied to vcmo by a tgate_20 each while cm_init holds
     - -0.048
     - -0.128
     -
     - -0.020
   * - 2
     - as 1, the ADC's capacitors tied to vcmo as well
     - -0.053
     - -0.138
     - -0.203
     - -0.026
   * - 3
     - as 1, cm_init for 24 ticks
     - -0.106
     - -0.226
     -
     -
   * - 4
     - as 1, M11's gate filter shorted while cm_init holds
     -
     - -0.145
     -
     -
   * - 5
     - as 1, Cc and Cs doubled
     - -0.421
     - -0.586
     -
     -
   * - 6
     - cm_init for 8 ticks, no tie
     - +0.152
     - +0.069
     - -0.039
     - +0.043
   * - 7
     - cm_init for 4 ticks
     - +0.119
     - +0.070
     - -0.014
     - +0.002
   * - 8
     - cm_init for 1 tick
     - +0.137
     - +0.105
     - +0.018
     - -0.000
   * - 9
     - as 7, with the tie of 1
     - -0.006
     - -0.090
     - -0.136
     - -0.007
   * - 10
     - as 7, cm1 and cm2 swapped every tick in the wake-up
     - -0.017
     - -0.216
     - -0.371
     - -0.037
   * - 11
     - as 7, cm1 and cm2 swapped every fourth tick in the wake-up and reset periods
     - +0.279
     - +0.264
     - +0.167
     - +0.061
   * - 12
     - as 7, Cc halved
     - +0.132
     - +0.118
     - +0.035
     -
   * - 13
     - as 7, Cc doubled
     - -0.106
     - -0.241
     - -0.295
     -
   * - 14
     - as 7, Cs 1.5 times
     - +0.033
     - -0.054
     - -0.141
     -
   * - 15
     - as 7, Cs 1.25 times
     - +0.078
     - +0.013
     - -0.071
     - -0.007

The tie of attempt 1 removes the slew, but the amplifier's imbalance while its bias comes up flows into the ladder and pulls vcmo down by 40 to 60 mV at 1.14 V, so the CMFB starts from that error and removes it too slowly. With an ideal vcmo and M11's filter shorted (a diagnostic run, not a design) attempt 1 still gave -0.136% at ss, 1.14 V, 85 C, the rest of its error coming from the ADC capacitors' kick in the first hold. Attempt 2 removes that kick but loads the ladder more, and ends no better. Every change that sped up the correction at ss, 1.26 V, 85 C (the tie, faster swaps, larger Cs, larger Cc) pushed slow and ss, 1.14 V, 85 C below their steady value.

Fix
~~~

cm_init holds for 4 ticks (attempt 7), so the common-mode loop closes while the bias comes up and the outputs start back about 20 ns sooner. It changes nothing after the wake-up. With it, on the extracted leaves (clean-clone CI run of 4a9ef5a), the first conversion's common mode is 0.071% off after a short power-down at ss, 1.26 V, 85 C, 0.034% at ss, 1.14 V, 85 C and 0.009% at tt, 1.26 V, 85 C, and 0.011% at tt, 0.013% at slow, 0.046% at fast, 0.00002% at sf and 0.009% at fs; after a long power-down it is 0.070% at ss, 1.14 V, 85 C, 0.002% at fs, 0.001% at tt, 1.26 V, 85 C and 0.045% at fast. At ss, 1.26 V, 85 C after a long power-down it is 0.119%, and the row stays unmet there.

Cs at 120 fF (attempt 15, drawn and extracted, with MS2's pMOS at 3.2 um so that the sc_cmfb block testbench still settled within 0.23 mV) met the row at every corner of both configurations: 0.069% at worst after a long power-down and 0.092% at slow after a short one. It was not kept, because Cs also loads the outputs and changes the refresh switches' charge during conversions. In a clean-clone CI run with it the project's own output common-mode rows rose at slow from 4.00 to 5.42 mV (inl) and from 4.43 to 5.76 mV (mac, from a side run, since the CI run of mac at slow stopped with a time step too small during the supply ramp), above their 5 mV, where they had been met, and the settling row grew from 11.97 to 12.66 ns at slow. With MS2's pMOS left at 2.8 um the mac reading at slow was 5.23 mV.

The long power-down in the figures above started from an operating point that the sequencer's cosimulation set, with every control at 0 V; the next section gives the start that the wake_held testbench now uses, and its figures.

After a long power-down at slow
-------------------------------

Symptom
~~~~~~~

At slow (ss, 1.14 V, 0 C, worst-case passives) the first conversion's output common mode sat 0.109% below its steady value 200 ns after release after a long power-down, against 0.1%, and 0.013% after a short one. The column's testbenches had not run that case.

The testbench
~~~~~~~~~~~~~

With every control from the cosimulated sequencer, ngspice found no operating point with pd high at 0 C. At 85 C the one it found had every control at 0 V: at the operating point the cosimulation's bridges drive their first level, not the wake-up levels that the isolation gates force while pd is high (rst, ph_l, ph_p, sel2r and cm_init high). The wake_held testbench now holds the sequencer's always-on part as the flow's kit cells around the cosimulated core (benches/sequencer_aon.inc), so the controls sit at those levels at the operating point, and ngspice finds it at 0 C by dynamic gmin stepping. The outputs then start at 0.20 V and the ADC capacitors at 0.61 V. signoff/wake_crossings.toml runs it at slow too. From that start alone, with the column unchanged, ss, 1.26 V, 85 C read +0.092% after a long power-down, against +0.119% from the old start.

Cause
~~~~~

Under cm_init the outputs rise from 0.20 V to 0.34 V, and the refreshes then bring them to vcmo. Each refresh precharges Cs for two ticks between vcmo and the local bias node, which Rb fed from vbn through 10 kOhm. With both Cs and Cb on it that node settles with about 2.5 ns at tt, and more with worst-case resistors at 0 C, and Cs arrives 60 to 80 mV off vbn while the outputs are still low. Each wake-up refresh therefore corrected only part of the error. The common mode came within 6 mV of its steady value only as the wake-up ended, and the reset period's and the plane's refreshes left 0.6 mV for the first hold.

Attempts
~~~~~~~~

Each figure is the first conversion's common mode against the sixth, 200 ns after release, after a long power-down at slow, in percent, positive above. Attempts 1 to 3 and 5 are ngspice runs of the deck that signoff sim wrote for wake_held at slow on the extracted leaves, with the change made in that deck (switches added to the extracted core, the sequencer's core rebuilt from changed RTL, Rb's instance edited). Attempt 0 is a signoff sim run of the landed column, and attempts 4, 6 and 7 signoff sim runs with Rb drawn and extracted.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - slow
   * - 0
     - as landed: Rb 10 kOhm, cm_init for 4 ticks
     - -0.109
   * - 1
     - Cc precharged between vbn and vcmo while cm_init holds, through two transmission gates per side that move Cc's output plate from the output to vcmo
     - -0.093
   * - 2
     - as 1, cm_init for 8 ticks
     - -0.071
   * - 3
     - in the wake-up, cm2 for three ticks of every four and cm1 for one
     - -0.445
   * - 4
     - Rb 2 kOhm
     - -0.073
   * - 5
     - Rb shorted (a diagnostic run, not a design)
     - -0.074
   * - 6
     - Rb 6 kOhm
     - -0.083
   * - 7
     - Rb 4 kOhm
     - -0.071

Attempt 1 showed that Cc's start is not the cause: with its charge right at the end of cm_init the outputs still came up as slowly. Attempt 2 met the row at slow, but takes eight more transistors in the drawn core. Attempts 4 to 7 show the local bias node's settling as the cause: below about 4 kOhm the figure no longer moves. Attempt 4 met every wake row at every corner and crossing, after a short and a long power-down (0.073% at worst), but raised the project's output common-mode row in mac at slow from 4.82 to 5.007 mV, above its 5 mV, so it was not kept. With attempt 7 mac at slow reads 4.85 mV, and 3.89, 4.06 and 3.17 mV at tt, sf and fs, and inl at slow 4.43 mV (signoff sim of each at that corner).

Fix
~~~

Rb is 4 kOhm (attempt 7), which settles the local bias node within about 1 ns with both Cs on it. With it, on the extracted leaves (clean-clone CI run of c1c0a75), the first conversion's common mode 200 ns after release is 0.071% off after a long power-down at slow, 0.072% at ss, 1.26 V, 85 C, 0.070% at ss, 1.14 V, 85 C, 0.017% at tt, 1.26 V, 85 C, 0.053% at fast and 0.015% at fs. After a short power-down it is 0.029% at tt, 0.018% at slow, 0.052% at fast, 0.019% at sf and 0.026% at fs, and 0.059%, 0.052% and 0.026% at the three crossings. tt and sf are not run after a long power-down. The sc_cmfb block testbench reads 0.75 mV at its wake-up check (against its own 0.6 mV) and 0.06 mV settled at tt, against 1.19 and 0.16 mV with 10 kOhm.

Released late in the clock period
---------------------------------

Symptom
~~~~~~~

At ss, 1.14 V, 85 C with worst-case passives the first conversion's output common mode sat 0.107% above its steady value 200 ns after release after a long power-down, against 0.1%, when pd fell at 52.5 ns, 1.99 ns after a clk edge and the latest phase that the release synchroniser still takes on the next edge, into the datasheet's 0.5 pF per side (signoff sim of wake_held_late at ss_low_hot on the landed column, every leaf extracted). At ss, 1.26 V, 85 C it read 0.099%, and at slow -0.072%. The wake_held testbench released pd 0.49 ns after an edge only, near the most favourable phase, into kit MIM capacitors of 0.55 pF with worst-case capacitors, and read 0.070% there.

The testbench
~~~~~~~~~~~~~

wake_held_late is wake_held with s_pd falling 1.5 ns later, in the same clock period, so the wake-up and the conversions keep their times, and with plain 0.5 pF capacitors on adcp and adcn. signoff/wake_crossings.toml runs it at ss_low_hot, ss_high_hot and slow against the specification's 0.1% on the common mode and the plane.

Cause
~~~~~

A long power-down at 85 C leaves the outputs at 0.02 V and the ADC capacitors at 0.08 V. The analog blocks start at release, and the cascode biases are up about 30 ns later. From then on the outputs rose at about 7 mV/ns, limited by the share of the fold current that M3c and M4c give up, and reached vcmo only about 80 ns after release, at the end of the wake-up. The common mode then overshot its steady value by about 7 mV, the reset period's refreshes took out only about a quarter of the rest each, and 0.45 mV remained before the first hold. The ADC capacitors' 0.19 V kick as ph_s closed, and the recovery of vbnc and the FVF from it, added about 0.16 mV more by the reading. A late release leaves the slew 1.5 ns less before the sequence, which runs from the clk edge, and reads 1.5 ns later into the hold, where the common mode still rose.

Attempts
~~~~~~~~

Each figure is the first conversion's common mode against the sixth, 200 ns after a late release into 0.5 pF per side, in percent, positive above. Each is an ngspice run of the deck that signoff sim wrote for wake_held_late on the landed column's extracted leaves, with the change made in that deck (multipliers on the extracted bias devices, the sequencer's core rebuilt from changed RTL, switches added to the integrator, Rb's instance edited).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ss, 1.14 V, 85 C
     - slow
   * - 0
     - as landed
     - +0.107
     - -0.072
   * - 1
     - the vbpc and vbnc branches of the bias generator at three times their width and current
     - +0.120
     - -0.066
   * - 2
     - ph_s closed through the wake-up, so the ADC capacitors follow the outputs
     - +0.294
     -
   * - 3
     - the outputs tied to vcmo by a tgate_20 each while cm_init holds
     - +0.013
     - -0.054
   * - 4
     - as 3, Rb 10 kOhm
     - -0.057
     - -0.138
   * - 5
     - as 3, cm_init for 8 ticks
     - -0.002
     - -0.062

Attempt 1 brought the biases up about 8 ns sooner, but the outputs rose no faster, so the slew and not the bias start sets the error. Attempt 2 removes the ADC capacitors' kick but adds 1 pF to what the slew must charge. Attempt 3 removes the slew: the isolation cells hold cm_init high through the power-down, so the tie is closed at release and the outputs follow the ladder up before the amplifier's bias is up to pull on them. They stand at 0.46 V when cm_init ends, with the CMFB node at vbn, so the CMFB's charge is near its steady value from the start, and the first conversion's common mode before the hold is within 0.03 mV of the sixth's. The same tie had pulled vcmo down in attempts 1 and 9 at the hot crossings above, whose runs started every control at 0 V, so that the tie closed only at the sequencer's first wake-up tick; that difference was not traced further. Attempt 4 shows that Rb at 4 kOhm is still needed at slow.

Fix
~~~

The outputs are tied to vcmo while cm_init holds (attempt 3), by two tgate_20 leaves in the integrator beside the other output switches; nothing in the drawn core changes. With it, on the extracted leaves (clean-clone CI run of 280991e), the first conversion's common mode 200 ns after release is 0.063% off at slow, 0.052% at ss, 1.26 V, 85 C and 0.012% at ss, 1.14 V, 85 C after a long power-down released 1.99 ns after a clk edge into 0.5 pF per side; after one released 0.49 ns after an edge 0.068% at slow, 0.031% at ss, 1.26 V, 85 C, 0.019% at ss, 1.14 V, 85 C, 0.004% at tt, 1.26 V, 85 C, 0.034% at fast and 0.003% at fs; and after a short power-down 0.009% at tt, 0.057% at slow, 0.037% at fast, 0.002% at sf and 0.008% at fs, and 0.021%, 0.028% and 0.011% at the three crossings. The tie has a cost: the project's output common-mode row in mac reads 5.16 mV at slow, against its 5 mV and 4.85 mV before, read in the first conversion's first plane, 5.16 mV below vcmo; which instant gave the 4.85 mV before was not read; at fast inl, mac and wake read 13.40, 9.84 and 13.29 mV against 13.58, 9.98 and 13.45 mV before. The settling row reads 12.37 ns at slow against 11.97 ns, with the tie switches' load on the outputs, and power-down current 1.11 uA at fast against 1.06 uA.
