* rf_balun
.subckt rf_balun in outp outn gnd
* lattice, 100 ohm arms for 50 to 200 ohm
xl1 in bp coil l=2.74n
xc1 bp gnd cap_cmim w=13.5u l=13.5u ; 0.274 pf
xc2 in bn cap_cmim w=13.5u l=13.5u
xl2 bn gnd coil l=2.74n

* series dc block
xcs1 bp outp cap_cmim w=45u l=45u ; 3 pf, 9 ohm
xcs2 bn outn cap_cmim w=45u l=45u

xw1 in gnd cparasitic c=30f
xw2 bp gnd cparasitic c=20f
xw3 bn gnd cparasitic c=20f
.ends rf_balun
