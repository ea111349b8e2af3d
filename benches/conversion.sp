noomix conversion gain, compression and supply current
.include $ROOT/circuits/noomix.spice
.param prf=-30 plo=-4
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_core}

* rf and lo, 50 ohm sources
vrf rfs 0 sin(0 {2*sqrt(0.1*10**(prf/10))} 5.81e9)
rrf rfs rf 50
vlo los 0 sin(0 {2*sqrt(0.1*10**(plo/10))} 5.79e9)
rlo los lo 50

* tm = 00 through 1 kohm
vtm1 tm1s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm0 tm0s tm0 1k

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

* loads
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

* small signal, 20 ns settle then a 50 ns window
save v(ifp) v(ifn) v(rfs) i(vcc)
tran 5p 70n 0 5p
let vif = v(ifp)-v(ifn)
let vsrc = v(rfs)
wrdata conv_small.txt vif vsrc
meas tran iavg avg i(vcc) from=20n to=70n
let icc_ma = -iavg*1000
print icc_ma

* -10 dbm
alterparam prf=-10
reset
save v(ifp) v(ifn) v(rfs)
tran 5p 70n 0 5p
let vif = v(ifp)-v(ifn)
let vsrc = v(rfs)
wrdata conv_large.txt vif vsrc
.endc
.end
