noomix lo detector step on dcmon between lo -4 and -10 dbm, tm = 01
.include $ROOT/circuits/noomix.spice
.param plo=-4
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_core}

* rf idle, lo from 50 ohm
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 sin(0 {2*sqrt(2*50*10**(plo/10)*1e-3)} 5.79e9)
rlo los lo 50

* tm = 01 through 1 kohm
vtm1 tm1s 0 pulse(0 0 0 1n 1n 1u 2u)
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pulse(0 {vdd_core} 0 1n 1n 1u 2u)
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
save v(dcmon)

* lo at -4 dbm, settled average over the last 10 ns
tran 5p 50n 0 5p
meas tran dcmon_high avg v(dcmon) from=40n to=50n
set high = "$&dcmon_high"

* lo at -10 dbm from its own operating point
alterparam plo=-10
reset
save v(dcmon)
tran 5p 50n 0 5p
meas tran dcmon_low avg v(dcmon) from=40n to=50n

let step_mv = ($high - dcmon_low)*1000
print step_mv
.endc
.end
