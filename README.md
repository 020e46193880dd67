# COSCA column

COSCA is a charge-domain compute-in-memory column for an inference accelerator on IHP SG13G2. Sixteen 6T cells hold binary weights. Each cell drives a pair of unit MIM capacitors onto two compute lines when its weight and the row's activation bit are both 1, and a switched-capacitor integrator around a class-AB multipath folded-cascode OTA turns the line charge into a differential voltage for a shared ADC. Activations arrive bit-serially, least significant plane first, and the integrator halves its held sum by charge sharing while each later plane is added, so one to four planes give one weighted sum. One active cell moves the output by one LSB of VDD/24 (50 mV at 1.2 V), and a full plane spans 0.8 V differential.

```
            x[15:0] pd start planes clk rst_n
                 |
          +------v-------+   rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init xd
          |  cosca_seq   |------------------------------------------+
          +--------------+                                          |
                                                                    v
 wl[15:0] bl blb   +-----------------+ colp   +------------------------------+
 ----------------->| 16 x cim_cell   |=======>| integrator: tgate switches,  |  outp, outn
                   | 6T + NAND2 +    | coln   | Cint, Ch (48 Cu each),       |=======> adcp, adcn
                   | Cu to colp/coln |=======>| ota_core = ota_ab + sc_cmfb  |  (ADC sampling
                   +-----------------+        |            + bias_gen        |   capacitors)
                                              +------------------------------+
                                                 ^ iref (10 uA)   ^ pd
```

## Results

Figures come from `.ci/run` on a clean clone of commit 280991e, with an empty HOME. It ended SIGNOFF FAIL for signoff/cosca.toml: its spec stage was open, with every failure listed in signoff/pending, but the planted fault narrow_input_pair went uncaught, because the model testbench found no operating point for it at tt, so the run stopped before the layout rules and the tests; the tests passed in a local run of that commit's tree, and the layout rules, whose cells it did not change, were not run. That fault now stands in signoff/pending. The run gave SIGNOFF PASS for the drawn core (signoff/ota_core.toml), the cell array (signoff/cim_array.toml), the capacitor array (signoff/cap_array.toml), the switch leaves (signoff/switches.toml) and the wake testbenches that the column's corners leave out (signoff/wake_crossings.toml), and took 115 minutes on 8 cores. Later commits change documents, plots and signoff/pending (3bced66 also gave the model testbench more operating-point iterations, which the commit after it took back); .ci/run was not run whole on them.

Every row of the specification is built and measured, and every leaf of the column is drawn. The column testbenches simulate the extracted netlists of the drawn leaves: the amplifier core (ota_core_open), the cell array with its 16 rows and two dummy rows (cim_array), the array of Cint and Ch (cap_array) and the switch leaves (tgate_4, tgate_20 and sample_switch). Only the wires between leaves keep estimated loads. Every transfer figure is read from the sample that the ADC's capacitors hold once ph_s opens. The power, pd and header testbenches hold the sequencer as kit cells, from the netlist that the OpenROAD flow synthesises, and the wake_held testbench holds its always-on part so; signoff calls those rows "met on the schematic" because the kit cells are simulated from their SPICE netlists. The dynamic range rows come from the column's Python model, whose parameters its testbench simulates at each corner on the extracted leaves; its noise is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis. The logic rows are the RTL in Icarus, and the flow rows the sequencer routed by the kit's stock OpenROAD flow and timed at the kit's slow and fast Liberty corners. The limits are the specification's; rows marked as the project's own carry the project's limits.

Worst is the worst figure over the five corners (over the ten fixed-seed samples at tt for the mismatch row, and at the named corners where a row names them), where names that run, and the range spans all of them. The table is the run's own (build/signoff/cosca/spec/table.md, and build/signoff/wake_crossings/spec/table.md for the six wake rows at the hot crossings and after a long power-down) with the bench and source columns added. signoff prints stretch rows as notes.

