* quad
.subckt quad bp bn e1 e2 outp outn s1 s2 vb_ztc gnd
xqa1a outp bp e1 gnd npn13G2 Nx=1 ; 2.4 ma per pair, 1.2 ma per emitter when switched
xqa1b outp bp e1 gnd npn13G2 Nx=1
xqa2a outn bn e1 gnd npn13G2 Nx=1
xqa2b outn bn e1 gnd npn13G2 Nx=1
xqb1a outp bn e2 gnd npn13G2 Nx=1
xqb1b outp bn e2 gnd npn13G2 Nx=1
xqb2a outn bp e2 gnd npn13G2 Nx=1
xqb2b outn bp e2 gnd npn13G2 Nx=1

* sinks, fed through off-core chokes
xqs1a s1 vb_ztc r1 gnd npn13G2 Nx=1 ; 2.4 ma zero-tc, unit density
xqs1b s1 vb_ztc r1 gnd npn13G2 Nx=1
xqs1c s1 vb_ztc r1 gnd npn13G2 Nx=1
xqs1d s1 vb_ztc r1 gnd npn13G2 Nx=1
xqs2a s2 vb_ztc r2 gnd npn13G2 Nx=1
xqs2b s2 vb_ztc r2 gnd npn13G2 Nx=1
xqs2c s2 vb_ztc r2 gnd npn13G2 Nx=1
xqs2d s2 vb_ztc r2 gnd npn13G2 Nx=1
xre1 r1 gnd gnd rppd w=13.3u l=1.9u ; 41 ohm, 100 mv
xre2 r2 gnd gnd rppd w=13.3u l=1.9u
xcs1 s1 gnd cap_cmim w=30u l=30u ; 1.35 pf shunts the sink noise at rf
xcs2 s2 gnd cap_cmim w=30u l=30u
.ends quad
