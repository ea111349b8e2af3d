* quad
.subckt quad bp bn e1 e2 outp outn s1 s2 vb_ztc gnd
xqa1 outp bp e1 gnd npn13G2 Nx=2 ; 2.4 ma per pair, 1.2 ma per emitter when switched
xqa2 outn bn e1 gnd npn13G2 Nx=2
xqb1 outp bn e2 gnd npn13G2 Nx=2
xqb2 outn bp e2 gnd npn13G2 Nx=2

* sinks, fed through off-core chokes
xqs1 s1 vb_ztc r1 gnd npn13G2 Nx=4 ; 2.4 ma zero-tc, unit density
xqs2 s2 vb_ztc r2 gnd npn13G2 Nx=4
xre1 r1 gnd gnd rppd w=13.3u l=1.9u ; 41 ohm, 100 mv
xre2 r2 gnd gnd rppd w=13.3u l=1.9u
xcs1 s1 gnd cap_cmim w=30u l=30u ; 1.35 pf shunts the sink noise at rf
xcs2 s2 gnd cap_cmim w=30u l=30u
.ends quad
