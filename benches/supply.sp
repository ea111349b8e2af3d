noomix supply current after a supply ramp, lo and rf off
.include $ROOT/circuits/noomix.spice
vcc vcc 0 pwl(0 0 0.5u {vdd})
vdd vdd 0 pwl(0 0 0.5u {vdd_core})

* rf and lo idle behind 50 ohm
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 0
rlo los lo 50

* test mode off
vtm1 tm1s 0 0
rtm1 tm1s tm1 1k
vtm0 tm0s 0 0
rtm0 tm0s tm0 1k

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

* pin loads
rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p

.control
save i(vcc) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1) v(xdut.xbias.e2)
tran 2n 1.5u uic
let itail = i(l.xdut.xle1.l1)+i(l.xdut.xle2.l1)
meas tran icc avg i(vcc) from=1.4u to=1.5u
meas tran tail avg itail from=1.4u to=1.5u
meas tran drop avg v(xdut.xbias.e2) from=1.4u to=1.5u
let icc_ma = -icc*1000
let tail_ma = tail*1000
let ptat_drop_mv = drop*1000
print icc_ma tail_ma ptat_drop_mv
.endc
.end
