Design review
=============

Findings R1 to R10 came from a review of the column plan and the requirements outside the design work, each with a concrete failing case; the plan was fixed for them before design work began. C1 and C2 come from a second reading of the plan, in which nothing was simulated. The table keeps each finding with its fix and the testbench or run that covers it. Every figure in the tables is from the schematic, from the clean-clone CI run of bdf6d87, unless the row names another run or says extracted. Since then the column testbenches run on the drawn core's extracted netlist, and the README's results table gives their figures from the CI run that it names. "Passes" names the state of that testbench in that run; where a case needs a run that does not exist yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R1
     - Four planes, every row and bit at 1, slow corner. Halving and then adding at full weight carries the sum to R + 30 LSB before the last halving, 0.52 V per output, and the OTA clips.
     - high
     - For more than one plane, Ch (precharged to R, or 2R before plane 0) sits across Cint for the whole accumulate, so the sharing halves the sum and the plane lands at half weight. P = 1 keeps a full LSB per cell.
     - mac at every corner prints the all-one sum against R + 15 LSB (full_sum_lsb) and the largest excursion of either output from vcmo (excursion_v). The all-one sum is 14.96 LSB at tt, 15.04 at slow and 14.91 at fast. The excursion, 0.38 V at tt and 0.40 V at fs, is the transient peak at the driver edge of a 16-row plane and at the first connection of the ADC capacitors from 0 V, not a held value. Passes (mac, mac_long).
   * - R2
     - Wake-up: the ADC's 0.5 pF capacitors, at 0 V from the supply ramp, were connected 17.5 ns before the 200 ns reading.
     - high
     - ph_s runs from tick 0 of the hold, 35 ns before the reading. The DM and CM crossover with 0.5 pF per side is a loop-testbench state.
     - wake at every corner with the ADC capacitors starting at 0 V: plane_err_pct 0.0060% at fs is the worst, and cm_err_pct 0.057% at slow (clean-clone CI run of 280991e, see R14). loop, sampling state: DM crossover 120 MHz and CM crossover 33 MHz at slow (clean-clone CI run of c1c0a75), under the plan's 45 MHz budget for the common mode, with the wake rows met. Passes.
   * - R3
     - Loop testbench frozen in accumulate has no DC path at the summing nodes or the CMFB node, so the operating point is arbitrary.
     - medium
     - The loop testbench holds the summing nodes at vcmi and the CMFB node at its balance through 100 MOhm, each from a servo of gain 100. Plain 1 GOhm and 1 TOhm paths did not serve: leakage moved the summing nodes by tens of mV and drove the differential output, open at DC, to a rail, and ngspice reaches this operating point only through its transient fallback, which leaves a slower node unsettled. The servos hand over to the loops' own paths below 2 MHz; on the common-mode loop the handover makes a 0 dB crossing of its own, so each margin is read at the last crossing, the loop's crossover. The testbench fails when the operating point puts the output common mode more than 10 mV from vcmo, and the low-frequency loop gain is not read, since the servos set it.
     - loop at every corner prints the common-mode error of each state (0.03 mV at tt). Passes.
   * - R4
     - Phase margin read in accumulate only; the halving and Cint-alone states have 1.7 to 2.6 times the crossover.
     - medium
     - pm_deg and cm_pm_deg are the lowest over five frozen states: accumulate (P = 1), accumulate with Ch across Cint, Cint alone, Ch across Cint (P = 1) and sampling with the ADC capacitors.
     - loop at every corner (schematic): the lowest DM margin is 69.0 degrees at fast and 71.1 at tt, in the Cint-alone state, and the accumulate crossover 131.8 to 150.2 MHz. The lowest CM margin, read on the loop broken at the amplifier's outputs (see F5), is 79.7 degrees at fast. Passes.
   * - R5
     - One plane, fast corner, 16 rows: the lines floated in the hold while the drivers returned, stepping each line by about 1 V.
     - medium
     - ph_l holds the lines at vcmi in ticks 0 to 5 of every period after a plane, the hold included, and xd falls at tick 1 inside it.
     - The logic bench checks at every tick, in Icarus on the RTL, that xd moves only while ph_l or ph_a is closed on both sides of the clock edge: no miss in 56944 checked ticks (logic, commit 8fc63ef). inl prints the lowest line voltage in the holds (line_min_v): 0.076 V at sf to 0.098 V at fs, so no line steps below ground. Passes at every corner.
   * - R6
     - sel2r could only follow rst, so Ch lost its 2R charge in the last reset tick and the first halving landed near -5 LSB.
     - medium
     - ph_p and sel2r are registered controls of their own; sel1r, the registered complement, selects R. sel2r holds through the precharge before plane 0 and changes in that period's gap, while Ch floats.
     - inl at every corner. Outside CI, ``make halving`` runs one-plane conversions with 0 and 16 rows and reads the sum when Ch has shared with Cint, before the plane: +0.012 and +0.012 LSB from R at slow, -0.022 and -0.022 LSB at fast (schematic; run on this revision's circuit, before the loop and power testbenches last changed, which it does not use). Passes.
   * - R7
     - After pd release the SC CMFB got two or three refreshes before the 200 ns reading.
     - medium
     - cm_init for the first 8 wake-up ticks, then cm1 and cm2 alternating at the tick rate for 24 ticks.
     - wake, cm_err_pct: 0.077% at tt, 0.023% at slow, 0.053% at sf, 0.092% at fs and 0.064% at fast against 0.1%, after the wake-up changes of R14. Passes, with a small margin at fs.
   * - R8
     - In power-down the macro sank the 10 uA reference current, and a separate source hid it.
     - medium
     - The iref pin is opened in power-down, and every testbench feeds iref from a kit pMOS mirror on the macro's vdd.
     - pd at fast, with the sequencer's kit-cell netlist on the same vdd and clk stopped: 1.002 uA against 2 uA, since the sequencer's core sits behind its header (see R11 and R12; it was 2.59 uA with the core on vdd). Passes.
   * - R9
     - The 400 MHz sequencer adds 0.6 to 0.9 mW that a cosimulated sequencer hides.
     - medium
     - The power and pd testbenches hold the sequencer as kit cells, from the netlist that the OpenROAD flow synthesises (228 core cells with 65 flip-flops and 4 clock gates behind the header, 39 always-on cells), on the same supply, clocked and driven like the cosimulated copy, each output on 20 fF. The x, xd and status registers sit behind the kit's latch-based clock gates (see the note on the sequencer's clock gating).
     - power at tt: 0.800 mW against 1.2 mW over one four-plane conversion, with the kit-cell sequencer driving the column (see F10), of which 0.412 mW enters the sequencer's cells, the charge of the controls and row lines that they drive included (0.624 mW before the clock gating). Passes. The sequencer's share stays above the plan's 0.25 mW budget for it.
   * - R10
     - The full-plane step is 16 LSB, 0.76 V at 1.14 V and 0.84 V at 1.26 V.
     - low
     - The settling band is 0.1% of the step applied at the corner.
     - settle prints the step (step_v) and measures against it. 9.9 ns at tt. Passes.
   * - C1
     - pd high at the fast corner with clk running: the tick counter and phase registers keep toggling at 400 MHz, about 200 uA against 2 uA, and a pd raised and released while clk is stopped could leave the sequencer outside wake-up.
     - high
     - clk must be stopped while pd is high and running at its release. pd now resets the sequencer asynchronously into the wake-up state (reset synchroniser set by pd or rst_n), so the wake-up runs after every release.
     - The logic bench raises pd at every tick of every period with clk running, with clk stopped and between two edges, and the reset test forces every register of the core unknown while pd is high with clk stopped: no miss and no unknown output (logic, commit 8fc63ef). tests/test_sequencer.py (pd with the clock stopped forces wake-up), and the header testbench, which checks the kit-cell sequencer against the RTL at every tick through pd entry and exit at slow and fast (see R11). The pd testbench stops clk: 1.002 uA at fast. Passes.
   * - C2
     - A one-cycle start while idle could be lost, or its plane count read after the user changed it.
     - medium
     - start is a request taken on any clk edge, with planes captured on the same edge. A request made during a conversion, the hold included, starts at the next period boundary after the hold.
     - The logic bench holds start for one cycle at every tick of every period and moves planes after each request, with no miss (logic, commit 8fc63ef). tests/test_sequencer.py: a one-cycle start at tick 5 with planes = 3, then planes = 0, gives four accumulates; a request in the hold starts the next reset at tick 0 after it. Passes.

