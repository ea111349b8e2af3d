* two copies of one stage under a top, with a shared bias node
.subckt stage in out vcc vb gnd
xq1 out b e gnd npn13G2 Nx=2 ; switch
xrb vb b gnd rppd w=2u
+ l=4u
xre e gnd gnd rppd w=2u l=1u
.ends stage

.subckt pair vcc vb gnd inp inn outp outn
xa inp outp vcc vb gnd stage
xb inn outn vcc vb gnd stage
xtail t vb gnd gnd npn13g2 Nx=1
.ends pair

.SUBCKT noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
xpair vcc vbias gnd rf lo ifp ifn pair
xr1 vcc vbias gnd rppd w=2u l={2*10u}
xq2 vcc vbias hold gnd npn13G2 Nx = 1
.ENDS noomix
