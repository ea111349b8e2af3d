* bias
.subckt bias vcc gnd vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink

* ptat core, 50 ua per side
xmp1 ng pg vcc vcc sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 ua unit of the pmos line, wide for 0.6 v vdsat at ss and 125 c
xmp2 pg pg vcc vcc sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmn1 ng ng nb gnd sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; cascode bias, holds q2 near one vbe, wide for the vgs at 3 v
xmn2 pg ng c2 gnd sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xq1a nb nb gnd gnd npn13G2 Nx=1 ; 2 against 16 units set the 1:8 delta vbe, repeated so that the area mismatch averages
xq1b nb nb gnd gnd npn13G2 Nx=1
xq2_1 c2 nb e2 gnd npn13G2 Nx=1
xq2_2 c2 nb e2 gnd npn13G2 Nx=1
xq2_3 c2 nb e2 gnd npn13G2 Nx=1
xq2_4 c2 nb e2 gnd npn13G2 Nx=1
xq2_5 c2 nb e2 gnd npn13G2 Nx=1
xq2_6 c2 nb e2 gnd npn13G2 Nx=1
xq2_7 c2 nb e2 gnd npn13G2 Nx=1
xq2_8 c2 nb e2 gnd npn13G2 Nx=1
xq2_9 c2 nb e2 gnd npn13G2 Nx=1
xq2_10 c2 nb e2 gnd npn13G2 Nx=1
xq2_11 c2 nb e2 gnd npn13G2 Nx=1
xq2_12 c2 nb e2 gnd npn13G2 Nx=1
xq2_13 c2 nb e2 gnd npn13G2 Nx=1
xq2_14 c2 nb e2 gnd npn13G2 Nx=1
xq2_15 c2 nb e2 gnd npn13G2 Nx=1
xq2_16 c2 nb e2 gnd npn13G2 Nx=1
xr1 e2 gnd gnd rppd w=2u l=8.3u ; vt ln8 over 50 ua

* start-up
xmsu pg kick nb gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the pmos gate down while the core is off
xmpu kick gnd vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, a few ua
xqsd kick nb gnd gnd npn13G2 Nx=1 ; copies q1, so the kick ends only once the core conducts
xmkc vcc ng kick gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; ng follower at half the width of xmn1 holds the kick near nb, so xqsd stays active and xmsu off

* nmos sink line
xmpg vg_sink pg vcc vcc sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; 125 ua, 2.5 units of the widened pmos line
xmng vg_sink vg_sink gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half a unit sink at half of 0.25 ma

* vbe over r cell
xmpc cv pg vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 25 ua into qv, half a unit of the widened pmos line
xrcv cv kv gnd rppd w=1u l=77u ; 20 k drops 0.5 v at 25 ua, so qv stays under 1.5 v vce
xqv kv vbv gnd gnd npn13G2 Nx=1
xccv cv gnd cap_cmim w=23u l=23u ; 0.8 pf, the collector resistor hides the miller cap of qv, crossing near 200 mhz
xqvf fv cv vbv gnd npn13G2 Nx=1 ; drives rv
xrcf dv fv gnd rppd w=1u l=14.8u ; 3.9 k holds qvf between 0.47 v (ss, 3.0 v, -40 c) and 1.43 v (ff, 3.6 v, 125 c)
xrv vbv gnd gnd rppd w=1u l=47u ; 12.3 k, about 60 ua
xmpv dv dv vcc vcc sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 60 ua master of the vbe/r share

