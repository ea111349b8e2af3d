* two npn13g2 units in parallel and a larger one on the same nets
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
xa vcc b lo gnd npn13G2 Nx=1
xb vcc b lo gnd npn13G2 Nx=1
xc vcc b lo gnd npn13G2 Nx=2
rb b gnd 500
.ends noomix
