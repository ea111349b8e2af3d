.subckt stage in out vcc
xq1 out in 0 0 npn13G2 Nx=2
.ends stage
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
xs rf ifp stage
.ends noomix
