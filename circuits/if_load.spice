* if_load
.subckt if_load inp inn outp outn vcc gnd vg_sink
xrl1 vcc inp gnd rppd w=8.5u l=13.4u ; 418 ohm, 1.16 v at 2.78 ma, nineteen times the first area for offset
xrl2 vcc inn gnd rppd w=8.5u l=13.4u
xcl1 vcc inp cap_cmim w=36u l=36u ; 1.9 pf, 200 mhz corner
xcl2 vcc inn cap_cmim w=36u l=36u

* followers, diode in the collector
xdf1a vcc vcc cf1 gnd npn13G2 Nx=1 ; drops one vbe off the follower vce; two per side keep them near the unit density
xdf1b vcc vcc cf1 gnd npn13G2 Nx=1
xdf2a vcc vcc cf2 gnd npn13G2 Nx=1
xdf2b vcc vcc cf2 gnd npn13G2 Nx=1
xqf1a cf1 inp outp gnd npn13G2 Nx=1 ; 1 ma plus the 2 kohm load, four instances for offset on one centroid
xqf1b cf1 inp outp gnd npn13G2 Nx=1
xqf1c cf1 inp outp gnd npn13G2 Nx=1
xqf1d cf1 inp outp gnd npn13G2 Nx=1
xqf2a cf2 inn outn gnd npn13G2 Nx=1
xqf2b cf2 inn outn gnd npn13G2 Nx=1
xqf2c cf2 inn outn gnd npn13G2 Nx=1
xqf2d cf2 inn outn gnd npn13G2 Nx=1
xms1 outp vg_sink gnd gnd sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=48u pd=48u ; four sink units, 1 ma
xms2 outn vg_sink gnd gnd sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=48u pd=48u
.ends if_load
