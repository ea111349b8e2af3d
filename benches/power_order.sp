noomix test mode off with the core supply absent
.include $ROOT/circuits/noomix.spice
.param prf=-30 plo=-4
vcc vcc 0 {vdd}
vdd vdd 0 0

* rf and lo, 50 ohm sources
vrf rfs 0 sin(0 {2*sqrt(0.1*10**(prf/10))} 5.81e9)
rrf rfs rf 50
vlo los 0 sin(0 {2*sqrt(0.1*10**(plo/10))} 5.79e9)
rlo los lo 50

* tm held at 0 through 1 kohm
vtm1 tm1s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm0 tm0s tm0 1k

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

* loads, dcmon through a zero-volt probe
rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
vprobe dcmon dcmon_load 0
rmon dcmon_load 0 1meg
cmon dcmon_load 0 10p

.include $ROOT/benches/operating_point.inc

.control
save i(vprobe) @n.xdut.xdet.xm1.nsg13_hv_nmos[ids]
tran 5p 40n 0 5p
meas tran leak avg i(vprobe) from=20n to=40n
meas tran sink avg @n.xdut.xdet.xm1.nsg13_hv_nmos[ids] from=20n to=40n
let dcmon_leak_ua = abs(leak)*1e6
let det_sink_ua = abs(sink)*1e6
print dcmon_leak_ua
print det_sink_ua
.endc
.end
