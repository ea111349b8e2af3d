Design notes
============

Each entry records a value that departs from the plan, or a failure met while designing, with its cause and fix. Figures are from the schematic.

Input match without a separate L-match
--------------------------------------

The plan put an L-match between the balun and the transconductor. With 0.6 pF base-emitter cap_cmim and 1.4 nH emitter coils, the pair's own differential input is close to 200 Ω (190 - j20 Ω at 5.8 GHz in an AC run of gm_pair with 1.3 nH, 225 - j11 Ω with 1.6 nH), so the lattice balun meets it directly and the L-match is left out. The series 3 pF blocks remain for DC. The transconductance from the differential input to the differential collector current is 19 mS in that run, against 13 mS in the plan, so the gain margin is larger and the compression is set by the 6 mA tail.

Coupling capacitor and collector choke
--------------------------------------

Cc is 2 pF (14 Ω at 5.8 GHz) and the gm collector coil Lc is 6 nH (220 Ω), so most of the RF current reaches the quad emitters rather than the level-shift diodes. The quad sink chokes are 10 nH.

LO peaking coils
----------------

The shunt-peaking coils of the LO buffer are 2.7 nH rather than 2 nH, because 2 nH gave 0.225 V per side at the quad bases at LO -4 dBm against the 0.25 V target (lo block bench).

Bias junction areas
-------------------

The first bias core did not start after a VCC ramp (start_ratio 0.0007 at tt), which was taken for a second operating point of the loop. The cause was the MOS junction areas of the bias block, written in square micrometres as if they were square metres (as=2u is 2 mm2), which put nanofarads on the bias nodes. With every as, ad, ps and pd in square metres and metres (W x 0.34 um per diffusion), the startup bench gives start_ratio 1.000 at tt, ss_hot, ss_cold and ff_cold, and 2.9e-6 at tt with the start-up device removed (schematic).

Start-up ramp at ss_cold
------------------------

With the areas scaled from the old values (as=2p, ps=9u for a 4 um device) the ss_cold ramp stopped with 'timestep too small' at 0.82 us in the LO detector follower. The temperature limiter's NaN message appears at that same step and not earlier. The step falls where vb_lo drops by about 0.1 V as the core starts (VCC near 2.1 V) and the followers, holding their 1.95 pF hold capacitor, turn off at -40 C. No circuit fault was found: the same deck completes with a 2, 3, 4 or 6 ns step limit, or with self-heating off on the two followers, and a bleed on the hold node moves the stop to 0.70 us. With the areas from the drawn geometry the ramp completes at every corner and with 2 to 6 ns step limits at ss_cold.

Reference cascodes (not merged)
-------------------------------

An sg13_hv NMOS cascode was placed in the collector of each reference device (xqv, xqp, xqz), each gated by its own base node plus a replica Vgs at the cascode's current density (xqv through a replica npn diode, since its base carries the Vbe/R master current). The block bench gave at most 1.28 V Vce at 3.6 V, -40 C and 1.42 V at 125 C over every bias npn, outputs within 2 % of the table in the bias document, and 83 to 87 degrees of phase margin with 0.8 to 1.7 pF cap_cmim on the follower base nodes, which replace the Miller capacitance the cascode removes. In the whole macro the operating point then failed at tt and ff_cold: a NaN from the self-heating of the beta helper xqpf stops every stepping method, and the startup and conversion benches cannot start from their operating point. The cascodes were withdrawn until that is solved.

LO block bench at -40 C
-----------------------

In the lo block bench the 3.6 V, -40 C operating point fails with 'timestep too small' when it follows the 27 C runs in the same deck. The cold runs were made in a deck of their own.

CPU time of a whole-macro transient
-----------------------------------

One whole-macro transient of 200 ns at tt took about 4 to 5 CPU-minutes (the conversion deck's two transients had used 8 CPU-minutes and were still running, read from the process table during the full run), against the plan's 2 CPU-minute budget. The whole `signoff run` took 23 minutes on 8 cores and 175 CPU-minutes.
