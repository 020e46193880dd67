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

Figures come from `.ci/run` on a clean clone of commit bdf6d87 ("Results from the clean-clone CI run"), with an empty HOME. It ended SIGNOFF OPEN for signoff/cosca.toml, with every failure listed in signoff/pending, and SIGNOFF PASS for signoff/ota_core.toml, and took 49 minutes on 8 cores. An earlier clean-clone run of d859313, before the wake testbench read the CMFB's refresh period correctly (see the design review table, F4), gave the same table. Later commits change documents only.

The column rows are from the schematic. The drawn core (ota_core_open, 22204 um2, layout in doc/layout.png) is clean in the kit's DRC deck and matches its schematic in LVS, and its own row is from its extracted netlist. The column testbenches do not run on the extracted core yet (signoff/pending, column_extracted), so where a title says extracted, the figure here is still from the schematic. The model and the sequencer's logic testbench are not built yet. The sequencer's flow was built after that run, so its rows here are still blank; its first figures are in the note on the routed sequencer. The limits are the specification's.

Worst is the worst figure over the five corners (over three for the drawn core, and over the ten fixed-seed samples at tt for the mismatch row), where names that run, and the range spans all of them. The table is the runs' own (build/signoff/cosca/spec/table.md and build/signoff/ota_core/spec/table.md) with the bench and source columns added. signoff prints stretch rows as notes; the missed settling stretch row is listed in signoff/pending with the others.

| row | limit | worst | unit | where | range over the runs | bench | source | status |
|---|---|---|---|---|---|---|---|---|
| single bit-plane transfer INL over 17 levels, extracted | at most 0.25 | 0.0037795 | LSB | fast | 0.0013013 to 0.0037795 | inl | schematic | met on the schematic |
| single bit-plane transfer INL over 17 levels under mismatch | at most 0.25 | 0.014393 | LSB | tt sample 4 | 0.0056154 to 0.014393 | inl | schematic | met on the schematic |
| differential output settles to 0.1% of a 0.8 V step, extracted | at most 15 | 9.9068 | ns | slow | 7.1476 to 9.9068 | settle | schematic | met on the schematic |
| settling for a 50 MHz bit clock | at most 7.5 | 9.9068 | ns | slow | 7.1476 to 9.9068 | settle | schematic | missed on the schematic (stretch) |
| integrator loop phase margin, differential mode, extracted | at least 55 | 68.971 | deg | fast | 68.971 to 71.924 | loop | schematic | met on the schematic |
| common-mode feedback loop phase margin | at least 45 | 79.738 | deg | fast | 79.738 to 80.749 | loop | schematic | met on the schematic |
| phase margin of the flipped-voltage-follower tail's local loop | at least 45 | 96.652 | deg | fast | 96.652 to 105.31 | loop | schematic | met on the schematic |
| output common mode 200 ns after power-down release, against its steady value | at most 0.1 | 0.091929 | % | fs | 0.02347 to 0.091929 | wake | schematic | met on the schematic |
| reference bit-plane output 200 ns after power-down release, against its steady value | at most 0.1 | 0.016016 | % | slow | 0.00016778 to 0.016016 | wake | schematic | met on the schematic |
| supply current in power-down | at most 2 | 0.88197 | uA | fast | 0.88197 to 0.88197 | pd | schematic | met on the schematic |
| active power at a 25 MHz bit clock | at most 1.2 | 1.0184 | mW | tt | 1.0184 to 1.0184 | power | schematic | met on the schematic |
| four-plane sums against the line through the all-zero and all-one sums | at most 0.25 | 0.0069788 | LSB | tt | 0.0040057 to 0.0069788 | mac | schematic | met on the schematic |
| weight pattern read back through the bit lines | at most 0 | 0 |  | tt | 0 to 0 | mac | schematic | met on the schematic |
| eight four-plane sums against the line through the all-zero and all-one sums | at most 0.25 | 0.0071018 | LSB | tt | 0.0071018 to 0.0071018 | mac_long | schematic | met on the schematic |
| four-plane sum full scale over rms output noise, on the model | at least 50 |  | dB |  |  | model | not built | not measured |
| dynamic range for the stretch goal, on the model | at least 56 |  | dB |  |  | model | not built | not measured (stretch) |
| model against transistors on the single-plane transfer | at most 0.1 |  | LSB |  |  | model | not built | not measured |
| self-checking sequencer bench | at most 0 |  |  |  |  | logic | not built | not measured |
| outputs after reset in Icarus | at most 0 |  |  |  |  | logic | not built | not measured |
| routed sequencer, violations | at most 0 |  |  |  |  | flow | not built | not measured |
| worst setup slack at slow and fast with 5% derate | at least 0 |  | ns |  |  | flow | not built | not measured |
| worst hold slack at slow and fast with 5% derate | at least 0 |  | ns |  |  | flow | not built | not measured |
| the project's own row: single-plane full scale, 16 rows less 0 rows, against 16 LSB of VDD/24 | at most 0.25 | 0.089537 | LSB | fast | 0.06624 to 0.089537 | inl | schematic | met on the schematic |
| the project's own row: sequencer core supply at 95% within one clk period of pd falling, at the two corners that the plan names | at most 2.5 | 1.6392 | ns | slow | 1.0381 to 1.6392 | header | schematic | met on the schematic |
| the project's own row: kit-cell sequencer behind its header against the RTL at every tick through pd entry and exit, at the two corners that the plan names | at most 0 | 0 |  | slow | 0 to 0 | header | schematic | met on the schematic |
| integrator loop phase margin of the drawn core, loaded by the integrator's capacitors, extracted | at least 55 | 56.635 | deg | fast | 56.635 to 61.992 | core_loop | extracted | met on the extracted core |

