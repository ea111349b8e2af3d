noomix rf input reflection from 5.6 to 6.0 ghz, lo on
.include $ROOT/circuits/noomix.spice
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_core}

* nine tones at -30 dbm each, 50 mhz apart
* schroeder phases keep the peak envelope near -18 dbm, where nine tones in phase would reach -11 dbm
vrf1 rf1 0 sin(0 0.02 5.60e9 0 0 0)
vrf2 rf2 rf1 sin(0 0.02 5.65e9 0 0 40)
vrf3 rf3 rf2 sin(0 0.02 5.70e9 0 0 120)
vrf4 rf4 rf3 sin(0 0.02 5.75e9 0 0 240)
vrf5 rf5 rf4 sin(0 0.02 5.80e9 0 0 40)
vrf6 rf6 rf5 sin(0 0.02 5.85e9 0 0 240)
vrf7 rf7 rf6 sin(0 0.02 5.90e9 0 0 120)
vrf8 rf8 rf7 sin(0 0.02 5.95e9 0 0 40)
vrf9 rf9 rf8 sin(0 0.02 6.00e9 0 0 0)
rrf rf9 rf 50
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
save v(rf) v(rf9)
tran 5p 70n 0 5p
let vport = v(rf)
let vsrc = v(rf9)
wrdata s11_sweep.txt vport vsrc
.endc
.end
