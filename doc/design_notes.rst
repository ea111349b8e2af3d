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

Bias start-up (open)
--------------------

The first bias core did not start. After a VCC ramp from zero, with or without uic, the PTAT core settles in a second state: the PMOS gate line sits near 1.1 V, the diode node of the delta-Vbe pair at 0.52 V, the delta-Vbe resistor carries no current, and the block draws 12.6 mA. A start-up made of a kick NMOS from the PMOS gate line into the core, and an always-on bleed in its place, both ended in that state, so the cause is a second operating point of the loop and not the kick. The startup row is listed as unmet until the core is redesigned.

LO block bench at -40 C
-----------------------

In the lo block bench the 3.6 V, -40 C operating point fails with 'timestep too small' when it follows the 27 C runs in the same deck. The cold runs were made in a deck of their own.

CPU time of a whole-macro transient
-----------------------------------

One whole-macro transient of 200 ns at tt took about 4 to 5 CPU-minutes (the conversion deck's two transients had used 8 CPU-minutes and were still running, read from the process table during the full run), against the plan's 2 CPU-minute budget. The whole `signoff run` took 23 minutes on 8 cores and 175 CPU-minutes.