## Getting started

The project needs the tools of this machine's `chip` image on PATH (xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, python3, and `$PYTHON_EXE` with KLayout's Python module) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main job, a four-plane conversion at typical, which prints each held sum against its ideal value (`sumN_lsb` against `idealN_lsb`):

    make mac

Run the whole check, as CI does (builds every netlist and the drawn core's GDS, runs `signoff run` whole on signoff/cosca.toml and then on signoff/ota_core.toml, prints signoff/pending, runs the project's own layout rule check, then the project's tests):

    bash .ci/run

The project's own tests alone are `make test`. Outside CI, `make crossings` runs each block's own testbench at the crossings of the corners (ss and ff at 1.14 V and 85 C, and passives skewed against the transistors), and `make halving` the sum after the first halving.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics: cim_cell, tgate, ota_ab, sc_cmfb, bias_gen; xschem/generate/ holds the scripts that type out four of them |
| spice/ | SPICE levels: ota_core (ota_core_open with its loop break points as pin pairs, joined), integrator, column, and sequencer.spice (the sequencer's kit cells behind their power-down header); cap_bank.spice is typed out by cap_bank.py |
| rtl/ | the sequencer cosca_seq: its core (cosca_seq_core.sv) and the always-on release synchroniser and isolation gates (cosca_seq.sv), and the cosimulation wrapper |
| flow/ | run.sh, which takes the sequencer through the kit's stock OpenROAD flow (its configuration, constraints, tracks and per-corner timing report beside it); its synthesis also gives the kit-cell netlist that the column simulates |
| benches/ | the column testbenches, their shared fixture, the sequencer as a d_cosim include or as kit cells, the drawn core's loop testbench (core_loop), and benches/stimulus/, typed out by stimulus.py; benches/blocks/ holds each leaf's own testbench and corner.py, which runs one at a corner of its own |
| cosca/ | the measurements that the testbenches' post step runs, the conversions they use, and layout_rules.py, the project's own check of LU.b and the wide-metal spacing rules |
| layout/ | ota_core_open.tcl, the Magic script that draws the core, and the steps that finish its GDS and render doc/layout.png |
| signoff/ | the configurations (cosca.toml for the column, ota_core.toml for the drawn core), the copies of the locked limits, and the pending list |
| doc/ | the design review table and short notes on design failures |
| tests/ | the project's tests; tests/cases/ holds the inputs they write, tests/faults/ the planted faults |

## Sequencer ports

| port | direction | function |
|---|---|---|
| clk | input | 16 ticks per bit period (400 MHz for a 25 MHz bit clock); must be stopped while pd is high and running when pd falls |
| rst_n | input | asynchronous assert, release two clk edges later |
| pd | input | power-down, high active; forces every output to its wake-up level at once, with or without clk, and cuts the supply of the sequencer's core through its header; the core is held in reset until the second clk edge after pd falls |
| start | input | a request, taken on any clk edge from the second edge after release; planes is captured on the same edge. A request made during a conversion, the hold included, starts at the first period boundary after the hold |
| planes[1:0] | input | planes per conversion minus 1 |
| x[15:0] | input | activation bits, registered at tick 0 of each plane period |
| rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init | output | integrator and CMFB controls, each a register; sel1r is the registered complement of sel2r and selects the R precharge |
| xd[15:0] | output | row drive, rising at tick 8 of a plane period and falling at tick 1 of the next |
| busy, valid, plane[1:0] | output | busy from reset to the end of the hold, valid during the hold, plane the plane being added |
