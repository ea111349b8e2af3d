mixer core transconductance and dc branches, extracted core against a schematic copy
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/bias.spice
vcc vcc 0 {vdd}

* the tail sink's base current also flows in the sense resistor, so it is read here
xbias vcc 0 vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink bias
vptat vb_ptat vb_ptat_core 0
xcore rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc 0 vb_gm vb_ptat_core vb_quad vb_ztc vg_sink mixer_core

* schematic copy of the core on a bias copy of its own; the blocks are not listed cells, so they
* stay schematic, and the top level repeats circuits/mixer_core.spice
.include $ROOT/circuits/gm_pair.spice
.include $ROOT/circuits/quad.spice
.include $ROOT/circuits/if_load.spice
.subckt core_copy rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc gnd vb_gm vb_ptat vb_quad vb_ztc vg_sink
xgm rfp rfn cp cn ep en tail dp dn mon vb_gm vb_ptat gnd gm_pair
xcc1 cp e1 cap_cmim w=36u l=36u
xcc2 cn e2 cap_cmim w=36u l=36u
xcq1 lop bp cap_cmim w=18u l=18u
xcq2 lon bn cap_cmim w=18u l=18u
xrq1 bp vb_quad gnd rppd w=2u l=4.6u
xrq2 bn vb_quad gnd rppd w=2u l=4.6u
xquad bp bn e1 e2 op on s1 s2 vb_ztc gnd quad
xload op on ifp ifn vcc gnd vg_sink if_load
.ends core_copy

xbias_ref vcc 0 vb_gm_ref vb_quad_ref vb_lo_ref vb_ptat_ref vb_ztc_ref vg_sink_ref bias
xref rfp_ref rfn_ref lop_ref lon_ref ifp_ref ifn_ref ep_ref en_ref tail_ref dp_ref dn_ref e1_ref e2_ref
+ s1_ref s2_ref mon_ref vcc 0 vb_gm_ref vb_ptat_ref vb_quad_ref vb_ztc_ref vg_sink_ref core_copy
xle1_ref ep_ref tail_ref coil l=1.4n
xle2_ref en_ref tail_ref coil l=1.4n
xlc1_ref dp_ref vcc coil l=6n
xlc2_ref dn_ref vcc coil l=6n
xlq1_ref s1_ref e1_ref coil l=6n
xlq2_ref s2_ref e2_ref coil l=6n
rlop_ref lop_ref 0 50
rlon_ref lon_ref 0 50
rif1_ref ifp_ref 0 2k
rif2_ref ifn_ref 0 2k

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

rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p

* the output sinks are read in a second operating point with each output forced 0.6 v under the
* supply, which holds the followers off, so that the forcing source carries the sink alone
vforce1 force1 0 {vdd-0.6}
rforce1 ifp force1 1t
vforce2 force2 0 {vdd-0.6}
rforce2 ifn force2 1t
vforce1_ref force1_ref 0 {vdd-0.6}
rforce1_ref ifp_ref force1_ref 1t
vforce2_ref force2_ref 0 {vdd-0.6}
rforce2_ref ifn_ref force2_ref 1t

* body of the sense resistor: the drawn size with postsim=1, which drops the heads' rzspec/w from
* the kit's model and leaves rsh_rsil l / (w + 0.01 um) at the corner's sheet and temperature
isense 0 rsense 1m
xsense rsense 0 0 rsil w=20u l=11.28u postsim=1

.include $ROOT/benches/core_gm_op.inc

.control
op
let tail_ma = 1000*(i(l.xle1.l1)+i(l.xle2.l1))
let tail_ref_ma = 1000*(i(l.xle1_ref.l1)+i(l.xle2_ref.l1))
let branch_tail_pct = 100*(tail_ma/tail_ref_ma - 1)
let sink1_ma = -1000*i(l.xlq1.l1)
let sink1_ref_ma = -1000*i(l.xlq1_ref.l1)
let branch_sink1_pct = 100*(sink1_ma/sink1_ref_ma - 1)
let sink2_ma = -1000*i(l.xlq2.l1)
let sink2_ref_ma = -1000*i(l.xlq2_ref.l1)
let branch_sink2_pct = 100*(sink2_ma/sink2_ref_ma - 1)
print tail_ma tail_ref_ma branch_tail_pct
print sink1_ma sink1_ref_ma branch_sink1_pct sink2_ma sink2_ref_ma branch_sink2_pct

* reading at mon against the core's gnd port, over the sense resistor's current times its body
let sense_ma = tail_ma + 1000*i(vptat)
let body_ohm = v(rsense)/1m
let kelvin_error_pct = 100*(v(mon)/(1e-3*sense_ma*body_ohm) - 1)
print sense_ma body_ohm kelvin_error_pct

ac lin 1 5.8e9 5.8e9
let vd = v(rfp)-v(rfn)
let id = i(ve1)-i(ve2)
let gm_ms = 1000*mag(id)/mag(vd)
print gm_ms

alter rif1 = 1t
alter rif2 = 1t
alter rif1_ref = 1t
alter rif2_ref = 1t
alter rforce1 = 1m
alter rforce2 = 1m
alter rforce1_ref = 1m
alter rforce2_ref = 1m
op
let out1_ma = -1000*i(vforce1)
let out1_ref_ma = -1000*i(vforce1_ref)
let branch_out1_pct = 100*(out1_ma/out1_ref_ma - 1)
let out2_ma = -1000*i(vforce2)
let out2_ref_ma = -1000*i(vforce2_ref)
let branch_out2_pct = 100*(out2_ma/out2_ref_ma - 1)
print out1_ma out1_ref_ma branch_out1_pct out2_ma out2_ref_ma branch_out2_pct
.endc
.end
