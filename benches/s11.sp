noomix rf input reflection, lo on
.include $ROOT/circuits/noomix.spice
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_core}

* three tones at -30 dbm each
vrf rfs 0 sin(0 0.02 5.725e9)
vrf2 rf2 rfs sin(0 0.02 5.8e9)
vrf3 rf3 rf2 sin(0 0.02 5.875e9)
rrf rf3 rf 50
vlo los 0 sin(0 {2*sqrt(0.1*10**(-4/10))} 5.79e9)
rlo los lo 50

vtm1 tm1s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm0 tm0s tm0 1k

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p

.include $ROOT/benches/operating_point.inc

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(rf3) v(xdut.xcore.bp) v(xdut.xcore.bn)
tran 5p 70n 0 5p
let vport = v(rf)
let vsrc = v(rf3)
wrdata s11.txt vport vsrc

* lo swing at the quad bases, the smaller side
meas tran bp_high max v(xdut.xcore.bp) from=20n to=70n
meas tran bp_low min v(xdut.xcore.bp) from=20n to=70n
meas tran bn_high max v(xdut.xcore.bn) from=20n to=70n
meas tran bn_low min v(xdut.xcore.bn) from=20n to=70n
let sides = vector(2)
let sides[0] = (bp_high-bp_low)/2
let sides[1] = (bn_high-bn_low)/2
let lo_swing_v = vecmin(sides)
print lo_swing_v
.endc
.end
