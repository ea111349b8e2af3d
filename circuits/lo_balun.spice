* lo_balun: lumped lattice balun, 50 ohm single-ended to 400 ohm differential at 5.79 ghz
.subckt lo_balun in outp outn gnd

* lattice arms, z0 = sqrt(50 * 400) = 141 ohm
x1 in ap coil l=3.89n ; 141 ohm reactance at 5.79 ghz
xc1 in an cap_cmim w=11.4u l=11.4u ; 0.194 pf, 141 ohm at 5.79 ghz
xc2 ap gnd cap_cmim w=11.4u l=11.4u ; 0.194 pf, mirror arm
x2 an gnd coil l=3.89n ; mirror arm

* dc block
xc3 ap outp cap_cmim w=36u l=36u ; 1.95 pf, 14 ohm against 200 ohm per side
xc4 an outn cap_cmim w=36u l=36u ; 1.95 pf, as xc3

* termination
xr1 outp outn gnd rppd w=2u l=4.4u ; 600 ohm, with the 1.4 kohm base resistors makes 400 ohm differential

* wire load
xcw1 outp gnd cparasitic c=15f
xcw2 outn gnd cparasitic c=15f
.ends lo_balun
