* an lo detector whose npn13g2 stands highest at the low lo level
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
* base biased at 0.48 v from 600 ohm through 1 kohm, so 1.6 kohm in all, and the lo coupled in through 2 pf
r1 vdd bias 1.5k
r2 bias gnd 1k
rb bias b 1k
cc lo b 2p
* collector from vcc through 10 kohm, held by 0.4 pf: at -10 dbm the device barely conducts and its vce peak is
* vcc, at -4 dbm its rectified current pulls the collector far down
rc vcc c 10k
cf c gnd 0.4p
xq c b gnd gnd npn13G2 Nx=1
.ends noomix
