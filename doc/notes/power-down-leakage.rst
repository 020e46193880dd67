Power-down current through the FVF follower
===========================================

In the first ota_ab, power-down drew 88 uA. With the ladder off, vcmi fell to 0 V and the follower M11 conducted backwards from the shunt gate into the tail, while a pull-up held the shunt gate high, so vdd fed the input pair and the common-mode devices.

A pMOS switch opened by pd now sits in series with the source of the shunt M13, in place of the gate pull-up. The OTA and bias generator draw 0.19 uA at ff, 1.26 V, 85 C in their own testbenches (schematic).
