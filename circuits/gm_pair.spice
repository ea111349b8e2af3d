* gm_pair
.subckt gm_pair inp inn outp outn ep en tail dp dn mon vb_gm vb_ptat gnd
xq1a outp inp ep gnd npn13G2 Nx=1 ; 3 ma per side on eight units, 0.375 ma per emitter, halves rb noise
xq1b outp inp ep gnd npn13G2 Nx=1
xq1c outp inp ep gnd npn13G2 Nx=1
xq1d outp inp ep gnd npn13G2 Nx=1
xq1e outp inp ep gnd npn13G2 Nx=1
xq1f outp inp ep gnd npn13G2 Nx=1
xq1g outp inp ep gnd npn13G2 Nx=1
xq1h outp inp ep gnd npn13G2 Nx=1
xq2a outn inn en gnd npn13G2 Nx=1 ; as xq1a
xq2b outn inn en gnd npn13G2 Nx=1
xq2c outn inn en gnd npn13G2 Nx=1
xq2d outn inn en gnd npn13G2 Nx=1
xq2e outn inn en gnd npn13G2 Nx=1
xq2f outn inn en gnd npn13G2 Nx=1
xq2g outn inn en gnd npn13G2 Nx=1
xq2h outn inn en gnd npn13G2 Nx=1
xcbe1 inp ep cap_cmim w=20u l=20u ; 0.6 pf lowers the effective ft
xcbe2 inn en cap_cmim w=20u l=20u
xrb1 inp vb_gm gnd rppd w=2u l=4.6u ; 630 ohm, below 700 ohm for breakdown
xrb2 inn vb_gm gnd rppd w=2u l=4.6u

* tail sink, 6 ma ptat
xqta tail vb_ptat te gnd npn13G2 Nx=1 ; eight units at the 0.75 ma unit density
xqtb tail vb_ptat te gnd npn13G2 Nx=1
xqtc tail vb_ptat te gnd npn13G2 Nx=1
xqtd tail vb_ptat te gnd npn13G2 Nx=1
xqte tail vb_ptat te gnd npn13G2 Nx=1
xqtf tail vb_ptat te gnd npn13G2 Nx=1
xqtg tail vb_ptat te gnd npn13G2 Nx=1
xqth tail vb_ptat te gnd npn13G2 Nx=1
xre1 te mon gnd rppd w=12u l=1.7u ; two 41.6 ohm strips, 125 mv at 6 ma
xre2 te mon gnd rppd w=12u l=1.7u

* tail monitor sense, read at mon by tm = 10
xrs mon gnd gnd rsil w=20u l=11.28u ; 4.4 ohm as before, 26 mv at 6 ma; longer so that the heads are 10 % of it, another film than the rppd that sets the tail

* collector level shift
xd1a dp dp outp gnd npn13G2 Nx=1 ; one vbe keeps the pair at 1.3 v vce
xd1b dp dp outp gnd npn13G2 Nx=1
xd1c dp dp outp gnd npn13G2 Nx=1
xd1d dp dp outp gnd npn13G2 Nx=1
xd2a dn dn outn gnd npn13G2 Nx=1
xd2b dn dn outn gnd npn13G2 Nx=1
xd2c dn dn outn gnd npn13G2 Nx=1
xd2d dn dn outn gnd npn13G2 Nx=1
.ends gm_pair
