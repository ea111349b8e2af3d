mixer core transconductance, gm pair to the quad emitter nodes at 5.8 ghz
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/bias.spice
vcc vcc 0 {vdd}

xbias vcc 0 vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink bias
xcore rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc 0 vb_gm vb_ptat vb_quad vb_ztc vg_sink mixer_core

* schematic gm pair on a bias copy of its own, the reference for the extracted core's tail
.include $ROOT/circuits/gm_pair.spice
xbias_ref vcc 0 vb_gm_ref vb_quad_ref vb_lo_ref vb_ptat_ref vb_ztc_ref vg_sink_ref bias
xgm_ref rfp_ref rfn_ref cp_ref cn_ref ep_ref en_ref tail_ref dp_ref dn_ref mon_ref vb_gm_ref vb_ptat_ref 0 gm_pair
xle1_ref ep_ref tail_ref coil l=1.4n
xle2_ref en_ref tail_ref coil l=1.4n
xlc1_ref dp_ref vcc coil l=6n
xlc2_ref dn_ref vcc coil l=6n

* off-core coils as in the macro
xle1 ep tail coil l=1.4n
xle2 en tail coil l=1.4n
xlc1 dp vcc coil l=6n
xlc2 dn vcc coil l=6n
xlq1 s1 e1 coil l=6n
xlq2 s2 e2 coil l=6n

* differential drive onto the gm bases, dc from the core's own base resistors
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
cinp inp rfp 100p
cinn inn rfn 100p

* lo off behind the buffer's 50 ohm
rlop lop 0 50
rlon lon 0 50

* quad emitter nodes held at ac ground, so the probes see the coupled rf current
ce1 e1 e1g 1u
ve1 e1g 0 0
ce2 e2 e2g 1u
ve2 e2g 0 0

* copy of the sense resistor, read at 1 ma
isense 0 rsense 1m
xsense rsense 0 0 rsil w=10u l=5u

rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p

.control
op
let tail_ma = 1000*(i(l.xle1.l1)+i(l.xle2.l1))
let tail_ref_ma = 1000*(i(l.xle1_ref.l1)+i(l.xle2_ref.l1))
let tail_loss_pct = 100*(1-tail_ma/tail_ref_ma)
print tail_ma tail_ref_ma tail_loss_pct
let kelvin_error_pct = 100*(v(mon)/(1e-3*tail_ma*v(rsense)/1m) - 1)
print kelvin_error_pct
ac lin 1 5.8e9 5.8e9
let vd = v(rfp)-v(rfn)
let id = i(ve1)-i(ve2)
let gm_ms = 1000*mag(id)/mag(vd)
print gm_ms
.endc
.end
