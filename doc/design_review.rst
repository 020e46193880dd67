Design review
=============

Findings R1 to R10 came from a review of the column plan and the requirements outside the design work, each with a concrete failing case; the plan was fixed for them before design work began. C1 and C2 come from a second reading of the plan, in which nothing was simulated. The table keeps each finding with its fix and the testbench or run that covers it. Every figure in the table is from the schematic, from the CI run named in the README's results table, unless the row names another run. "Passes" names the state of that testbench in that run; where a case needs a run that does not exist yet, it says so.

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
     - mac at every corner prints the all-one sum against R + 15 LSB (full_sum_lsb) and the largest excursion of either output from vcmo (excursion_v). The all-one sum is 14.97 LSB at tt, 15.07 at slow and 14.92 at fast. The excursion, 0.43 V at tt, is the transient peak at the driver edge of a 16-row plane and at the first connection of the ADC capacitors from 0 V, not a held value. Passes (mac, mac_long).
   * - R2
     - Wake-up: the ADC's 0.5 pF capacitors, at 0 V from the supply ramp, were connected 17.5 ns before the 200 ns reading.
     - high
     - ph_s runs from tick 0 of the hold, 35 ns before the reading. The DM and CM crossover with 0.5 pF per side is a loop-testbench state.
     - wake at every corner with the ADC capacitors starting at 0 V: plane_err_pct passes everywhere (0.017% at fast is the worst). cm_err_pct misses at fs and fast, where the common-mode loop has not recovered from the capacitors' kick by the reading (listed pending). loop, sampling state: DM crossover 74 MHz at slow.
   * - R3
     - Loop testbench frozen in accumulate has no DC path at the summing nodes or the CMFB node, so the operating point is arbitrary.
     - medium
     - The loop testbench holds the summing nodes at vcmi and the CMFB node at its balance through 100 MOhm, each from a servo of gain 100. Plain 1 GOhm and 1 TOhm paths did not serve: leakage moved the summing nodes by tens of mV and drove the differential output, open at DC, to a rail, and ngspice reaches this operating point only through its transient fallback, which leaves a slower node unsettled. The servos hand over to the loops' own paths below 2 MHz; on the common-mode loop the handover makes a 0 dB crossing of its own, so each margin is read at the last crossing, the loop's crossover. The testbench fails when the operating point puts the output common mode more than 10 mV from vcmo, and the low-frequency loop gain is not read, since the servos set it.
     - loop at every corner prints the common-mode error of each state (0.03 mV at tt). Passes.
   * - R4
     - Phase margin read in accumulate only; the halving and Cint-alone states have 1.7 to 2.6 times the crossover.
     - medium
     - pm_deg and cm_pm_deg are the lowest over five frozen states: accumulate (P = 1), accumulate with Ch across Cint, Cint alone, Ch across Cint (P = 1) and sampling with the ADC capacitors.
     - loop at every corner (schematic): the lowest DM margin is 71.5 degrees at tt and 69.2 degrees at fast, in the Cint-alone state; the accumulate crossover is 107 MHz at tt, a little under the 110 MHz budget. The lowest CM margin, read at the loop's last 0 dB crossing, is 4.9 degrees at fast to 7.1 degrees at slow against 45, in the state with Ch across Cint (P = 1); the CMFB loop gain stays near 0 dB from 10 to 110 MHz (see the note on the CMFB loop gain). Listed pending.
   * - R5
     - One plane, fast corner, 16 rows: the lines floated in the hold while the drivers returned, stepping each line by about 1 V.
     - medium
     - ph_l holds the lines at vcmi in ticks 0 to 5 of every period after a plane, the hold included, and xd falls at tick 1 inside it.
     - The sequencer bench (tests/test_sequencer.py) checks request handling; the full logic bench is not built yet. inl prints the lowest line voltage in the holds (line_min_v): 0.076 V at sf to 0.098 V at fs, so no line steps below ground. Passes at every corner.
   * - R6
     - sel2r could only follow rst, so Ch lost its 2R charge in the last reset tick and the first halving landed near -5 LSB.
     - medium
     - ph_p and sel2r are registered controls of their own; sel1r, the registered complement, selects R. sel2r holds through the precharge before plane 0 and changes in that period's gap, while Ch floats.
     - inl at every corner. Outside CI, ``make halving`` runs one-plane conversions with 0 and 16 rows and reads the sum when Ch has shared with Cint, before the plane: +0.012 and +0.012 LSB from R at slow, -0.022 and -0.022 LSB at fast (schematic; run on this revision's circuit, before the loop and power testbenches last changed, which it does not use). Passes.
   * - R7
     - After pd release the SC CMFB got two or three refreshes before the 200 ns reading.
     - medium
     - cm_init for the first 8 wake-up ticks, then cm1 and cm2 alternating at the tick rate for 24 ticks.
     - wake, cm_err_pct: 0.022% at tt, 0.0075% at slow, 0.097% at sf, 0.13% at fs and 0.30% at fast against 0.1%. The refreshes converge; what remains is the kick of the ADC capacitors and a wake-up residual of the refresh switches (see the note on CMFB refresh injection). Listed pending.
   * - R8
     - In power-down the macro sank the 10 uA reference current, and a separate source hid it.
     - medium
     - The iref pin is opened in power-down, and every testbench feeds iref from a kit pMOS mirror on the macro's vdd.
     - pd at fast, with the sequencer's kit-cell netlist on the same vdd and clk stopped: 2.59 uA against 2 uA. The column with iref's mirror draws 0.54 uA of it, the sequencer's cells about 2.03 uA (their own testbench). Listed pending.
   * - R9
     - The 400 MHz sequencer adds 0.6 to 0.9 mW that a cosimulated sequencer hides.
     - medium
     - The power and pd testbenches hold the sequencer's Yosys netlist of kit cells (221 cells, 66 flip-flops) on the same supply, clocked and driven like the cosimulated copy, each output on 20 fF. The plan's clock gating of the x, xd and status registers is not in the RTL yet, so every flip-flop runs at 400 MHz.
     - power at tt: 0.88 mW against 1.2 mW over one four-plane conversion, the sequencer's cells included. Passes. The sequencer's own testbench gave 0.61 mW against its 0.25 mW budget.
   * - R10
     - The full-plane step is 16 LSB, 0.76 V at 1.14 V and 0.84 V at 1.26 V.
     - low
     - The settling band is 0.1% of the step applied at the corner.
     - settle prints the step (step_v) and measures against it. 9.9 ns at tt. Passes.
   * - C1
     - pd high at the fast corner with clk running: the tick counter and phase registers keep toggling at 400 MHz, about 200 uA against 2 uA, and a pd raised and released while clk is stopped could leave the sequencer outside wake-up.
     - high
     - clk must be stopped while pd is high and running at its release. pd now resets the sequencer asynchronously into the wake-up state (reset synchroniser set by pd or rst_n), so the wake-up runs after every release.
     - tests/test_sequencer.py (pd with the clock stopped forces wake-up). The pd testbench stops clk and holds the sequencer's kit-cell netlist at fast: 2.59 uA, listed pending (see R8).
   * - C2
     - A one-cycle start while idle could be lost, or its plane count read after the user changed it.
     - medium
     - start is a request taken on any clk edge, with planes captured on the same edge. A request made during a conversion, the hold included, starts at the next period boundary after the hold.
     - tests/test_sequencer.py: a one-cycle start at tick 5 with planes = 3, then planes = 0, gives four accumulates; a request in the hold starts the next reset at tick 0 after it. Passes.

Left as risks by the reviewers: transmission gates passing VDD/2 at ss, 1.14 V, 0 C (sized from that corner in the tgate testbench), the FVF tail's headroom at ss and 0 C, the FVF's local loop, and the 6T cell's margins (read and write checked at tt, sf and fs in the cell testbench).
