Group window of the ratio testbench
===================================

The first whole run of signoff/cap_array.toml failed at slow with no figure: the ratio post step refused Cint_p at 417.8 fF, 14.3% above 48 typical units, where it allowed 10%. The window is there so that a group which has lost or doubled its units is never read as a ratio, and the kit's capacitor corners alone move every group by some 10%. The window is now 25%, which still refuses half or twice a group (tests/test_cap_ratio.py).
