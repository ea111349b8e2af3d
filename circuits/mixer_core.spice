* mixer_core
.include gm_pair.spice
.include quad.spice
.include if_load.spice

.subckt mixer_core rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc gnd vb_gm vb_ptat vb_quad vb_ztc vg_sink
xgm rfp rfn cp cn ep en tail dp dn mon vb_gm vb_ptat gnd gm_pair

* coupling into the quad
xcc1 cp e1 cap_cmim w=36u l=36u ; 2 pf, 14 ohm at 5.8 ghz
xcc2 cn e2 cap_cmim w=36u l=36u

* lo coupling and quad base bias
xcq1 bp lop cap_cmim w=18u l=18u ; 0.5 pf into the quad bases, top plate on the base
xcq2 bn lon cap_cmim w=18u l=18u
xrq1 bp vb_quad gnd rppd w=2u l=4.6u ; 630 ohm, below 700 ohm for breakdown
xrq2 bn vb_quad gnd rppd w=2u l=4.6u
xquad bp bn e1 e2 op on s1 s2 vb_ztc gnd quad

xload op on ifp ifn vcc gnd vg_sink if_load
.ends mixer_core
