* seed of the operating point, typical values with the vcc-referenced nets written from vdd
.nodeset v(xdut.dn)={vdd-0.07} v(xdut.dp)={vdd-0.07} v(xdut.e1)={vdd-2.17} v(xdut.e2)={vdd-2.17}
.nodeset v(xdut.en)={vdd-2.17} v(xdut.ep)={vdd-2.17} v(xdut.hold)={vdd-1.26} v(xdut.lbn)={vdd-1.13}
.nodeset v(xdut.lbp)={vdd-1.13} v(xdut.ln)={vdd-0.42} v(xdut.lon)={vdd-0.67} v(xdut.lop)={vdd-0.67}
.nodeset v(xdut.lp)={vdd-0.42} v(xdut.ls)={vdd-0.40} v(xdut.rbn)={vdd-1.34} v(xdut.rbp)={vdd-1.34}
.nodeset v(xdut.rfn)={vdd-1.34} v(xdut.rfp)={vdd-1.34} v(xdut.s1)={vdd-2.23} v(xdut.s2)={vdd-2.23}
.nodeset v(xdut.tail)={vdd-2.19} v(xdut.vb_gm)={vdd-1.34} v(xdut.vb_lo)={vdd-1.13} v(xdut.vb_ptat)=1.02
.nodeset v(xdut.vb_quad)={vdd-1.36} v(xdut.vb_ztc)=0.98 v(xdut.vg_sink)=1.30
.nodeset v(xdut.xbias.c2)=0.77 v(xdut.xbias.cp)=1.81 v(xdut.xbias.cq)={vdd-0.34} v(xdut.xbias.cv)=1.53
.nodeset v(xdut.xbias.cz)=1.77 v(xdut.xbias.dv)={vdd-1.40} v(xdut.xbias.e2)=0.06 v(xdut.xbias.ep)=0.20
.nodeset v(xdut.xbias.eq)=0.15 v(xdut.xbias.ez)=0.15 v(xdut.xbias.fp)={vdd-1.34} v(xdut.xbias.fv)={vdd-1.63}
.nodeset v(xdut.xbias.fz)={vdd-1.33} v(xdut.xbias.kick)=0.73 v(xdut.xbias.kp)=1.36 v(xdut.xbias.kv)=1.02
.nodeset v(xdut.xbias.kz)=1.25 v(xdut.xbias.lq)={vdd-2.04} v(xdut.xbias.mq)={vdd-1.28} v(xdut.xbias.nb)=0.77
.nodeset v(xdut.xbias.ng)=1.82 v(xdut.xbias.pg)={vdd-1.32} v(xdut.xbias.sgm)={vdd-0.51} v(xdut.xbias.slo)={vdd-0.30}
.nodeset v(xdut.xbias.uq)={vdd-0.53} v(xdut.xbias.vbv)=0.75
