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

* the on state for the reference operating point, so that it is found with the start-up device missing too;
* scaled by vstart, because uic takes a nodeset as the state at zero time and the ramp must start from zero
.nodeset v(xdut.dn)={vstart*(vdd-0.07)} v(xdut.dp)={vstart*(vdd-0.07)} v(xdut.e1)={vstart*(vdd-2.17)} v(xdut.e2)={vstart*(vdd-2.17)}
.nodeset v(xdut.en)={vstart*(vdd-2.17)} v(xdut.ep)={vstart*(vdd-2.17)} v(xdut.hold)={vstart*(vdd-1.26)} v(xdut.lbn)={vstart*(vdd-1.13)}
.nodeset v(xdut.lbp)={vstart*(vdd-1.13)} v(xdut.ln)={vstart*(vdd-0.42)} v(xdut.lon)={vstart*(vdd-0.67)} v(xdut.lop)={vstart*(vdd-0.67)}
.nodeset v(xdut.lp)={vstart*(vdd-0.42)} v(xdut.ls)={vstart*(vdd-0.40)} v(xdut.rbn)={vstart*(vdd-1.34)} v(xdut.rbp)={vstart*(vdd-1.34)}
.nodeset v(xdut.rfn)={vstart*(vdd-1.34)} v(xdut.rfp)={vstart*(vdd-1.34)} v(xdut.s1)={vstart*(vdd-2.23)} v(xdut.s2)={vstart*(vdd-2.23)}
.nodeset v(xdut.tail)={vstart*(vdd-2.19)} v(xdut.vb_gm)={vstart*(vdd-1.34)} v(xdut.vb_lo)={vstart*(vdd-1.13)} v(xdut.vb_ptat)={vstart*1.02}
.nodeset v(xdut.vb_quad)={vstart*(vdd-1.36)} v(xdut.vb_ztc)={vstart*0.98} v(xdut.vg_sink)={vstart*1.30}
.nodeset v(xdut.xbias.c2)={vstart*0.77} v(xdut.xbias.cp)={vstart*1.81} v(xdut.xbias.cq)={vstart*(vdd-0.34)} v(xdut.xbias.cv)={vstart*1.53}
.nodeset v(xdut.xbias.cz)={vstart*1.77} v(xdut.xbias.dv)={vstart*(vdd-1.40)} v(xdut.xbias.e2)={vstart*0.06} v(xdut.xbias.ep)={vstart*0.20}
.nodeset v(xdut.xbias.eq)={vstart*0.15} v(xdut.xbias.ez)={vstart*0.15} v(xdut.xbias.fp)={vstart*(vdd-1.34)} v(xdut.xbias.fv)={vstart*(vdd-1.63)}
.nodeset v(xdut.xbias.fz)={vstart*(vdd-1.33)} v(xdut.xbias.kick)={vstart*0.73} v(xdut.xbias.kp)={vstart*1.36} v(xdut.xbias.kv)={vstart*1.02}
.nodeset v(xdut.xbias.kz)={vstart*1.25} v(xdut.xbias.lq)={vstart*(vdd-2.04)} v(xdut.xbias.mq)={vstart*(vdd-1.28)} v(xdut.xbias.nb)={vstart*0.77}
.nodeset v(xdut.xbias.ng)={vstart*1.82} v(xdut.xbias.pg)={vstart*(vdd-1.32)} v(xdut.xbias.sgm)={vstart*(vdd-0.51)} v(xdut.xbias.slo)={vstart*(vdd-0.30)}
.nodeset v(xdut.xbias.uq)={vstart*(vdd-0.53)} v(xdut.xbias.vbv)={vstart*0.75}

.nodeset v(xdut.xcore.cp)={vstart*(vdd-0.93)} v(xdut.xcore.cn)={vstart*(vdd-0.93)} v(xdut.xcore.op)={vstart*(vdd-0.99)} v(xdut.xcore.on)={vstart*(vdd-0.99)}
.nodeset v(xdut.xcore.bp)={vstart*(vdd-1.33)} v(xdut.xcore.bn)={vstart*(vdd-1.33)} v(ifp)={vstart*(vdd-1.83)} v(ifn)={vstart*(vdd-1.83)}
* the detector followers turn off during the ramp, where the looser tolerance of the rf benches stopped the step
.options reltol=1e-4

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
