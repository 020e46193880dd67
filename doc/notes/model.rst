Column model
============

The column's model (cosca/model.py) follows one conversion through the integrator's charge transfers, one side of the differential circuit at a time, and takes its parameters from simulations that its own testbench (model, a command testbench in signoff/cosca.toml) runs at each corner on the extracted core, with the cells and switches from their schematics. It gives the dynamic range of the four-plane sum (dr_db), the four-plane linearity over every combination of plane counts (sum_inl_lsb), and the single-plane transfer, which it compares with the transistors (agree_lsb). The transistor runs are the inl and mac testbenches with their stimuli, made inside the model testbench at typical only, where the agreement row holds. Both read the held sample on the ADC's capacitors after ph_s opens, as the ADC does.

Transfer
--------

Each side is solved for its output y against vcmo, with the summing node at x = -y/A. The charge on the summing node is kept through every switch event. When Ch, precharged to the level V (R or 2R, as an output voltage) with its other plate at vcmi, is placed across Cint,

.. code-block:: text

   y' = (Cint (1 + 1/A) y + Cp y / A + Ch V) / ((Cint + Ch)(1 + 1/A) + Cp / A)

and when a plane moves the charge Q = n Cu VDD from the line onto the feedback capacitance Cf (Cint for one plane, Cint + Ch for more),

.. code-block:: text

   y' = (Cf (1 + 1/A) y + Cp y / A + Q) / (Cf (1 + 1/A) + (Cp + Cl) / A)

Cp is the summing node's own capacitance, the amplifier's input included, and Cl the line's. A step of n rows therefore lands short by 1/(1 + A beta) with beta = Cf / (Cf + Cp + Cl). With A infinite the two equations give the halving (S + R)/2 and the sum R + LSB n_k 2^(k-P) of the architecture.

The delivered sample is the output plus the sampling switch's pedestal at that output, c0 + c1 y + c2 y^2 on each side, so c1 is a gain term of the column and c0 and c2 cancel between the sides at mid-scale.

Each step settles from where the last one left it. While the error exceeds SR tau the output slews at SR, after which it decays with the loop's time constant tau = 1/(2 pi f_c). A one-plane sharing settles over the 6 ticks of ph_c, a sharing with more planes over the 8 ticks of ph_a, and each plane over the 7 ticks from the drivers' edge to the end of ph_a, at 2.5 ns a tick for the 25 MHz bit clock.

Capacitor mismatch draws every unit of the rows, Cint and Ch with the kit's MIM mismatch. The SG13G2 ngspice models' capacitor mismatch library (cap_cmim) scales the capacitance by 1 + (agauss(1, 0.01) - 1)/sqrt(area in um2), a relative sigma of 0.45% for the 2.2 um unit. Cint and Ch are sums of 48 such units. The draw uses the run's seed.

Noise
-----

ngspice has no periodic noise analysis, so the noise of the sampled output is an estimate from .noise and kT/C. Every switch that opens on a capacitor leaves kT/C on it, and each such sample reaches the output through the charge transfers above:

.. list-table::
   :header-rows: 1

   * - sample
     - variance at the output
   * - reset (rst opens)
     - kT (Cint + Cp) / Cint^2
   * - Ch precharge (ph_p opens)
     - kT / Ch, and the ladder taps' noise, times (Ch / (Cint + Ch))^2 at the sharing
   * - line reset (ph_l opens)
     - kT Cl / Cf^2
   * - accumulate and, for one plane, the sharing (ph_a or ph_c opens)
     - the amplifier's noise in that state
   * - output sampling (ph_s opens)
     - kT / Cadc, and the amplifier's noise in the sampling state

The amplifier's noise comes from .noise in each frozen state, referred to its differential input, and is integrated from 1 kHz through 1/beta and a single pole at the loop's crossover. Drift slower than 1 kHz is left to the offset, which is not trimmed. Each kT/C term is a side's and counts twice in the differential output, while the amplifier's and the ladder's terms are differential already. Each later sharing multiplies what Cint holds by Cint/(Cint + Ch), so the four-plane sum's variance is a weighted sum of each plane's, with the first plane's samples weighted by 1/64 and the last one's by 1.

The dynamic range is the four-plane full scale, 15 LSB above R (0.75 V at 1.2 V), over the rms noise of the four-plane sum.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - A, beta, f_c in each of the five frozen states
     - AC runs of benches/model/loop.sp, which freezes the integrator and breaks the loop as the loop testbench does: A at 1 kHz from the amplifier's inputs to its outputs, beta at 20 MHz from the outputs to the summing nodes, f_c and the phase margin from the Middlebrook loop gain
   * - Cu, Cint, Ch, Cadc
     - the cells' netlist, spice/cap_bank.spice and the testbench fixture, at the corner's MIM area skew
   * - Cp, Cl
     - Cint (1/beta - 1) with the lines at vcmi, and the rest of the one-plane accumulate's summing node
   * - SR
     - the largest slope of a full-plane step in the frozen accumulate state (benches/model/step.sp). A step that ends short of 16 LSB is read as a loop that has not settled in the run, which the loop's gain and time constant already carry, and its shortfall is printed (step_short_pct); a step more than 5% past 16 LSB, or short of half of it, fails the testbench
   * - c0, c1, c2
     - the pedestal that sample_switch leaves on the ADC's capacitor at outputs of vcmo - 0.2 V, vcmo and vcmo + 0.2 V, each driven from 200 Ohm, with ph_s and ph_l timed as in the hold (benches/model/sample.sp)
   * - amplifier noise
     - .noise in the accumulate, sharing and sampling states, with KLU off
   * - ladder noise
     - .noise of the R and 2R tap pairs in the precharge state. The vcmo tap's noise density at 1 MHz is also compared with 4kT times the real part of its impedance, and the testbench fails when it is under half of it, since the kit's poly resistors are then silent

