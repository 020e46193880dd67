# COSCA column datasheet

The COSCA column is a charge-domain compute-in-memory macro for IHP SG13G2. Sixteen 6T cells hold binary weights. When a cell's weight and its row's activation bit are both 1, its complementary drivers move the bottom plates of a pair of unit MIM capacitors, and the charge lands on two compute lines. A switched-capacitor integrator around a class-AB multipath folded-cascode amplifier turns that charge into a differential voltage, which the accelerator's shared ADC samples. Activations arrive bit-serially, least significant plane first. The integrator halves the held sum by charge sharing while each later plane is added, so one to four planes give one weighted sum. A SystemVerilog sequencer runs the wake-up, reset, accumulate, halve and hold phases at 16 ticks per bit period.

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

## Transfer

One active cell moves vout = outp - outn by one LSB of VDD/24 (50 mV at 1.2 V). Each conversion starts at the reset level R = -8 LSB. After P planes the held sum is

    vout = R + LSB * sum over k of n_k * 2^(k - P)      (P = 2 to 4)
    vout = R + LSB * n_0                                (P = 1)

where n_k counts the rows whose weight and activation bit k are both 1. A full single plane spans 16 LSB (0.8 V at 1.2 V), and the four-plane full scale is 15 LSB above R (0.75 V). The transfer is ratiometric to VDD, so an ADC on the same supply sees no supply gain error. Offsets are before trim, since the column has none.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.14 V to 1.26 V (1.2 V nominal) |
| temperature | 0 C to 85 C |
| bias current into iref | 10 uA |
| clock | 400 MHz (16 ticks of 2.5 ns per 25 MHz bit period) |
| load on adcp and adcn | 0.5 pF per side, the ADC's sampling capacitors |

Every row is checked at five corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, resistors, capacitors and bipolars at their worst case), fast (ff, 1.26 V, 85 C, best case), sf (1.14 V, 0 C) and fs (1.26 V, 85 C), and under ten fixed-seed mismatch samples at tt where matching matters.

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

## Noise, dynamic range and the model

The dynamic range rows and the model's agreement with the transistors come from the column's Python model (cosca/model.py), whose parameters the model testbench simulates at each corner on the extracted leaves: the amplifier's DC gain, feedback factor and loop crossover in five frozen states from AC runs, its slew rate from a step, its noise from .noise, the capacitances from the netlists, the sampling switch's pedestal from a deck of its own and the MIM mismatch from the kit's statistical model. ngspice has no periodic noise analysis, so the output noise is an estimate: the kT/C of every sampling and reset switch, carried through the charge transfers and the halvings, and the amplifier's .noise output integrated over the loop's noise bandwidth in each state. The dynamic range is the four-plane full scale, 15 LSB above R (0.75 V at 1.2 V), over that rms noise. The model's single-plane transfer is compared with a transistor run of the inl testbench's 17 levels made at tt inside the same testbench, read on the held sample, with only the offset at zero rows removed, so that a gain error shows; the model's and the transistors' full-scale errors are printed side by side, and mac's three four-plane sums are compared as well.

## Results

The figures are from `.ci/run` on a clean clone of commit 280991e with an empty HOME; the six wake rows at the hot crossings and after a long power-down come from signoff/wake_crossings.toml in the same run. Every leaf of the column is drawn, and the column testbenches simulate the extracted netlists of the amplifier core, the cell array, the capacitor array and the switch leaves, with estimated loads only on the wires between leaves. Every transfer figure is read from the sample that the ADC's capacitors hold once ph_s opens. Worst is the worst figure over the corners (over the ten samples for the mismatch row, and over the named corners where a row names them), and the range spans all of them. The power, pd and header rows hold the sequencer as kit cells from the flow's synthesis, and the wake rows after a long power-down its always-on part, simulated from their SPICE netlists, so signoff calls them "met on the schematic". The dynamic range and agreement rows are the model's, with parameters simulated on the extracted leaves. The logic rows are the RTL in Icarus, the flow rows the routed sequencer. The limits are the specification's, the project's own rows carry the project's limits, and every offset is before trim, since the column has none.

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

The specification's wake rows run at the five corners after a short power-down: the wake testbench starts every node at 0 V and releases pd 31 ns after the supply ramp, with the ADC's capacitors at 0 V. The hot crossings of the supply range, which the five corners leave out, are ss_high_hot (ss, 1.26 V, 85 C, worst-case passives), ss_low_hot (the same at 1.14 V) and tt_high_hot (tt, 1.26 V, 85 C). The wake_held testbench starts from the operating point with the supply up and pd high, where leakage has set every node that power-down leaves floating, as a long power-down leaves them, with the sequencer's always-on part as kit cells so that its isolation gates hold the controls at their wake-up levels. It releases pd 0.49 ns after a clk edge and runs at the hot crossings, slow, fast and fs; tt and sf are not run after a long power-down. The wake_held_late testbench is the same with pd released 1.99 ns after a clk edge, the latest phase that the release synchroniser still takes on the next edge, and with plain 0.5 pF capacitors on adcp and adcn, the load that this datasheet gives; it runs at ss_high_hot, ss_low_hot and slow. While cm_init holds, at the start of the wake-up and through power-down, the outputs are tied to vcmo, so that after a long power-down they start there rather than slewing up from near 0 V.

