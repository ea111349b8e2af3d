* quad
.subckt quad bp bn e1 e2 outp outn s1 s2 vb_ztc gnd
xqa1a outp bp e1 gnd npn13G2 Nx=1 ; 2.4 ma per pair, eight instances per device for offset
xqa1b outp bp e1 gnd npn13G2 Nx=1
xqa1c outp bp e1 gnd npn13G2 Nx=1
xqa1d outp bp e1 gnd npn13G2 Nx=1
xqa1e outp bp e1 gnd npn13G2 Nx=1
xqa1f outp bp e1 gnd npn13G2 Nx=1
xqa1g outp bp e1 gnd npn13G2 Nx=1
xqa1h outp bp e1 gnd npn13G2 Nx=1
xqa2a outn bn e1 gnd npn13G2 Nx=1
xqa2b outn bn e1 gnd npn13G2 Nx=1
xqa2c outn bn e1 gnd npn13G2 Nx=1
xqa2d outn bn e1 gnd npn13G2 Nx=1
xqa2e outn bn e1 gnd npn13G2 Nx=1
xqa2f outn bn e1 gnd npn13G2 Nx=1
xqa2g outn bn e1 gnd npn13G2 Nx=1
xqa2h outn bn e1 gnd npn13G2 Nx=1
xqb1a outp bn e2 gnd npn13G2 Nx=1
xqb1b outp bn e2 gnd npn13G2 Nx=1
xqb1c outp bn e2 gnd npn13G2 Nx=1
xqb1d outp bn e2 gnd npn13G2 Nx=1
xqb1e outp bn e2 gnd npn13G2 Nx=1
xqb1f outp bn e2 gnd npn13G2 Nx=1
xqb1g outp bn e2 gnd npn13G2 Nx=1
xqb1h outp bn e2 gnd npn13G2 Nx=1
xqb2a outn bp e2 gnd npn13G2 Nx=1
xqb2b outn bp e2 gnd npn13G2 Nx=1
xqb2c outn bp e2 gnd npn13G2 Nx=1
xqb2d outn bp e2 gnd npn13G2 Nx=1
xqb2e outn bp e2 gnd npn13G2 Nx=1
xqb2f outn bp e2 gnd npn13G2 Nx=1
xqb2g outn bp e2 gnd npn13G2 Nx=1
xqb2h outn bp e2 gnd npn13G2 Nx=1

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