The specification's wake rows run at the five corners after a short power-down: the wake testbench starts every node at 0 V and releases pd 31 ns after the supply ramp. signoff/wake_crossings.toml runs them at the crossings of the supply range with ss and tt at 85 C, which the five corners leave out: ss_high_hot is ss, 1.26 V, 85 C with worst-case passives, ss_low_hot the same at 1.14 V and tt_high_hot tt, 1.26 V, 85 C. It runs them there after the same short power-down, and after a long one there and at slow, fast and fs. The wake_held testbench, for the long power-down, starts from the operating point with the supply up and pd high; the sequencer's always-on part is kit cells there, so that its isolation gates hold the controls at their wake-up levels. It releases pd 0.49 ns after a clk edge, and wake_held_late 1.99 ns after one, the latest phase that the release synchroniser still takes on the next edge, into the datasheet's 0.5 pF per side, at ss_high_hot, ss_low_hot and slow. After a long power-down the first conversion's output common mode is at most 0.068% off its steady value 200 ns after release when pd falls 0.49 ns after an edge (0.068% at slow, 0.034% at fast), and at most 0.063% when it falls 1.99 ns after one (0.063% at slow, 0.052% at ss_high_hot, 0.012% at ss_low_hot); tt and sf are not run after a long power-down. cm_init ties the outputs to vcmo, so that they start there after a long power-down.

The project's common-mode rows at the corners that the range shows, the settling stretch row and the other open items (the plan's 60 dB amplifier gain, the CMFB block testbench's wake-up check and the corner crossings outside CI) are listed in signoff/pending.

