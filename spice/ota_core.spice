.subckt ota_core vdd vss iref pd inp inn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5
xopen vdd vss iref pd inp inn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5 vcmfb vcmfb vbn ota_core_open
.ends

* the common-mode control leaves the cmfb on sense and enters the amplifier on control, so the loop testbench can break it there
.subckt ota_core_open vdd vss iref pd inp inn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5 sense control vbn
xamp vdd vss inp inn outp outn control v2 vbn vbnc vbpc pd ota_ab
xcmfb vdd vss outp outn sense v3 vbn cm1 cm2 cm_init sc_cmfb
xbias vdd vss iref pd vbn vbnc vbpc v1 v2 v3 v4 v5 bias_gen

* estimated wire loads, dropped once the core is drawn
cw_vcmfb sense vss 3f
cw_vbn vbn vss 5f
cw_vbnc vbnc vss 5f
cw_vbpc vbpc vss 5f
.ends
