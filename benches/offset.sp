noomix untrimmed if dc offset, tm = 00, lo on, rf off
.include $ROOT/circuits/noomix.spice
vcc vcc 0 pwl(0 0 0.5u {vdd})
vdd vdd 0 pwl(0 0 0.5u {vdd_core})

* rf idle behind 50 ohm, lo at -4 dbm from 1 us
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 sin(0 {2*sqrt(0.1*10**(-4/10))} 5.79e9 1u)
rlo los lo 50

* tm = 00 through 1 kohm
vtm1 tm1s 0 0
rtm1 tm1s tm1 1k
vtm0 tm0s 0 0
rtm0 tm0s tm0 1k

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p

* a millivolt offset on a volt of common mode, so the tighter tolerance of the earlier runs is kept here
.options reltol=1e-4

.control
* the supplies ramp from zero (uic), because some mismatch samples find no operating point from a cold start;
* the maximum step is left to its default, the 1 ns print step, so the ramp is cheap and the lo's steps come from
* the error control; on two samples this gave the offsets of a 5 ps fixed-step deck within 0.002 mV
save v(ifp) v(ifn)
tran 1n 1.03u uic
let vifd = v(ifp)-v(ifn)
meas tran offset avg vifd from=1.02u to=1.0300173u
let if_offset_mv = offset*1000
print if_offset_mv
.endc
.end
