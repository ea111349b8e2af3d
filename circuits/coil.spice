* coil: lumped inductor, q = 10 at 5.8 ghz
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*5.8e9*l/10}
.ends coil
