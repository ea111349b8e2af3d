* three npn13g2 with known peak vce and base resistance
.subckt off_stage c b e
xq c b e 0 npn13G2 Nx=1
.ends off_stage

.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
* emitter on the lo port, vce peak vcc plus the lo amplitude, 500 ohm base
xhigh vcc bh lo off_stage
rbh bh gnd 500

* emitter on the rf port, vce peak vcc plus 0.2 v, 1.5k and a 500 ohm bias node
xlow vcc bl rf off_stage
rbl bl mid 1.5k
rmid mid gnd 500

* under 1.5 v, so its 100k base is never lifted
xq3 vdd b3 gnd gnd npn13G2 Nx=1
rb3 b3 gnd 100k
.ends noomix
