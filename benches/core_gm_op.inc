* seeds of benches/core_gm.sp, written by python3 -m noomix.seeds write from benches/operating_point.inc
.nodeset v(dn)={vdd-0.07} v(dn_ref)={vdd-0.07} v(dp)={vdd-0.07} v(dp_ref)={vdd-0.07}
.nodeset v(e1)={vdd-2.17} v(e1_ref)={vdd-2.17} v(e2)={vdd-2.17} v(e2_ref)={vdd-2.17}
.nodeset v(en)={vdd-2.17} v(en_ref)={vdd-2.17} v(ep)={vdd-2.17} v(ep_ref)={vdd-2.17}
.nodeset v(ifn)={vdd-1.83} v(ifn_ref)={vdd-1.83} v(ifp)={vdd-1.83} v(ifp_ref)={vdd-1.83}
.nodeset v(rfn)={vdd-1.34} v(rfn_ref)={vdd-1.34} v(rfp)={vdd-1.34} v(rfp_ref)={vdd-1.34}
.nodeset v(s1)={vdd-2.23} v(s1_ref)={vdd-2.23} v(s2)={vdd-2.23} v(s2_ref)={vdd-2.23}
.nodeset v(tail)={vdd-2.19} v(tail_ref)={vdd-2.19} v(vb_gm)={vdd-1.34} v(vb_gm_ref)={vdd-1.34}
.nodeset v(vb_ptat)=1.02 v(vb_ptat_ref)=1.02 v(vb_quad)={vdd-1.36} v(vb_quad_ref)={vdd-1.36}
.nodeset v(vb_ztc)=0.98 v(vb_ztc_ref)=0.98 v(vg_sink)=1.30 v(vg_sink_ref)=1.30
.nodeset v(xbias.c2)=0.77 v(xbias.cp)=1.81 v(xbias.cq)={vdd-0.34} v(xbias.cv)=1.53
.nodeset v(xbias.cz)=1.77 v(xbias.dv)={vdd-1.40} v(xbias.e2)=0.06 v(xbias.ep)=0.20
.nodeset v(xbias.eq)=0.15 v(xbias.ez)=0.15 v(xbias.fp)={vdd-1.34} v(xbias.fv)={vdd-1.63}
.nodeset v(xbias.fz)={vdd-1.33} v(xbias.kick)=0.73 v(xbias.kp)=1.36 v(xbias.kv)=1.02
.nodeset v(xbias.kz)=1.25 v(xbias.lq)={vdd-2.04} v(xbias.mq)={vdd-1.28} v(xbias.nb)=0.77
.nodeset v(xbias.ng)=1.82 v(xbias.pg)={vdd-1.32} v(xbias.sgm)={vdd-0.51} v(xbias.slo)={vdd-0.30}
.nodeset v(xbias.uq)={vdd-0.53} v(xbias.vbv)=0.75 v(xbias_ref.c2)=0.77 v(xbias_ref.cp)=1.81
.nodeset v(xbias_ref.cq)={vdd-0.34} v(xbias_ref.cv)=1.53 v(xbias_ref.cz)=1.77 v(xbias_ref.dv)={vdd-1.40}
.nodeset v(xbias_ref.e2)=0.06 v(xbias_ref.ep)=0.20 v(xbias_ref.eq)=0.15 v(xbias_ref.ez)=0.15
.nodeset v(xbias_ref.fp)={vdd-1.34} v(xbias_ref.fv)={vdd-1.63} v(xbias_ref.fz)={vdd-1.33} v(xbias_ref.kick)=0.73
.nodeset v(xbias_ref.kp)=1.36 v(xbias_ref.kv)=1.02 v(xbias_ref.kz)=1.25 v(xbias_ref.lq)={vdd-2.04}
.nodeset v(xbias_ref.mq)={vdd-1.28} v(xbias_ref.nb)=0.77 v(xbias_ref.ng)=1.82 v(xbias_ref.pg)={vdd-1.32}
.nodeset v(xbias_ref.sgm)={vdd-0.51} v(xbias_ref.slo)={vdd-0.30} v(xbias_ref.uq)={vdd-0.53} v(xbias_ref.vbv)=0.75
.nodeset v(xcore.bn)={vdd-1.33} v(xcore.bp)={vdd-1.33} v(xcore.cn)={vdd-0.93} v(xcore.cp)={vdd-0.93}
.nodeset v(xcore.on)={vdd-0.99} v(xcore.op)={vdd-0.99} v(xcore.xgm_te)=0.16 v(xcore.xload_cf1)={vdd-0.87}
.nodeset v(xcore.xload_cf2)={vdd-0.87} v(xcore.xquad_r1)=0.10 v(xcore.xquad_r2)=0.10 v(xref.bn)={vdd-1.33}
.nodeset v(xref.bp)={vdd-1.33} v(xref.cn)={vdd-0.93} v(xref.cp)={vdd-0.93} v(xref.on)={vdd-0.99}
.nodeset v(xref.op)={vdd-0.99} v(xref.xgm.te)=0.16 v(xref.xload.cf1)={vdd-0.87} v(xref.xload.cf2)={vdd-0.87}
.nodeset v(xref.xquad.r1)=0.10 v(xref.xquad.r2)=0.10