| row | limit | worst | unit | where | range over the runs | bench | source | status |
|---|---|---|---|---|---|---|---|---|
| single bit-plane transfer INL over 17 levels, extracted | at most 0.25 | 0.0082135 | LSB | slow | 0.0025624 to 0.0082135 | inl | every leaf extracted | met |
| single bit-plane transfer INL over 17 levels under mismatch | at most 0.25 | 0.019129 | LSB | tt sample 2 | 0.0068645 to 0.019129 | inl | every leaf extracted | met |
| differential output settles to 0.1% of a 0.8 V step, extracted | at most 15 | 12.37 | ns | slow | 9.5839 to 12.37 | settle | every leaf extracted | met |
| settling for a 50 MHz bit clock | at most 7.5 | 12.37 | ns | slow | 9.5839 to 12.37 | settle | every leaf extracted | missed (stretch) |
| integrator loop phase margin, differential mode, extracted | at least 55 | 71.751 | deg | fast | 71.751 to 73.842 | loop | every leaf extracted | met |
| common-mode feedback loop phase margin | at least 45 | 81.743 | deg | slow | 81.743 to 83.021 | loop | every leaf extracted | met |
| phase margin of the flipped-voltage-follower tail's local loop | at least 45 | 98.4 | deg | fast | 98.4 to 103.45 | loop | every leaf extracted | met |
| output common mode 200 ns after power-down release, against its steady value | at most 0.1 | 0.056608 | % | slow | 0.002225 to 0.056608 | wake | every leaf extracted | met |
| reference bit-plane output 200 ns after power-down release, against its steady value | at most 0.1 | 0.0060406 | % | fs | 0.00043006 to 0.0060406 | wake | every leaf extracted | met |
| output common mode 200 ns after power-down release, against its steady value, after a short power-down, at the hot crossings | at most 0.1 | 0.027645 | % | ss_low_hot | 0.0210 at ss_high_hot, 0.0276 at ss_low_hot, 0.0105 at tt_high_hot | wake | every leaf extracted | met |
| reference bit-plane output, the same | at most 0.1 | 0.01196 | % | ss_low_hot | 0.0111 at ss_high_hot, 0.0120 at ss_low_hot, 0.0061 at tt_high_hot | wake | every leaf extracted | met |
| output common mode 200 ns after power-down release, against its steady value, after a long power-down released 0.49 ns after a clk edge, at the hot crossings, slow, fast and fs | at most 0.1 | 0.067762 | % | slow | 0.0314 at ss_high_hot, 0.0187 at ss_low_hot, 0.0042 at tt_high_hot, 0.0678 at slow, 0.0339 at fast, 0.0029 at fs | wake_held | every leaf extracted, the sequencer's always-on part as kit cells | met on the schematic |
| reference bit-plane output, the same | at most 0.1 | 0.014126 | % | ss_low_hot | 0.0123 at ss_high_hot, 0.0141 at ss_low_hot, 0.0076 at tt_high_hot, 0.0019 at slow, 0.0001 at fast, 0.0068 at fs | wake_held | every leaf extracted, the sequencer's always-on part as kit cells | met on the schematic |
| output common mode 200 ns after power-down release, against its steady value, after a long power-down released 1.99 ns after a clk edge, the latest phase that the release synchroniser takes on the next edge, into 0.5 pF per side, at ss_high_hot, ss_low_hot and slow | at most 0.1 | 0.062877 | % | slow | 0.0516 at ss_high_hot, 0.0116 at ss_low_hot, 0.0629 at slow | wake_held_late | every leaf extracted, the sequencer's always-on part as kit cells | met on the schematic |
| reference bit-plane output, the same | at most 0.1 | 0.0095014 | % | ss_high_hot | 0.0095 at ss_high_hot, 0.0087 at ss_low_hot, 0.0038 at slow | wake_held_late | every leaf extracted, the sequencer's always-on part as kit cells | met on the schematic |
| supply current in power-down | at most 2 | 1.1128 | uA | fast | 1.1128 | pd | every leaf extracted, kit-cell sequencer | met on the schematic |
| active power at a 25 MHz bit clock | at most 1.2 | 0.79743 | mW | tt | 0.79743 | power | every leaf extracted, kit-cell sequencer | met on the schematic |
| four-plane sums against the line through the all-zero and all-one sums | at most 0.25 | 0.012739 | LSB | slow | 0.00065722 to 0.012739 | mac | every leaf extracted | met |
| weight pattern read back through the bit lines | at most 0 | 0 |  | tt | 0 | mac | every leaf extracted | met |
| eight four-plane sums against the line through the all-zero and all-one sums | at most 0.25 | 0.0027956 | LSB | tt | 0.0027956 | mac_long | every leaf extracted | met |
| four-plane sum full scale over rms output noise, on the model | at least 50 | 60.1 | dB | fast | 60.1 to 61.47 | model | model, parameters from every leaf extracted | met |
| dynamic range for the stretch goal, on the model | at least 56 | 60.1 | dB | fast | 60.1 to 61.47 | model | model, parameters from every leaf extracted | met (stretch) |
| model against transistors on the single-plane transfer | at most 0.1 | 0.039108 | LSB | tt | 0.039108 | model | model, parameters from every leaf extracted | met |
| self-checking sequencer bench | at most 0 | 0 |  | no corner | one run | logic | RTL in Icarus | met |
| outputs after reset in Icarus | at most 0 | 0 |  | no corner | one run | logic | RTL in Icarus | met |
| routed sequencer, violations | at most 0 | 0 |  | slow and fast | one run of the flow | flow | routed sequencer | met |
| worst setup slack at slow and fast with 5% derate | at least 0 | 0.1225 | ns | slow | 1.233 at fast, 0.1225 at slow | flow | routed sequencer | met |
| worst hold slack at slow and fast with 5% derate | at least 0 | 0.119 | ns | fast | 0.2835 at slow, 0.119 at fast | flow | routed sequencer | met |
| the project's own row: single-plane full scale, 16 rows less 0 rows, against 16 LSB of VDD/24 | at most 0.25 | 0.069166 | LSB | fast | 0.049417 to 0.069166 | inl | every leaf extracted | met |
| the project's own row: sampling pedestal on the adc capacitors, its change from 0 to 16 rows | at most 0.05 | 0.0037048 | LSB | fast | 9.2632e-05 to 0.0037048 | inl | every leaf extracted | met |
| the project's own row: output common mode against vcmo as ph_a, ph_c and ph_s open, single-plane conversions | at most 5 | 13.403 | mV | fast | 4.7538 to 13.403 | inl | every leaf extracted | missed |
| the project's own row: output common mode against vcmo as ph_a, ph_c and ph_s open, four-plane conversions | at most 5 | 9.8373 | mV | fast | 3.0766 to 9.8373 | mac | every leaf extracted | missed |
| the project's own row: output common mode against vcmo as ph_a, ph_c and ph_s open, eight four-plane conversions | at most 5 | 3.8496 | mV | tt | 3.8496 | mac_long | every leaf extracted | met |
| the project's own row: output common mode against vcmo from 200 ns after power-down release, and as ph_a, ph_c and ph_s open | at most 5 | 13.289 | mV | fast | 2.1953 to 13.289 | wake | every leaf extracted | missed |
| the project's own row: sequencer core supply at 95% within one clk period of pd falling, at the two corners that the plan names | at most 2.5 | 1.6892 | ns | slow | 1.0381 to 1.6892 | header | kit-cell sequencer | met on the schematic |
| the project's own row: kit-cell sequencer behind its header against the RTL at every tick through pd entry and exit, at the two corners that the plan names | at most 0 | 0 |  | slow | 0 | header | kit-cell sequencer | met on the schematic |

The drawn leaves, each clean in the kit's DRC deck, matched to its schematic in LVS and extracted for capacitance, with its own configuration and row (same run):

