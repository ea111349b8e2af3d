* bias
.subckt bias vcc gnd vb_gm vb_quad vb_lo vb_ptat vb_ztc vg_sink

* ptat core, 50 ua per side
xmp1 ng pg vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 50 ua unit of the pmos line
xmp2 pg pg vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 ng ng nb gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode bias, holds q2 near one vbe
xmn2 pg ng c2 gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1 nb nb gnd gnd npn13G2 Nx=1 ; 1:8 area sets the delta vbe
xq2 c2 nb e2 gnd npn13G2 Nx=8
xr1 e2 gnd gnd rppd w=2u l=8.3u ; vt ln8 over 50 ua

* start-up
xmsu pg kick nb gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the pmos gate down while the core is off
xmpu kick gnd vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, a few ua
xqsd kick nb gnd gnd npn13G2 Nx=1 ; copies q1, so the kick ends only once the core conducts

* nmos sink line
xmpg vg_sink pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 125 ua
xmng vg_sink vg_sink gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half a unit sink at half of 0.25 ma

* vbe over r cell
xmpc cv pg vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 ua into qv
xrcv cv kv gnd rppd w=1u l=77u ; 20 k drops 0.5 v at 25 ua, so qv stays under 1.5 v vce
xqv kv vbv gnd gnd npn13G2 Nx=1
xccv cv gnd cap_cmim w=23u l=23u ; 0.8 pf, the collector resistor hides the miller cap of qv, crossing near 200 mhz
xqvf dv cv vbv gnd npn13G2 Nx=1 ; drives rv, vce stays near one vbe
xrv vbv gnd gnd rppd w=1u l=47u ; 12.3 k, about 60 ua
xmpv dv dv vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 60 ua master of the vbe/r share

* ptat reference, 0.25 ma
xmpp cp pg vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 5x the core
xrcp cp kp gnd rppd w=2u l=13.6u ; 1.8 k drops 0.45 v at 0.25 ma, so qp stays under 1.5 v vce
xqp kp vb_ptat ep gnd npn13G2 Nx=1 ; unit density at a third of 0.75 ma
xccp cp gnd cap_cmim w=26u l=26u ; 1 pf against the 1.2 ms degenerated gm
xrp ep gnd gnd rppd w=2u l=5.9u ; 150 mv plus vt ln3 at 0.25 ma
xqpf fp cp vb_ptat gnd npn13G2 Nx=1 ; beta helper for the 40 ua base load
xmpf vcc vcc fp gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one vgs off the collector keeps qpf under 1.5 v
xmps vb_ptat vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua

* zero-tc reference, 0.3 ma
xmzp cz pg vcc vcc sg13_hv_pmos w=9.4u l=2u ng=1 as=3.196p ad=3.196p ps=19.48u pd=19.48u ; 117 ua ptat share
xmzc cz dv vcc vcc sg13_hv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 183 ua vbe/r share
xrcz cz kz gnd rppd w=2u l=11.4u ; 1.5 k drops 0.45 v at 0.3 ma, so qz stays under 1.5 v vce
xqz kz vb_ztc ez gnd npn13G2 Nx=1 ; unit density at half of 0.6 ma
xccz cz gnd cap_cmim w=34u l=34u ; 1.7 pf against the 2.1 ms degenerated gm
xrz ez gnd gnd rppd w=2u l=3u ; 100 mv plus vt ln2 at 0.3 ma
xqzf fz cz vb_ztc gnd npn13G2 Nx=1
xmzf vcc vcc fz gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmzs vb_ztc vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua

* vb_gm, vcc - 1.3 v
xrgm vcc sgm gnd rppd w=1u l=18.3u ; ptat drop plus vbe tracks a bandgap
xmgs sgm vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 ua string
xqgm vcc sgm vb_gm gnd npn13G2 Nx=1 ; vce 1.3 v
xmgf vb_gm vg_sink gnd gnd sg13_hv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; 0.35 ma, output below 100 ohm

* vb_lo, vcc - 1.1 v
xrlo vcc slo gnd rppd w=1u l=10.6u
xmls slo vg_sink gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqlo vcc slo vb_lo gnd npn13G2 Nx=1 ; vce 1.1 v
xmlf vb_lo vg_sink gnd gnd sg13_hv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* vb_quad, vcc - 2.42 v + vbe
xrq vcc lq gnd rppd w=1u l=31.4u ; 2.42 v plus the diode-follower vbe difference at 0.28 ma
xqqs lq vb_ztc eq gnd npn13G2 Nx=1 ; copy of qz, 0.3 ma
xrqs eq gnd gnd rppd w=2u l=3u
xmqu uq pg vcc vcc sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 20 ua through the two diodes
xdq1 uq uq mq gnd npn13G2 Nx=1 ; two vbe up from vcc - 2.42 v
xdq2 mq mq lq gnd npn13G2 Nx=1
xdqc vcc vcc cq gnd npn13G2 Nx=1 ; takes one vbe off the follower vce
xqq cq uq vb_quad gnd npn13G2 Nx=1
xmqf vb_quad vg_sink gnd gnd sg13_hv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
.ends bias
