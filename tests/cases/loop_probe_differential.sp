differential loop-gain probe on a loop with three 0 dB crossings

* forward side, the amplifier's inputs
rg_p gate_p 0 1meg
rg_n gate_n 0 1meg

* servo path of 100 with a 1 kHz pole, and a main path of 10 with a 10 MHz zero-pole pair and a 20 MHz pole
ediff diff 0 gate_p gate_n 1
rservo diff servo 159.155k
cservo servo 0 1n
chigh diff high 1p
rhigh high 0 15.9155k
ebuffer buffered 0 high 0 1
rlow buffered low 7.95775k
clow low 0 1p

* return side, the summing nodes, each driven through 1 kOhm
eservo_p ret_p mid_p servo 0 -50
emain_p mid_p 0 low 0 -5
eservo_n ret_n mid_n servo 0 50
emain_n mid_n 0 low 0 5
rout_p ret_p sump 1k
rout_n ret_n sumn 1k

* balanced probes: series sources toward the amplifier, currents into the return side
vinj_p gate_p sump dc 0 ac 0
vinj_n gate_n sumn dc 0 ac 0
iinj_p 0 sump dc 0 ac 0
iinj_n 0 sumn dc 0 ac 0

.control
alter vinj_p ac=1
alter vinj_n ac=-1
ac dec 40 1k 10g
set voltage = $curplot
alter vinj_p ac=0
alter vinj_n ac=0
alter iinj_p ac=1
alter iinj_n ac=-1
ac dec 40 1k 10g
let tv = -({$voltage}.v(sump) - {$voltage}.v(sumn)) / ({$voltage}.v(gate_p) - {$voltage}.v(gate_n))
let forward = -(i(vinj_p) - i(vinj_n))
let ti = (2 - forward) / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let phase = 180 + ph(loop) * 180 / pi
meas ac ugf when loopdb=0 fall=LAST
meas ac pm find phase at=ugf
meas ac ugf_first when loopdb=0 fall=1
meas ac dcgain find loopdb at=1k
.endc
.end
