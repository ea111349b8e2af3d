* noomix
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
xbias vcc gnd vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink bias

* rf path
xrfbal rf rbp rbn gnd rf_balun
xls1 rbp rfp coil l=1.3n ; series half of the l-match, tunes out the gm base wiring
xls2 rbn rfn coil l=1.3n
xcore rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc gnd vb_gm vb_ptat vb_quad vb_ztc vg_sink mixer_core
xle1 ep tail coil l=1.4n ; real part of the input near 200 ohm
xle2 en tail coil l=1.4n
xlc1 dp vcc coil l=6n ; 220 ohm keeps rf current out of the diode
xlc2 dn vcc coil l=6n
xlq1 s1 e1 coil l=6n ; quad sink rf chokes, 22 ohm dc
xlq2 s2 e2 coil l=6n

* lo path
xlobal lo lbp lbn gnd lo_balun
xlobuf lbp lbn lop lon lp ln ls vcc gnd vb_lo vb_ptat lo_buffer
xlp1 lp ls coil l=5.6n ; resonates the lop load, 0.22 v per side at the quad at ss_cold
xlp2 ln ls coil l=5.6n
xdet lbp lbn hold det_gate vcc gnd lo_detector

* test mode
xdec tm1 tm0 sel_det sel_tail vdd gnd tm_decode
xsw sel_det sel_tail hold mon det_gate vg_sink dcmon vcc gnd tm_switch

xw1 lop gnd cparasitic c=20f
xw2 lon gnd cparasitic c=20f
xw3 rfp gnd cparasitic c=20f
xw4 rfn gnd cparasitic c=20f
xw5 ifp gnd cparasitic c=30f
xw6 ifn gnd cparasitic c=30f
.ends noomix
