Column testbenches on the extracted core
========================================

Symptom
-------

With ota_core_open given its layout key in signoff/cosca.toml, so that every column testbench simulates the extracted core, the loop testbench failed in every state: the operating point did not converge (gmin and source stepping failed, then "Transient op failed, timestep too small", with every node at nan), so no margin was printed. An inl run was also timed at 12.4 minutes against 5.6 minutes on the schematic, which put the whole CI run past its budget.

Cause
-----

The operating point was run alone, state by state, on the extracted netlist at tt (signoff sim's deck with its control block replaced by one op). With every control low it converges; of the five closed-loop states only the first, accumulate, fails, and states 2 to 5 converge from a cold start. In accumulate, ph_c, ph_p and the select switches are open, so the plates of Ch (half_in, half_out) and the select nodes are held by nothing but the switches' leakage and the 1e12 Ohm rshunt. Which iteration first returns nan was not traced. Starting those six nodes near their working voltage (below) is enough for the search to converge, which points at them. On the schematic the transient fallback reaches the solution; the extracted netlist's differences (dummy devices, wiring capacitance) were enough to lose it.

The run time was not the extracted netlist's. inl at tt was run twice side by side, with three other runs on the machine: 9.5 minutes on the schematic and 10.1 minutes on the extracted core. A short copy of the deck (455 ns, with ngspice's rusage) took 6369 and 6340 time points; the extracted one's device loading was about 30% slower per point. The earlier 12.4 minutes was measured with the machine loaded differently.

Fix
---

The loop testbench gives the floating nodes a starting point (.nodeset at VDD/3, near the references that they hold in use). The solution is still the one that leakage sets, found from a better start: state 1 converges at once on the extracted core, and the loop testbench runs on it at tt (66.4 deg lowest margin, 1.9 minutes).

State
-----

In signoff/cosca.toml, ota_core_open takes its layout key in place of its three leaves, and the estimated wire loads in spice/ota_core.spice are gone, so every column testbench simulates the extracted core. cim_cell and tgate have no layout, so signoff still calls those rows schematic; the README's table says which rows run on the extracted core.

In the clean-clone CI run of 7bcacd0 every column testbench ran on the extracted core at every corner. The loop testbench's lowest margin was 64.3 deg (fast), and signoff still notes that one of its operating points converged only through ngspice's transient fallback. The inl runs took 10 to 11 minutes each with eight runs sharing the machine, and the whole CI run took 55 minutes, most of the excess being the power testbench, which signoff starts 23 minutes into the run (signoff/pending, ci_time).
