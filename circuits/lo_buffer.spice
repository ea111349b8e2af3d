* lo_buffer: emitter-coupled npn pair driving the quad bases through cq
.subckt lo_buffer inp inn outp outn lp ln ls vcc gnd vb_lo vb_ptat

* base bias
xrb1 vb_lo inp gnd rppd w=2u l=5.15u ; 700 ohm, the base resistor limit
xrb2 vb_lo inn gnd rppd w=2u l=5.15u ; 700 ohm, as xrb1

* switching pair
xq1 outn inp tail gnd npn13G2 Nx=2 ; 2.5 ma peak when switched, 1.25 ma per emitter
xq2 outp inn tail gnd npn13G2 Nx=2 ; as xq1

* loads
xrl1 outp lp gnd rppd w=3u l=1.155u ; 123 ohm, near the best q with 5.6 nh against the quad base load
xrl2 outn ln gnd rppd w=3u l=1.155u ; 123 ohm, as xrl1
xrs vcc ls gnd rppd w=6u l=3.45u ; 160 ohm, drops 0.4 v at 2.5 ma to hold the off-device vce

* tail sink
xq3 tail vb_ptat re gnd npn13G2 Nx=3 ; 0.83 ma per emitter, near the 0.75 ma unit
xre re gnd gnd rppd w=6u l=1.15u ; 60 ohm, 147 mv at 2.5 ma matches the unit vbe plus 150 mv

* wire load
xcw1 outp gnd cparasitic c=15f
xcw2 outn gnd cparasitic c=15f
.ends lo_buffer