Each drawn leaf is clean in the kit's DRC deck, matches its schematic in LVS and has a row of its own on its extracted netlist alone (same run):

| leaf | contents | area (um2) | its own row | worst | where | configuration |
|---|---|---|---|---|---|---|
| ota_core_open | ota_ab, sc_cmfb and bias_gen (doc/layout.png) | 22267 | integrator loop phase margin of the drawn core, at least 55 deg | 56.00 deg | fast | signoff/ota_core.toml |
| cim_array | 16 cim_cell rows between two dummy rows (doc/cim_array.png) | 2425 | each row's charge onto colp and coln against the mean, at most 0.5% | 0.130% | fast | signoff/cim_array.toml |
| cap_array | Cint and Ch of both sides, 4 x 48 units with a dummy ring (doc/cap_array.png) | 10366 | each group against its partner, within 0.25% | 0.032% (Ch_n against Cint_n) | fast | signoff/cap_array.toml |
| tgate_4 | 4 um transmission gate with its inverter | 156 | on-resistance at VDD/2, at most 10 kOhm | 5.78 kOhm | slow | signoff/switches.toml |
| tgate_20 | 20 um transmission gate with its inverter | 222 | on-resistance at VDD/2, at most 1.5 kOhm | 1.05 kOhm | slow | signoff/switches.toml |
| sample_switch | the output sampling switch: a 20 um gate on ph_s and ph_l beside a 3 um gate on ph_s with its dummies | 719 | on-resistance at VDD/2, at most 1.2 kOhm; pedestal change over the single-plane range, within 0.05 LSB | 0.94 kOhm; 0.0045 LSB | slow; fast | signoff/switches.toml |

Power is 0.82 mW at tt for one four-plane conversion at a 25 MHz bit clock, of which 0.41 mW enters the sequencer's kit cells, the charge of the column's switch gates and row lines that they drive included (power testbench, same run).

The column's offset under mismatch, before trim: over the ten fixed-seed samples of inl at tt it lies between -0.34 and +0.46 LSB, with a sigma of 0.26 LSB and a mean of +0.02 LSB, while the gain row stays between 0.027 and 0.067 LSB over the same samples (inl testbench, every leaf extracted, same run).

Not met:

- The project's output common-mode rows (within 5 mV of vcmo as ph_a, ph_c and ph_s open, and from 200 ns after release on): the output common mode sits above vcmo by up to 13.58 mV at fast in inl, 9.98 mV at fast in mac and 13.45 mV at fast in wake, and by up to 5.71 mV at the other corners. mac is met at every corner but fast and mac_long at tt. Three recorded attempts are in the note on the CMFB's common-mode offset.
- The settling stretch row (7.5 ns for a 50 MHz bit clock) is missed at every corner: 11.97 ns at slow is the worst figure, 9.08 ns at fast the best, against 10.27 and 7.07 ns with the core alone extracted. The 15 ns row of the 25 MHz bit clock is met at every corner (see the note on settling for a 50 MHz bit clock).
- Outside the rows: the amplifier's DC gain is 45.1 to 49.6 dB at the lowest point of the swing over the five corners (its block testbench, schematic), against the plan's 60 dB; the CMFB's block testbench misses its own 0.6 mV wake-up check (0.75 mV at tt) and meets its settled one. signoff/pending lists each with its figures.

## Curves

The plots are drawn by doc/plots.py from the runs named in each caption, with `python3 doc/plots.py SPEC_FOLDER doc`, where SPEC_FOLDER holds each testbench's run folders as a signoff run leaves them.

![single-plane transfer and INL](transfer.png)

The single-plane transfer at tt, inl testbench, every leaf extracted (clean-clone CI run of 280991e).

![settling](settle.png)

The full-plane step at slow, the slowest corner, settle testbench, every leaf extracted (clean-clone CI run of 280991e).

![loop gain](loop.png)

The differential loop gain and phase margin in the state and corner with the lowest margin (state 3, Cint alone with the lines at vcmi, at fast, 71.8 degrees), loop testbench, every leaf extracted (clean-clone CI run of 280991e). Below 2 MHz the testbench's DC servos take over, so that band is not shown.

![wake-up](wake.png)

The outputs after power-down release at fast, with the 200 ns reading as a dashed line (the largest common-mode error at 200 ns over the five corners is 0.057% at slow; at the hot crossings it is 0.028% after a short power-down at ss, 1.14 V, 85 C; after a long power-down released 0.49 ns after a clk edge it is 0.068% at slow, and released 1.99 ns after one, into 0.5 pF per side, 0.063% at slow and 0.052% at ss, 1.26 V, 85 C), wake testbench, every leaf extracted (clean-clone CI run of 280991e).

![layout](layout.png)

The drawn core, ota_core_open (ota_ab, sc_cmfb and bias_gen), 22267 um2.

![cell array](cim_array.png)

The cell array, cim_array: 16 rows of cim_cell between two dummy rows, 2425 um2.

![capacitor array](cap_array.png)

The array of Cint and Ch, cap_array: 4 x 48 units in common centroid inside a ring of dummies, with a band at the right edge kept for the gain trim, 10366 um2.
