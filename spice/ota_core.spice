.subckt ota_core vdd vss iref pd inp inn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5
xopen vdd vss iref pd inp inn outp outn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5 vcmfb vcmfb fvf fvf vbn
+ ota_core_open
.ends

* each loop break of the loop testbench is a pin pair, joined by ota_core above. This is the drawn core's
* schematic: signoff/cosca.toml gives ota_core_open its layout, so the column testbenches simulate its
* extracted netlist in place of these three leaves
.subckt ota_core_open vdd vss iref pd inp inn outp outn sensep sensen cm1 cm2 cm_init
+ v1 v2 v3 v4 v5 cmfb_out cmfb_in fvf_drive fvf_gate vbn
xamp vdd vss inp inn outp outn cmfb_in vtail vbn vbnc vbpc pd fvf_drive fvf_gate ota_ab
xcmfb vdd vss sensep sensen cmfb_out v3 vbn cm1 cm2 cm_init sc_cmfb
xbias vdd vss iref pd vbn vbnc vbpc v1 v2 v3 v4 v5 vtail bias_gen
.ends
