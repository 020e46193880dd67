Column testbenches on the extracted core
========================================

Symptom
-------

With ota_core_open given its layout key in signoff/cosca.toml, so that every column testbench simulates the extracted core, two runs were made with signoff sim at tt. mac ran and met its rows (0.0072 LSB, read_errors 0) in 5.4 minutes against 2.6 minutes on the schematic. The loop testbench failed in every state: the operating point did not converge (gmin and source stepping failed, then "Transient op failed, timestep too small"), so no margin was printed. inl took 12.4 minutes against 5.6 minutes on the schematic.

Cause
-----

The cause of the failed operating point is not found yet. The same testbench converges on the schematic core, where its operating point also needs ngspice's transient fallback (signoff notes this on every loop run), and the drawn core's own loop testbench (core_loop), which has no servos, converges on the extracted netlist at tt, slow and fast. The extracted netlist adds 843 fF of wiring capacitance on 115 devices, and its dummy devices stay in the netlist.

Scaled from these two runs, the whole CI run would take roughly 80 to 90 minutes, against the 30 minutes that it aims at and the 49 minutes that it takes on the schematic.

State
-----

The column testbenches stay on the schematic core, with its estimated wire loads, and the drawn core is signed off in its own configuration (signoff/ota_core.toml) on its extracted netlist. The item is listed in signoff/pending (column_extracted). The next steps are to find which node the loop testbench's operating point loses on the extracted netlist, and to cut the run time of the longest column testbenches.