* gm and lo tail reference, 0.25 ma, 70 % ptat and 30 % vbe/r
xmpp cp pg vcc vcc sg13_hv_pmos w=56u l=2u ng=2 as=19.04p ad=10.64p ps=113.36u pd=56.76u ; 3.5x the core; a pure ptat tail left p1db at -6.6 dbm at ss_cold
xmpd cp dv vcc vcc sg13_hv_pmos w=19.7u l=2u ng=2 as=6.7p ad=3.74p ps=41.2u pd=20.46u ; 75 ua vbe/r share
xrcp cp kp gnd rppd w=2u l=13.6u ; 1.8 k drops 0.45 v at 0.25 ma, so qp stays under 1.5 v vce
xqpa kp vb_ptat ep gnd npn13G2 Nx=1 ; four units average the area mismatch of the tail reference
xqpb kp vb_ptat ep gnd npn13G2 Nx=1
xqpc kp vb_ptat ep gnd npn13G2 Nx=1
xqpd kp vb_ptat ep gnd npn13G2 Nx=1
xccp cp gnd cap_cmim w=26u l=26u ; 1 pf against the 1.2 ms degenerated gm
xrpa ep gnd gnd rppd w=2u l=30u ; 150 mv plus vt ln12 at 0.25 ma in four strips, for the units at a twelfth of the tail density
xrpb ep gnd gnd rppd w=2u l=30u
xrpc ep gnd gnd rppd w=2u l=30u
xrpd ep gnd gnd rppd w=2u l=30u
xqpf fp cp vb_ptat gnd npn13G2 Nx=1 ; beta helper for the 40 ua base load
xmpf vcc vcc fp gnd sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; one vgs off the collector keeps qpf under 1.5 v, wide to leave it 0.4 v at 3 v
xmps vb_ptat vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua

* zero-tc reference, 0.3 ma
xmzp cz pg vcc vcc sg13_hv_pmos w=37.6u l=2u ng=2 as=12.78p ad=7.14p ps=76.56u pd=38.36u ; 117 ua ptat share
xmzc cz dv vcc vcc sg13_hv_pmos w=48u l=2u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u ; 183 ua vbe/r share of the 0.3 ma reference
xrcz cz kz gnd rppd w=2u l=11.4u ; 1.5 k drops 0.45 v at 0.3 ma, so qz stays under 1.5 v vce
xqz kz vb_ztc ez gnd npn13G2 Nx=1 ; unit density at half of the 0.6 ma sink unit
xccz cz gnd cap_cmim w=34u l=34u ; 1.7 pf against the 2.1 ms degenerated gm
xrz ez gnd gnd rppd w=2u l=3u ; 100 mv plus vt ln2 at 0.3 ma
xqzf fz cz vb_ztc gnd npn13G2 Nx=1
xmzf vcc vcc fz gnd sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; as xmpf
xmzs vb_ztc vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua

* vb_gm, vcc - 1.3 v
xrgm vcc sgm gnd rppd w=1u l=18.3u ; ptat drop plus vbe tracks a bandgap
xmgs sgm vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua string
xqgm vcc sgm vb_gm gnd npn13G2 Nx=1 ; vce 1.3 v
xmgf vb_gm vg_sink gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.2 ma, under 150 ohm for the base currents it serves

* vb_lo, vcc - 1.1 v
xrlo vcc slo gnd rppd w=1u l=10.6u
xmls slo vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqlo vcc slo vb_lo gnd npn13G2 Nx=1 ; vce 1.1 v
xmlf vb_lo vg_sink gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* vb_quad, vcc - 2.17 v + vbe
xrq vcc lq gnd rppd w=1u l=28.1u ; 2.17 v at 0.3 ma leaves the quad sinks 0.6 v vce at 3 v and 125 c with the lo off
xqqs lq vb_ztc eq gnd npn13G2 Nx=1 ; copy of qz
xrqs eq gnd gnd rppd w=2u l=3u
xrqu vcc uq gnd rppd w=1u l=77u ; 20 k, 16 to 32 ua through the two diodes; a pmos copy here kept 20 mv over vdsat at -40 c
xdq1 uq uq mq gnd npn13G2 Nx=1 ; two vbe up from vcc - 2.17 v
xdq2 mq mq lq gnd npn13G2 Nx=1
xrqc vcc cq gnd rppd w=2u l=6.9u ; 0.9 k drops 0.35 v, so qq keeps 0.4 to 1.5 v vce; a diode here left it 0.38 v at -40 c
xqq cq uq vb_quad gnd npn13G2 Nx=1
xmqf vb_quad vg_sink gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends bias