Left as risks by the reviewers: transmission gates passing VDD/2 at ss, 1.14 V, 0 C (sized from that corner in the tgate testbench), the FVF tail's headroom at ss and 0 C, the FVF's local loop, and the 6T cell's margins (read and write checked at tt, sf and fs in the cell testbench).

Review of the first cut
-----------------------

F1 to F10 come from a reading of the first cut with its testbenches rerun at tt and side testbenches at tt, ss and ff, all on the schematic. Figures in the last column are from the CI run named in the README's results table unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - F1
     - mac_long's post step read mac's three words, so the eight-sum row judged three sums and an error of 3 LSB in the sixth sum passed.
     - high
     - mac_long's post step reads its own eight words.
     - tests/test_post.py runs the post command of signoff/cosca.toml on a log whose only error is 3 LSB in the sixth sum and expects 3, and checks that every post step names its own testbench. mac_long at tt: 0.0079 LSB over eight sums, read_errors 0. Passes.
   * - F2
     - Every conversion ran with all weights 1, so a cell whose NAND ignores q passed every row.
     - high
     - mac and mac_long write all ones and run the all-zero and all-one anchors, then write 0xA5C3 (eight zeros), read it back through bl and blb with the bench precharge, and run every later conversion on it, with ideals from the written weights.
     - mac at every corner: 0.0046 to 0.0075 LSB (worst at tt), read_errors 0 at every corner. The planted fault tests/faults/nand_ignores_weight.patch ties the NAND's q inputs to vdd in the cell's schematic and, since the cell array is drawn, in its layout script as well (LVS and DRC still pass on the patched copy), and mac fails under it (faults check of the CI run named in the README; 2.94 LSB at tt in a signoff sim run on a patched copy of commit 6fcddee). Passes.
   * - F3
     - An integrator with half of Cint doubles every LSB and passed inl, mac and settle.
     - medium
     - The project's own row gain holds the 16-row full scale within 0.25 LSB of 16 LSB of VDD/24 at every corner. settle's post step fails when its step is more than 2% from 16 LSB.
     - inl, gain_err_lsb: 0.067 LSB at slow to 0.089 LSB at fast. tests/test_post.py refuses settle steps 3% and a factor of 2 off. Passes.
   * - F4
     - The wake reference, read at the third conversion, still moved: 0.303% at fast against the third conversion, 0.312% against the eighth.
     - medium
     - Conversions run back to back and the reference is the sixth, 800 ns after release. The post step reads Cc and Cs from the CMFB's netlist, takes the refresh time constant as the period over ln((Cc + Cs)/Cc), and fails when the reference comes before ten time constants or still moves by more than 0.01% from the conversion before it (ref_move_pct).
     - wake at every corner: the reference moves by at most 0.0040% (fs) from the conversion before it. A first CI run (of d859313) took the reset period's tick-rate refresh (5 ns apart) as the refresh period; the testbench now reads the spacing of the plane's and the hold's refreshes (40 ns), which puts the reference 29.1 time constants after release at every corner. Passes.
   * - F5
     - The loop testbench's four copies shared the frozen controls and bank_gate, and the 1 A common-mode current probe pinned the voltage ratio at -1, so cm_pm_deg read 4.9 to 7.1 degrees.
     - high
     - One copy with successive AC runs. The common-mode loop is broken between the amplifier's outputs and the nets they drive (drive_p, drive_n against outp, outn), where both common-mode paths pass. The CMFB's own return ratio is printed as a note, and the FVF loop is broken at M13's gate. The note on the CMFB loop gain is corrected.
     - loop at every corner on the extracted core: pm_deg 64.3 degrees at fast to 67.6 at slow, cm_pm_deg 79.0 to 79.6, fvf_pm_deg 98.0 to 102.5, and the CMFB's own margin 83.8 to 91.3 (a note). tests/test_loop_probe.py checks the probe formula on an analytic loop with three 0 dB crossings, the lowest figure in both orders, and a missing figure. Passes.
   * - F6
     - M11 of the FVF tail was in triode at ff, 1.26 V, 85 C (Vsd 78 mV against Vdsat 182 mV).
     - high
     - M13 narrowed to 2 um (a larger Vsg), and M12c made a self-cascode on vbn (see the note on the FVF tail's headroom).
     - The ota_ab testbench prints every saturated device's headroom; the loop testbench printed M11's Vsd - Vdsat in every state on the schematic: 81 mV at fast to 524 mV at slow (signoff sim at each corner, commit 68d3038). The loop testbench no longer prints it, because it must run on the extracted core, whose devices are renumbered. Passes.
   * - F7
     - The tail sink gave 7.5 uA, not the 15 uA of its note, and the accumulate crossover was 107 MHz at tt.
     - medium
     - Every bias device doubled in width at its length, for a 15 uA tail. The notes give the true currents.
     - loop, ugf_mhz: accumulate crossover 120.9 MHz at fs to 137.2 MHz at fast, on the extracted core. M1 and M1a still split by 14% at ss (ota_ab testbench), which is open. Passes.
   * - F8
     - The OTA's DC gain was 45.5 to 53 dB against the plan's 60 dB.
     - medium
     - Three recorded attempts, none kept: longer mirrors gave 1.8 dB and cost the Cint-alone margin (46 degrees), longer cascodes gave 1.7 dB at mid-swing only, and wider output cascodes M7 and M8 lost headroom at the top of the swing (see the note on the OTA's DC gain).
     - The ota_ab testbench prints the gain at every corner: 45.1 to 49.6 dB lowest over the swing, 49.1 to 52.6 dB at mid-swing (commit 68d3038). Open, listed pending (ota_dc_gain). No row of the specification gates it; inl and mac are met.
   * - F9
     - The ladder missed its own 15 ns kick recovery at slow (v2 15.9 ns), and v2 also drove M11's gate.
     - medium
     - M11 takes vtail, its own RC-filtered copy of the VDD/3 tap (40 kOhm, 0.15 pF); the ladder segments are 8% shorter and the taps carry 0.22 pF.
     - bias_gen testbench at ss: v2 13.3 ns, v4 11.6 ns (commit 68d3038). Passes.
   * - F10
     - The power testbench drove the column from the cosimulated sequencer's bridges, so no switch-gate charge passed through vsupply, and the pd testbench counted its own write and precharge devices on the macro's vdd.
     - low
     - The kit-cell sequencer drives the column in the power and pd testbenches (benches/sequencer_cells.inc), and the bit-line devices sit on the bench supply.
     - power at tt: 0.800 mW against 1.2 mW; pd at fast: 1.002 uA. Passes.

Review of the plan's changes
----------------------------

R11 to R15 come from a review of the plan's changes for the drawn core, the header and the wake-up. Figures in the last column are from the CI run named in the README's results table unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R11
     - With the release flip-flops behind the header, no flip-flop is reset while powered, so the sequencer could skip its wake-up.
     - high
     - The release synchroniser and the isolation gates are on the always-on vdd (cosca_seq_aon); the core's flip-flops stay in reset until the synchroniser's second clk edge after pd falls, and the header restores their supply within one clk period.
     - header testbench at slow and fast: the core supply at 95% in 1.69 ns at slow and 1.09 ns at fast of pd falling, and no mismatch between the kit cells and the RTL at any tick through pd entry and exit (header_ramp and header_logic, the project's own rows). Passes.
   * - R12
     - Clamps holding kit-cell outputs high would feed the cut supply back through each output pMOS, so the header would cut nothing.
     - high
     - Isolation gates (and2 and nand2b, whose isolating input alone decides the output), not clamps; the pd testbench holds the headered netlist.
     - pd at fast: 1.002 uA against 2 uA, the sequencer core behind its header. Passes.
   * - R13
     - Once extracted, the loop testbench's probes would sit inside one flat net.
     - high
     - The drawn cell is ota_core_open with each break point as a pin pair, joined by ota_core in SPICE, and LVS checks every pin.
     - signoff/ota_core.toml: LVS matches the 23 ports and core_loop runs on the extracted core (pm_deg 56.6 degrees at fast to 62.0, extracted, SIGNOFF PASS). The column's loop testbench runs on the extracted core too, once its operating point search starts Ch's floating plates near their references (note on the column testbenches on the extracted core): pm_deg 64.3 degrees at fast to 67.6. Passes.
   * - R14
     - cm_init ended about 25 ns after release while the references took up to 80 ns, so the CMFB's first samples were of unsettled references.
     - medium
     - cm_init holds for 4 ticks, so that the common-mode loop closes while the bias comes up (see W1), Cs is 100 fF against Cc of 30 fF, the wake-up and reset periods swap cm1 and cm2 every second tick, the hold does not refresh, and Rb feeds Cs's precharge through 4 kOhm (see W2). The attempts are recorded in the note on the CMFB's wake-up.
     - wake at every corner, every leaf extracted: cm_err_pct 0.0022% at sf to 0.057% at slow (clean-clone CI run of 280991e). Passes.
   * - R15
     - Two successive readings within 0.01% pass a reference that still moves by a factor of 0.7 to 0.8 a conversion.
     - medium
     - The reference is read at least ten refresh time constants after release and its remaining movement is bounded (see F4).
     - wake at every corner (see F4). Passes.

Three plan changes found in this work are not in the plan's sequencing table yet: the wake-up holds cm_init for 4 ticks and then swaps cm1 and cm2 every second tick for 28, the reset period swaps them the same way, and the hold keeps cm2 with no refresh.

Review of the landed column
---------------------------

D1 to D8 come from a design review of the column as landed, with the amplifier core drawn and extracted. R16 to R20 come from a review of the plan's changes that followed it, by reading and hand calculation only. D8 and R16, R18 and R20 belong to the bank and the 50 MHz mode, which are not built yet. Figures are from signoff sim runs of commit 0714846, one testbench at one corner, on the extracted core with the cells, switches and capacitor banks from their schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, and state
   * - D1
     - Every transfer figure was read at tick 14 of the hold, while ph_s still tracked the outputs. On the held sample the 30 um ph_s gates left -12.2 mV at 0 rows and +12.7 mV at 16 rows at tt, and the gain row read 0.42 LSB at tt and 0.26 LSB at slow against 0.25.
     - high
     - inl, mac, mac_long, convert and the model's transistor runs read the held sample 2 ns after ph_s falls. The sampling switch is sample_switch (see R17 and the note on the sampling switch).
     - inl and mac at every corner on the held sample, mac_long at tt. The gain row reads 0.075 LSB at tt, 0.067 at slow, 0.091 at fast, 0.072 at sf and 0.086 at fs against 0.25, the INL is 0.0034 LSB or less, and mac's sums lie within 0.0073 LSB of their line at tt (0.0066, 0.0060, 0.0044 and 0.0051 LSB at slow, fast, sf and fs; mac_long 0.0076 LSB). Passes.
   * - R17
     - The pedestal's slope goes as W L over the ADC's capacitance and the tracking time constant as that capacitance times L over W, so no width meets both the 0.05 LSB pedestal budget and the tracking.
     - high
     - A 20 um gate on ph_s and ph_l opens at the end of hold tick 5, after it has taken the ADC capacitor off the previous sample, beside a 3 um gate on ph_s alone that opens last, with 1.5 um half-size dummies on the ADC side. The pedestal is budgeted at fast, the tracking at slow.
     - inl at every corner prints pedestal_lsb (the project's row pedestal, 0.05 LSB) and residue_lsb, the ADC capacitors' distance from the outputs 1 ns before ph_s opens; mac prints both over its anchors. inl: pedestal 0.0009 LSB at tt, 0.00002 at slow, 0.0022 at fast, 0.0009 at sf and 0.0011 at fs, residue 0.0016 LSB at slow and 0.00015 LSB or less elsewhere. mac: pedestal 0.0022 LSB or less, residue 0.0006 LSB at slow and 0.0001 LSB or less elsewhere. Passes. The 50 MHz mode's shorter hold is not built, so its tracking is not shown.
   * - R19
     - Read from the held sample, the wake rows would fall one tick after the specification's 200 ns, and a common-mode budget of 5 mV in every transient fails by design when the ADC's capacitors connect from 0 V.
     - medium
     - The wake rows stay on the outputs (outp, outn) at 200 ns after release, against a reference read as far into a later hold, while ph_s still tracks. The common-mode rows read the outputs at named instants: 0.2 ns before ph_a, ph_c and ph_s fall, and in wake from 200 ns after release on.
     - wake at every corner: the 200 ns reading falls 34.4 ns into the first hold at tt. cm_err_pct 0.0088% at tt, 0.057% at slow, 0.037% at fast, 0.0022% at sf and 0.0079% at fs, plane_err_pct 0.0060% or less (clean-clone CI run of 280991e). Passes.
   * - D2
     - The output common mode sat 10 to 12 mV above vcmo at tt and at fast with 1.14 V, 4 to 6 mV at slow, with nothing to bound it; the top output reached 0.81 V at tt. The sc_cmfb block testbench settled 4.4 mV off.
     - medium
     - The project's rows output_cm_inl, output_cm_mac, output_cm_mac_long and output_cm_wake (5 mV). The refresh switches' injection on Cs, the larger part, is cancelled by a 2.8 um pMOS in MS2. The static balance of M3c and M4c against the vbn diode reads 0.95 mV at tt (ota_ab block testbench, schematic), so their sizes are kept (see the note on the CMFB's common-mode offset).
     - inl, mac, mac_long and wake print cm_err_mv, the largest magnitude at those instants. The sc_cmfb block testbench now settles within 0.06 mV at tt (its 0.6 mV wake-up check still fails with 0.75 mV). In the column the common mode still sits high, largest as ph_c opens before a single plane and as ph_s opens. cm_err_mv at tt, slow, fast, sf and fs: 12.6, 8.4, 18.1, 13.9 and 10.4 mV (inl), 9.5, 4.4, 15.5, 9.5 and 8.8 mV (mac), 12.1, 7.5, 17.6, 13.3 and 9.7 mV (wake), and 9.5 mV at tt (mac_long). With every leaf drawn and the outputs tied to vcmo while cm_init holds (clean-clone CI run of 280991e) the readings are 5.29, 4.75, 13.40, 5.29 and 5.53 mV (inl), 3.85, 5.16, 9.84, 4.01 and 3.08 mV (mac) and 5.30, 2.20, 13.29, 5.33 and 5.17 mV (wake), and 3.85 mV at tt (mac_long); mac at slow, 4.85 mV before the tie, now misses too. A third attempt, MS4's pMOS widened, raised the inl reading at tt and was not kept. Fails at fast in every testbench and at most corners in inl and wake, listed in signoff/pending.
   * - D3
     - The model's agreement row took out the mean difference of two near-straight transfers, which hid a missing gain term (0.037 LSB against 0.1), and its transistor run was read before ph_s opened.
     - medium
     - agree_lsb removes only the difference at zero rows, on the held sample. The model carries the sampling switch's pedestal from a deck of its own. model_full_scale_lsb and transistor_full_scale_lsb are printed side by side, and agree_mac_lsb compares mac's three four-plane sums. A test feeds a model without its gain term against a transfer 0.13 LSB short and expects more than 0.1 LSB (tests/test_model.py).
     - model at tt: agree_lsb 0.012 LSB against 0.1; full scale -0.063 LSB on the model and -0.075 LSB on the transistors; agree_mac_lsb 0.015 LSB (sums of 0.028, 14.977 and 4.326 LSB above R on the model against 0.024, 14.958 and 4.325 LSB). Passes.
   * - D6
     - The model refused a step more than 5% short, so under the planted narrow input pair it stopped at slow and signoff read no catch.
     - low
     - A short step is read as slow settling (its shortfall printed as step_short_pct); only a step past 16 LSB by more than 5% or short of half of it fails the model. The fault stays aimed at dynamic_range.
     - Under the planted fault (signoff sim of the model testbench at each corner on a patched copy of commit 0714846) the model runs at every corner: the step ends 6.0% short at slow and 3.9% at tt, and dr_db reads 47.0 dB at slow, 48.2 at tt, 55.0 at fast, 52.7 at sf and 56.1 at fs against 50, so dynamic_range fails at slow and tt; agree_lsb reads 2.3 LSB at tt. That patch had come to apply with fuzz after the ota_ab schematic was redrawn, and narrowed M11, M1, M1a and M2 in the schematic against M1, M1a, M2 and M2a in the layout script. It was made again against the present files, so that it narrows the input quad alone in both; in the faults check of the clean-clone CI run of b9912b9, with every leaf drawn, dynamic_range fails under it, so the fault is caught.
   * - D4
     - In the hold the sequencer keeps cm2 high, so Cs sits beside Cc while the ADC's capacitors load the outputs, and the loop testbench's sampling state froze cm1 instead.
     - medium
     - A sixth frozen state in the loop and core_loop testbenches: the hold's first ticks as the sequencer runs them (ph_s and ph_l with cm2 high, sel1r high), where the wide gate of the sampling switch also conducts. The operating-point check tightens from 10 mV to 5 mV.
     - loop at fast (signoff sim of commit 33ed4fa, extracted core): state 6 gives pm 78.9 and cm_pm 84.0 degrees, the lowest margins staying in state 3 (64.3 degrees) and state 5; core_loop at fast on the redrawn core (see D5): state 6 at 75.0 degrees. Every corner in the CI run named in the README. Passes.
   * - D5
     - In the drawn core M11 sat about 15 um from the input quad's centroid, and the mirror diodes M3a and M4a sat off their outputs' centroid and were not mirrored.
     - low
     - M11's two units sit at the centre of the input row, between the M2a units, so that every device of the quad and M11 share one centroid. M3a and M4a are drawn as single-finger units at the centroid of M3 and M4 and mirrored about it, with M3b and M4b mirrored beside them (splitting those as well cost another degree of margin). The vbn diode sits between M4c and M3c, which copy its current, in common centroid with them (see D2).
     - signoff run signoff/ota_core.toml --only drc,lvs: DRC clean, LVS match, 22267 um2. core_loop, extracted (signoff sim at each corner): 56.1 degrees at fast, 59.3 at tt and 61.6 at slow once M11 and the mirror diodes had moved, 56.0 at fast once the vbn diode had moved too, against 55 (56.6 before). Every corner in the CI run named in the README. Passes, with 1 degree of margin at fast.
   * - D7
     - ``make convert CORNER=hot`` emptied the previous run's folder before it refused the corner, an activation that was not a number gave Python's own message, and 08 was refused.
     - low
     - make convert first runs the input check (``python3 -m cosca.convert --check``), which reads the corners from the limits file and parses the weight word and each activation as decimal, leading zeros allowed, or 0x hexadecimal, naming the row of a bad activation; only then does it build and simulate.
     - tests/test_convert.py: 08 and 0x0F accepted, six words that are no number refused with their row, a corner of hot refused by make with the previous run's folder untouched, and the check writing nothing. Passes.
   * - bit lines
     - Seen in the review and not explained: the bit lines' read-back difference reaches 1.24 V at 1.2 V, so one bit line leaves the rails during a read.
     - low
     - Explained in the note on the bit lines above the supply during a read: the bench's precharge device lifts both floating lines by about 35 mV as it turns off, and the word line adds 4 mV more. The junctions stay far from conduction and the cell is not disturbed, so nothing is changed.
     - A side run of mac at tt (schematic cells, outside CI) printed the lines at each step of the read. mac at every corner reads every weight back (read_errors 0). Passes.
   * - W1
     - A long power-down at ss, 1.26 V, 85 C left the first conversion's common mode 0.21% off at 200 ns.
     - high
     - cm_init for 4 ticks.
     - signoff/wake_crossings.toml, with W2 and W3: 0.031% there, 0.021% after a short power-down (clean-clone CI run of 280991e). Passes.
   * - W2
     - A long power-down at slow left the first conversion's common mode 0.109% low at 200 ns.
     - high
     - Rb 4 kOhm; wake_held starts with the isolation cells at their power-down levels.
     - signoff/wake_crossings.toml at slow: 0.068% (same run). Passes.
   * - W3
     - A late pd release into 0.5 pF left the first conversion's common mode 0.107% high at ss, 1.14 V, 85 C.
     - high
     - cm_init ties the outputs to vcmo.
     - wake_held_late: 0.063% at worst (same run). Passes; mac's common mode at slow: 5.16 mV.
