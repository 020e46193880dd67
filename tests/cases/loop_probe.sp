loop-gain probe on a one-pole loop

* transconductor, load, capacitive feedback and input capacitance
g1 out 0 gate 0 1m
rl out 0 100k
cl out 0 1p
cf out sum 1p
cs sum 0 1p
rb sum 0 1e12
cg gate 0 0.5p

* series source toward the amplifier, current into the return side
vinj gate sum dc 0 ac 0
iinj 0 sum dc 0 ac 0

.control
alter vinj ac=1
alter iinj ac=0
ac dec 20 1k 10g
let tv = -v(sum) / v(gate)
alter vinj ac=0
alter iinj ac=1
ac dec 20 1k 10g
let forward = -i(vinj)
let ti = (1 - forward) / forward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
meas ac ugf when loopdb=0 fall=1
let phase = 180 + ph(loop) * 180 / pi
meas ac pm find phase at=ugf
meas ac dcgain find loopdb at=1k
.endc
.end
