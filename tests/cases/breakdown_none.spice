* a top level without any npn13g2
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
rrf rf gnd 50
rlo lo gnd 50
.ends noomix