| leaf | contents | area (um2) | its own row | worst | where | configuration |
|---|---|---|---|---|---|---|
| ota_core_open | ota_ab, sc_cmfb and bias_gen (doc/layout.png) | 22267 | integrator loop phase margin of the drawn core, at least 55 deg | 56.00 deg | fast | signoff/ota_core.toml |
| cim_array | 16 cim_cell rows between two dummy rows (doc/cim_array.png) | 2425 | each row's charge onto colp and coln against the mean, at most 0.5% | 0.130% | fast | signoff/cim_array.toml |
| cap_array | Cint and Ch of both sides, 4 x 48 units with a dummy ring (doc/cap_array.png) | 10366 | each group against its partner, within 0.25% | 0.032% (Ch_n against Cint_n) | fast | signoff/cap_array.toml |
| tgate_4 | 4 um transmission gate with its inverter | 156 | on-resistance at VDD/2, at most 10 kOhm | 5.78 kOhm | slow | signoff/switches.toml |
| tgate_20 | 20 um transmission gate with its inverter | 222 | on-resistance at VDD/2, at most 1.5 kOhm | 1.05 kOhm | slow | signoff/switches.toml |
| sample_switch | the output sampling switch: a 20 um gate on ph_s and ph_l beside a 3 um gate on ph_s with its dummies | 719 | on-resistance at VDD/2, at most 1.2 kOhm; pedestal change over the single-plane range, within 0.05 LSB | 0.94 kOhm; 0.0045 LSB | slow; fast | signoff/switches.toml |

Under mismatch the column's offset is before trim, since it has none: over the ten fixed-seed samples of inl at tt it spreads from -0.34 to +0.46 LSB (sigma 0.26 LSB, mean +0.02 LSB), while the gain row stays within 0.07 LSB (same run, every leaf extracted).

## Getting started

The project needs the tools of this machine's `chip` image on PATH (xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, python3 with pytest and matplotlib (which .ci/run installs when they are missing), and `$PYTHON_EXE` with KLayout's Python module) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main job, the mac testbench's three four-plane conversions at typical, which prints each held sum against its ideal value on the console (`CORNER=slow` and the other corners choose another corner; the stimulus is typed out again when the conversions in cosca/cases.py change):

    make mac

A conversion of one's own weights and activations is `make convert` (see below).

Run the whole check, as CI does (builds every netlist and the drawn cells' GDS, runs `signoff run` whole on signoff/cosca.toml, then on the drawn cells' configurations, signoff/ota_core.toml, signoff/cim_array.toml, signoff/cap_array.toml and signoff/switches.toml, and on signoff/wake_crossings.toml, the wake testbenches at the hot crossings after a short and a long power-down and at slow, fast and fs after a long one, prints signoff/pending, runs the project's own layout rule check on every drawn cell, then the project's tests):

    bash .ci/run

