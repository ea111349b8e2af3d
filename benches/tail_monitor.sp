noomix tail monitor on dcmon, tm = 10, against the simulated tail current
.include $ROOT/circuits/noomix.spice
* supplies ramp from zero (uic), because some mismatch samples find no operating point from a cold start
vcc vcc 0 pwl(0 0 0.5u {vdd})
vdd vdd 0 pwl(0 0 0.5u {vdd_core})

* rf and lo idle behind 50 ohm, as on a production tester
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 0
rlo los lo 50

* tm = 10 through 1 kohm
vtm1 tm1s 0 pwl(0 0 0.5u {vdd_core})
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

* copy of the sense resistor, read at 1 ma
isense 0 rsense 1m
xsense rsense 0 0 rsil w=20u l=11.28u

.control
* the tail current is the pair's emitter current through both off-core emitter coils
save v(dcmon) v(rsense) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)
tran 2n 1.5u uic
let itail = i(l.xdut.xle1.l1)+i(l.xdut.xle2.l1)
meas tran mon avg v(dcmon) from=1.4u to=1.5u
meas tran tail avg itail from=1.4u to=1.5u
meas tran sense avg v(rsense) from=1.4u to=1.5u
let rs = sense/1m
let dcmon_mv = mon*1000
let tail_ma = tail*1000
let mon_error_pct = 100*(mon/(tail*rs) - 1)
set tail_built = "$&tail"
print dcmon_mv tail_ma mon_error_pct

* deliberate tail change: every rppd sheet raised to 400 ohm, 40 % above its wcs value
alterparam rsh_rppd=400
reset
save v(dcmon) v(rsense) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)
tran 2n 1.5u uic
let itail = i(l.xdut.xle1.l1)+i(l.xdut.xle2.l1)
meas tran mon_changed avg v(dcmon) from=1.4u to=1.5u
meas tran tail_changed avg itail from=1.4u to=1.5u
meas tran sense_changed avg v(rsense) from=1.4u to=1.5u
let rs_changed = sense_changed/1m
let mon_error_changed_pct = 100*(mon_changed/(tail_changed*rs_changed) - 1)
let tail_drop_pct = 100*(1 - tail_changed/$tail_built)
print mon_error_changed_pct tail_drop_pct
.endc
.end
