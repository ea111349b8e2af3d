noomix startup: vcc ramp from zero against a start in the operating state
.include $ROOT/circuits/noomix.spice
.param vstart=0
vvcc vcc 0 pwl(0 {vdd*vstart} 1u {vdd})
vvdd vdd 0 {vdd_core}

* rf and lo idle behind 50 ohm
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 0
rlo los lo 50

* test mode off
vtm1 tm1s 0 pulse(0 0 0 1n 1n 1 2)
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pulse(0 0 0 1n 1n 1 2)
rtm0 tm0s tm0 1k

* pin loads
rifp ifp 0 2k
cifp ifp 0 1p
rifn ifn 0 2k
cifn ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p

xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon noomix

* the on state for the reference operating point, so that it is found with the start-up device missing too
.nodeset v(xdut.xbias.nb)=0.8 v(xdut.xbias.e2)=0.05

.include $ROOT/benches/operating_point.inc

.control
* the ptat core current is read as the drop on its delta-vbe resistor, 0.2 us after the ramp ends;
* with the core left off the step falls to about 6 ps once the ramp ends, so each later microsecond costs minutes
tran 5n 1.2u uic
meas tran ramped find v(xdut.xbias.e2) at=1.2u
set ramped_drop = $&ramped
alterparam vstart=1
reset
op
let settled = v(xdut.xbias.e2)
let ratio = $ramped_drop/settled
echo "start_ratio = $&ratio"
.endc
.end
