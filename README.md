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

Figures come from `signoff run signoff/cosca.toml` (the CI run of this revision) unless the table says otherwise. Every figure is from the schematic: no block is drawn yet, so nothing is extracted, and the model does not exist yet. The limits are the specification's; signoff/pending lists every row that is not met.

RESULTS_TABLE

## Getting started

The project needs the tools of this machine's `chip` image on PATH (xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, python3) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main job, a four-plane conversion at typical, which prints each held sum against its ideal value (`sumN_lsb` against `idealN_lsb`):

    make mac

Run the whole check, as CI does (builds every netlist, runs `signoff run` whole, prints signoff/pending, then the project's tests):

    bash .ci/run

The project's own tests alone are `make test`.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics: cim_cell, tgate, ota_ab, sc_cmfb, bias_gen; xschem/generate/ holds the scripts that type out four of them |
| spice/ | SPICE levels: ota_core, integrator, column; cap_bank.spice is typed out by cap_bank.py |
| rtl/ | the sequencer cosca_seq and its cosimulation wrapper |
| benches/ | the column testbenches, their shared fixture, the sequencer's d_cosim include, and benches/stimulus/, typed out by stimulus.py; benches/blocks/ holds each leaf's own testbench |
| cosca/ | the measurements that the testbenches' post step runs, and the conversions they use |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review table and short notes on design failures |
| tests/ | the project's tests; tests/cases/ holds the inputs they write |

## Sequencer ports

| port | direction | function |
|---|---|---|
| clk | input | 16 ticks per bit period (400 MHz for a 25 MHz bit clock); must be stopped while pd is high and running when pd falls |
| rst_n | input | asynchronous assert, release two clk edges later |
| pd | input | power-down, high active; resets the sequencer into wake-up at once, with or without clk |
| start | input | a request, taken on any clk edge from the second edge after release; planes is captured on the same edge. A request made during a conversion, the hold included, starts at the first period boundary after the hold |
| planes[1:0] | input | planes per conversion minus 1 |
| x[15:0] | input | activation bits, registered at tick 0 of each plane period |
| rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init | output | integrator and CMFB controls, each a register; sel1r is the registered complement of sel2r and selects the R precharge |
| xd[15:0] | output | row drive, rising at tick 8 of a plane period and falling at tick 1 of the next |
| busy, valid, plane[1:0] | output | busy from reset to the end of the hold, valid during the hold, plane the plane being added |
