Metal1 notches and the well tie in the cell row
===============================================

The first build of cim_array matched its schematic in LVS but failed the kit's DRC in every row, on two rules.

NW.e (0.24 um of NWell around the well tie): the NWell of the pMOS row ended 0.22 um above the tie's N+ diffusion. It now reaches 0.32 um above it.

M1.b (0.18 um Metal1 space or notch), in three places a row:

* The Via1 pad of the plate_n stack is 0.29 um wide on a 0.2 um riser, and stood 0.155 um from the pass gate's input riser 0.4 um to its right. The plate_n riser moved 0.1 um left.
* The Via1 pads of the jumper that carries nand below the nMOS row sat 0.13 um under the bars that join the risers to the nMOS contacts. The pad's overhang and the bar above it left a notch of that height beside the riser, which is one net but still a notch to the deck. The jumper moved from 0.85 um to 0.78 um, 0.2 um below the bars.
* Once the plate_n riser sat 0.115 um from its device's contact, the part of the 0.6 um pMOS contact that stands above and below the 0.16 um bar left a notch of the same kind. Every bar from a contact to a riser is now as tall as the contact itself (0.16 um, or the device width less 0.14 um where that is more).

After these changes the array is clean in the kit's DRC deck (``signoff run signoff/cim_array.toml``).
