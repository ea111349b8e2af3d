* lo_detector: peak detector on the lo buffer bases
.subckt lo_detector inp inn hold gate vcc gnd

* collector diodes
xd1 vcc vcc c1 gnd npn13G2 Nx=1 ; drops a vbe so the follower vce stays near 1 v
xd2 vcc vcc c2 gnd npn13G2 Nx=1 ; as xd1

* followers
xq1 c1 inp hold gnd npn13G2 Nx=1 ; 20 ua average, small base load on the balun
xq2 c2 inn hold gnd npn13G2 Nx=1 ; as xq1

* hold and sink
xch hold gnd cap_cmim w=36u l=36u ; 1.95 pf, 2 mv droop per lo cycle at 20 ua
xm1 hold gate gnd gnd sg13_hv_nmos w=0.68u l=1u ng=1 as=0.231p ad=0.231p ps=2.04u pd=2.04u ; 20 ua from the 0.25 ma unit gate drive
.ends lo_detector