The project's own tests alone are `make test`. Outside CI, `make crossings` runs each block's own testbench at the crossings of the corners (ss and ff at 1.14 V and 85 C, and passives skewed against the transistors), and `make halving` the sum after the first halving.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics: cim_cell, tgate, sample_switch (the output sampling switch), ota_ab, sc_cmfb and bias_gen, each placed in signal-flow order and joined by wires, with the reason for each size beside its device |
| spice/ | SPICE levels: ota_core (ota_core_open with its loop break points as pin pairs, joined), integrator, column, and sequencer.spice (the sequencer's kit cells behind their power-down header); cim_array.spice and cap_array.spice, the drawn arrays' schematics, are typed out by cim_array.py and cap_array.py, cap_bank.spice (the drawn core's loop testbench and the model) by cap_bank.py, and tgate_size.py writes each size of the tgate leaf as a cell of its own |
| rtl/ | the sequencer cosca_seq: its core (cosca_seq_core.sv, with its clock gates) and the always-on release synchroniser and isolation gates (cosca_seq.sv), the cosimulation wrapper of the whole sequencer and that of its core alone (cosca_seq_core_cosim.sv); rtl/tb/ holds the logic testbench, its reference model and the reset test |
| flow/ | run.sh, which takes the sequencer through the kit's stock OpenROAD flow (its configuration, constraints, tracks and per-corner timing report beside it); its synthesis also gives the kit-cell netlist that the column simulates |
| benches/ | the column testbenches, their shared fixture (fixture.inc, which adds the ADC's kit MIM capacitors to fixture_unloaded.inc; wake_held_late loads plain 0.5 pF instead), the sequencer as a d_cosim include, as kit cells, or as its cosimulated core behind the always-on part's kit cells (sequencer_aon.inc, for wake_held), the drawn core's loop testbench (core_loop), the cell array's row charge testbench (row_charge), the model testbench's simulations in benches/model/, and benches/stimulus/, typed out by stimulus.py; benches/blocks/ holds each leaf's own testbench and corner.py, which runs one at a corner of its own |
| cosca/ | the measurements that the testbenches' post step runs, the conversions they use, model.py, the column's model that the model testbench runs, logic.py, which runs the logic testbenches in Icarus for the logic bench, flow.py, which reads the flow's reports for the flow bench, and layout_rules.py, the project's own check of LU.b and the wide-metal spacing rules |
| layout/ | the Magic scripts that draw the core (ota_core_open.tcl), the cell array (cim_array.tcl), the array of Cint and Ch (cap_array.tcl) and the switch leaves (switch.tcl), with their shared drawing helpers (draw.tcl), the step that finishes the core's GDS, and render_png.py, which renders the pictures in doc/ |
| signoff/ | the configurations (cosca.toml for the column, ota_core.toml for the drawn core, cim_array.toml, cap_array.toml and switches.toml for the drawn arrays and switch leaves, wake_crossings.toml for the wake testbenches at the hot crossings and after a long power-down), the copies of the locked limits, and the pending list |
| doc/ | the datasheet with its plots and plots.py, which draws them from a run, the design review table, and short notes on design failures |
| tests/ | the project's tests; tests/cases/ holds the inputs they write, tests/faults/ the planted faults |

## Sequencer ports

| port | direction | function |
|---|---|---|
| clk | input | 16 ticks per bit period (400 MHz for a 25 MHz bit clock); must be stopped while pd is high and running when pd falls |
| rst_n | input | asynchronous assert, release two clk edges later |
| pd | input | power-down, high active; forces every output to its wake-up level at once, with or without clk, and cuts the supply of the sequencer's core through its header; the core is held in reset until the second clk edge after pd falls |
| start | input | a request, taken on any clk edge from the third after pd and rst_n are released; planes is captured on the same edge. A request made during a conversion, the hold included, starts at the first period boundary after the hold |
| planes[1:0] | input | planes per conversion minus 1 |
| x[15:0] | input | activation bits, registered at tick 0 of each plane period |
| rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init | output | integrator and CMFB controls, each a register; sel1r is the registered complement of sel2r and selects the R precharge |
| xd[15:0] | output | row drive, rising at tick 8 of a plane period and falling at tick 1 of the next |
| busy, valid, plane[1:0] | output | busy from reset to the end of the hold, valid during the hold, plane the plane being added |

## Column ports

The column (`column` in spice/column.spice) is the analog macro that the sequencer drives.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| iref | input | 10 uA bias current into the macro, from a pMOS mirror on vdd; opened in power-down |
| pd | input | power-down, high active; cuts the bias generator, the ladder and the amplifier |
| wl[15:0] | input | word lines of the 6T cells, high active |
| bl, blb | inout | bit lines, shared by all rows, for writing and reading the weights |
| xd[15:0] | input | row drive from the sequencer; a row adds its charge when its weight is 1 and xd rises |
| rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init | input | integrator and CMFB controls from the sequencer |
| outp, outn | output | integrator outputs; the held sum is vout = outp - outn, about vdd/2 common mode |
| adcp, adcn | output | the shared ADC's sampling capacitors, through the column's ph_s switches |

## Timing

The clock runs at 16 ticks per bit period (2.5 ns ticks, 400 MHz, for a 25 MHz bit clock). The testbenches use the following timing, which the figures in the results table hold for.

| operation | timing |
|---|---|
| write a row | bl or blb pulled low for 2.6 ns, with wl high from 0.3 ns to 2.3 ns into that pulse; one row every 3 ns |
| read a row back | bit-line precharge released, wl high from 0.5 ns to 2.5 ns, the bit-line difference sensed 1.9 ns after wl rises; one row every 5 ns |
| request | start high on a clk edge, with planes set; taken from the third edge after release |
| activations | x[15:0] set 5 ticks before each plane period and held through its tick 0 |
| conversion | reset period, one period per plane, then the hold: P + 2 periods (240 ns at four planes) |
| held sum | valid high through the hold; ph_s opens at the end of hold tick 14, and the testbenches read the sample that adcp and adcn then hold, 2 ns after ph_s falls |
| power-down release | pd low with clk running; the first conversion can be requested at once and is held 200 ns after release |

## A conversion of one's own

`make convert` runs one conversion of a weight word and sixteen activations on the column at one corner, with the cosimulated sequencer. The weights are written and read back through the bit lines first, as in the mac testbench. It prints the held sum against its ideal, in LSB above R, where R is the reset level 8 LSB below zero:

    make convert WEIGHTS=0xA5C3 X="15 0 7 8 1 14 3 12 5 10 9 6 11 4 13 2" PLANES=4 CORNER=tt

WEIGHTS holds row 0 in bit 0. X lists the activations of rows 0 to 15, each of PLANES bits (1 to 4). CORNER is one of tt, slow, fast, sf and fs. The run takes about two minutes at tt on one core and leaves its deck and log in build/convert/run. The sum of P planes is R + LSB times the sum over planes k of n_k 2^(k-P), where n_k counts the rows whose weight and activation bit k are both 1 (one plane: R + n LSB). Offsets are before trim, so a single conversion's sum is off by the column's offset as well as its gain error.

## Sequencing

Each control is high in the ticks below, where k is the plane and P the planes of the conversion. The sequencer starts in the first tick of the wake-up when pd and rst_n are released, stays there for the first two clk edges, and moves on at the third. The refresh pairs put cm1 in ticks 0, 3, 4, 7, 8, 11, 12 and 15 and cm2 in the other ticks. xd of a plane is driven from tick 8 until tick 1 of the next period, and sel1r is the complement of sel2r in every tick.

| period | ticks 0 to 5 | tick 6 | ticks 7 to 14 | tick 15 |
|---|---|---|---|---|
| wake-up, 32 ticks | rst, ph_l, ph_p, sel2r; cm_init in ticks 0 to 3, the refresh pairs after it | as before | as before | as before |
| idle | rst, ph_l, ph_p, sel2r, cm1 | rst, ph_l, ph_p, sel2r, cm1 | rst, ph_l, ph_p, sel2r; cm2 from tick 8 | sel2r |
| reset | busy, rst, ph_l, ph_p, sel2r, refresh pairs | as before | as before | busy, sel2r |
| plane k, P = 1 | busy, ph_l, ph_c, cm1; sel2r for k = 0 | busy, cm1 | busy, ph_a; cm2 from tick 8 | busy |
| plane k, P > 1 | busy, ph_l, ph_p, cm1; sel2r for k = 0 | busy, cm1 | busy, ph_a, ph_c; cm2 from tick 8 | busy |
| hold | busy, valid, ph_l, ph_s, cm2 | busy, valid, ph_s, cm2 | busy, valid, ph_s, cm2 | busy, valid |

A request is served at the end of the second wake-up period, of an idle period or of the hold, and a conversion of P planes runs through the reset period, P plane periods and the hold. plane shows k in plane periods and 0 elsewhere, and x is taken on the edge that starts each plane period.

## Sequencer testbenches

The logic bench (`make logic` runs it alone) runs two Icarus testbenches on the RTL. The logic testbench (rtl/tb/cosca_seq_tb.sv) compares every output with a reference model of the table above (rtl/tb/cosca_seq_model.sv) in the middle of every tick and after each step of pd and rst_n. The model is written apart from the RTL: it follows periods and ticks, and looks each output up from the period, the tick and the conversion. Its cases are conversions of one to four planes, back-to-back requests, start held for one cycle at every tick of every period and over a release, planes moving after the request, pd at every tick of every period with clk running, with clk stopped and between two edges, rst_n in every period, and 6000 ticks of random requests, pd and rst_n, with x moving on every tick and fixed seeds. Besides the model, the testbench checks these rules:

- ph_l and ph_a, ph_c and ph_p, rst and ph_a, rst and ph_c, and ph_a and ph_s are never high together, and one full tick separates them;
- cm1 and cm2 are never high together, and sel1r is the complement of sel2r;
- xd moves only while ph_l or ph_a is closed on both sides of the clock edge.

The rules that join two ticks are not applied across a step of pd or rst_n, which forces the wake-up levels at once. fails counts every mismatched output bit and broken rule, and each failing case is listed.

The reset test (rtl/tb/cosca_seq_reset_tb.sv) brings the sequencer to every tick of a wake-up and of a conversion of one to four planes, and resets it there through rst_n, through pd with clk running, and through pd with clk stopped while every register of the core and the latch of every clock gate is forced unknown, as the cut supply leaves them. unknown_outputs counts the output bits that are x or z at any tick from the first reset on.