Results
-------

Model figures, from the model testbench (signoff sim, one run per corner) on the extracted core. tt and slow ran at commit 49dc95b, the other corners at e3d5e7f, which changes only the end of the slew step's run. The runs after the sampling switch and the pedestal term came in are named below the table.

.. list-table::
   :header-rows: 1

   * - corner
     - dr_db (dB)
     - rms noise of the four-plane sum (uV)
     - sum_inl_lsb (LSB)
     - agree_lsb (LSB)
     - accumulate crossover, Ch across Cint (MHz)
     - slew (V/ns)
   * - tt
     - 60.19
     - 733
     - 0.0101
     - 0.0068
     - 132.6
     - 0.33
   * - slow
     - 60.81
     - 649
     - 0.0101
     - not run
     - 126.2
     - 0.29
   * - fast
     - 59.73
     - 812
     - 0.0102
     - not run
     - 139.3
     - 0.38
   * - sf
     - 60.13
     - 702
     - 0.0101
     - not run
     - 135.8
     - 0.32
   * - fs
     - 60.08
     - 780
     - 0.0102
     - not run
     - 124.0
     - 0.34

The amplifier's noise dominates. At tt each plane's accumulate leaves 485 uV and the hold 453 uV, against 229 uV for a precharge of Ch with the ladder's tap noise, 156 uV for the reset and 50 uV for a line reset. The amplifier's input-referred noise is about 17 nV/sqrt(Hz) above its 1/f corner near 10 MHz. The vcmo tap's noise density is 1.01 times 4kT Re(Z) at every corner, so the poly resistors of the ladder make noise. The settling residue of a full-plane step at 25 MHz is 2e-5 LSB or less, and the sums' linearity comes from the capacitor mismatch of the seed's draw.

With sample_switch, the held sample and the pedestal term (commit 0714846, extracted core), the model testbench gives dr_db 60.16 dB at tt and 60.80 dB at slow, with 736 and 650 uV of noise on the four-plane sum. The switch's pedestal slope is -0.0018% a side, so the pedestal term is small. The transistor transfer ends 0.075 LSB short of 16 LSB and the model 0.063 LSB short, and with only the zero-row offset removed the two transfers agree within 0.012 LSB (agree_lsb). mac's three four-plane sums lie 0.028, 14.977 and 4.326 LSB above R on the model and 0.024, 14.958 and 4.325 LSB on the transistors, within 0.015 LSB of each other after the all-zero sum's offset (agree_mac_lsb).

Planted fault
-------------

The planted fault (tests/faults/narrow_input_pair.patch) draws the input pair at 0.8 um in place of 8 um, in the schematic and the layout script alike. With it the accumulate crossover falls to 15 MHz and the amplifier's noise per plane rises to 2.3 mV, so dr_db falls to 48.3 dB at tt (model testbench, signoff sim on a patched copy of e3d5e7f), and agree_lsb rises to 1.2 LSB, since the single-pole settling of the model no longer follows a loop that leaves a fifth of each step unsettled. At slow the faulty amplifier's full-plane step ended 6% short of 16 LSB (crossover 11.7 MHz), and the model refused such a step, so signoff read no catch. The model now reads a short step as slow settling. Under the fault the frozen states' operating point search at tt then ended in its transient fallback and failed, so the testbench starts the outputs at vcmo and the summing nodes at vcmi (.nodeset in benches/model/frozen.inc); the nominal model's figures did not move with it. With this model on a patched copy of commit 0714846 the testbench runs at every corner, and dr_db reads 47.0 dB at slow, 48.2 at tt (where agree_lsb reads 2.3 LSB), 55.0 at fast, 52.7 at sf and 56.1 at fs, so the dynamic range row fails at slow and tt. A pair four times too small (2 um) was tried first: crossover 38 MHz and dr_db 56.4 dB at tt (the model's equations on that extracted core's loop and noise runs, with the nominal core's slew), which leaves the row met, so it could not serve.

Not modelled
------------

The charge injection of every switch but the sampling switch, and the amplifier's offset, which the agreement removes as the offset at zero rows; the common-mode samples of the CMFB and of vcmi, which do not reach the differential output; noise folding beyond the single pole of each state; and the dependence of the amplifier's gain on the output swing. The mismatch draw is one seed, and the agreement is made on the typical models without mismatch.
