Gate vias lost on the half grid
===============================

After the rows were reordered, LVS of ota_core_open reported the gates of M3c and M4c open from cmfb_in and their dummies counted as devices (52 nMOS in the layout, 48 in the schematic). DRC was clean.

M3c and M4c are drawn as two fingers of 1.675 um, so the device origin sat at half of Magic's 5 nm grid. The gate via was then placed corner by corner, each corner rounded on its own, and came out 0.195 um tall. Magic cuts no Via1 into a contact smaller than 0.2 um, so the Metal1 riser and the Metal2 wire above it were left unjoined, which no spacing rule sees.

The layout script now rounds each device origin and each via centre to the grid before it draws around them. Note also that Magic's generator draws such a finger 1.68 um wide, which is within the 1% that LVS allows of the schematic's 3.35 um, but a finger width on the 10 nm grid avoids the question.
