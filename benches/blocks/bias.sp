bias block bench with its next-stage loads
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/bias.spice
.param vsupply=3.3
.option method=gear reltol=1e-4

vcc vcc 0 {vsupply}
xbias vcc 0 vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink bias

* gm tail, 6 ma
vtail tailc 0 1.2
xqt tailc vb_ptat te 0 npn13G2 Nx=8
xrt te 0 0 rppd w=20u l=1.7u

* quad sinks, 2.4 ma each
vquad quadc 0 0.9
xqs1 quadc vb_ztc qe1 0 npn13G2 Nx=4
xrs1 qe1 0 0 rppd w=13.3u l=1.9u
xqs2 quadc vb_ztc qe2 0 npn13G2 Nx=4
xrs2 qe2 0 0 rppd w=13.3u l=1.9u

* if follower sinks, 4 units
vif ifd 0 1.4
xms1 ifd vg_sink 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms2 ifd vg_sink 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms3 ifd vg_sink 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms4 ifd vg_sink 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* base resistor loads
vgml gml 0 0
xrgm1 vb_gm gmb vcc rppd w=2u l=4.6u
igm gmb 0 20u
xrqd vb_quad qdb vcc rppd w=2u l=4.6u
iqd qdb 0 12u
xrlo vb_lo lob vcc rppd w=2u l=4.6u
ilo lob 0 20u

.control
set num_threads=1
compose supplies values 3.3 3.6 3.6 3.0 3.0
let temps = vector(5)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let temps[3] = -40
let temps[4] = 125
let k = 0
while k < 5
  let vnow = supplies[k]
  let tnow = temps[k]
  alter vcc dc = vnow
  option temp = $&tnow
  op
  echo
  echo "vcc $&vnow V, $&tnow C"
  print v(vcc)-v(vb_gm) v(vcc)-v(vb_lo) v(vcc)-v(vb_quad) v(vb_ptat) v(vb_ztc) v(vg_sink)
  let itail = -i(vtail)
  let isinkquad = -i(vquad)/2
  let isinkif = -i(vif)/4
  let ibias = -i(vcc) - 52u
  print itail isinkquad isinkif ibias
  print v(xbias.nb) v(xbias.c2)-v(xbias.e2) v(xbias.cv) v(xbias.dv)-v(xbias.vbv) v(xbias.cp)-v(xbias.ep) v(xbias.fp)-v(vb_ptat)
  print v(xbias.cz)-v(xbias.ez) v(xbias.fz)-v(vb_ztc) v(vcc)-v(vb_gm) v(vcc)-v(vb_lo) v(xbias.lq)-v(xbias.eq)
  print v(xbias.uq)-v(xbias.mq) v(xbias.mq)-v(xbias.lq) v(vcc)-v(xbias.cq) v(xbias.cq)-v(vb_quad)
  let k = k + 1
end
.endc
.end
