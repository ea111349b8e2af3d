Core layout
===========

The drawn core is the cell ``mixer_core``: the gm pair with its tail sink, tail emitter resistors, sense resistor and level-shift diodes, the coupling capacitors, the switching quad with its sinks, and the IF load with its followers and output sinks. Coils stay off the core. ``layout/mixer_core.tcl`` places the kit's devices and wires them with the procedures of ``layout/draw.tcl``, which every drawn block shares. ``make layout`` draws each block in a folder of its own (``build/layout/mixer_core/``) and then runs ``layout/extblock.py``, which adds the EXTBlock (111/0) box that Magic leaves out of every rppd. ``make layout-png`` draws the metal and MIM layers to ``doc/mixer_core.png``.

.. image:: mixer_core.png

Drawing procedures
------------------

``layout/draw.tcl`` holds the drawn limits and the procedures below. Every wire that carries current takes its width from ``width_for`` and every via array its size from the current it is given, and ``via`` stops the build when an array would hold fewer cuts than its current needs. The current is a required argument of ``via``, ``stack`` and ``topvia``, so a call without one stops the build. A current of 0 is written only for a via that carries no DC: sense wires, capacitor landings, dummies and ladder ties. Base vias take the unit's collector current over a least current gain of 100 (the kit's npn13G2 has an ideal is/ibei near 250), and each riser tap grows along its riser until it holds the cuts for its track's current. Cut counts are those that a box is sure to hold whatever Magic's cut grid does, so the drawn arrays can have one row more.

===================  ================================================================
Procedure            Draws
===================  ================================================================
``width_for``        the width of a wire for a current, at least the layer's minimum
``via``, ``stack``   a via array filling a metal box, checked against its current
``topvia``           a TopVia1 array under a TopMetal1 pad
``tap``, ``ring``    a contacted p+ substrate bar or ring on Metal1
``stack_tracks``     named horizontal tracks stacked from an edge, with gaps
``npn_row``          a row of kit npn13G2 cells with their stubs, vias and emitter risers
``npn_dummy``        an npn13G2 with every terminal tied to the substrate bar below it
``rppd_dummy``       an rppd with both heads tied to its own guard ring
``poly_head``        a resistor head run out on poly with more contact and Via1 rows
``kelvin_head``      a force run-out that leaves the generated head row free for a sense
``rppd_dummy_tied``  an rppd dummy without guard ring, heads run out and strapped to the ladder
``cmim``             a cap_cmim with its plate tabs and landings
``node``, ``pin``    a net label, and a port
===================  ================================================================

Device counts and sizes are named variables at the top of ``layout/mixer_core.tcl`` and follow the schematics of ``gm_pair``, ``quad``, ``if_load`` and ``mixer_core``. Rows are generated from the counts, so a count or a size is a one-line change. The branch currents below are named there as well.

Floorplan
---------

The devices stand in one column of ten unit slots at a 7.2 µm pitch, p side on the left. Each row sits in a band of a substrate ladder: p+ tap bars with contacts on Metal1 between the bands and along both sides, tied to the gnd star. From bottom to top:

#. gnd star: the spine's landing, a Metal2 neck that holds the gnd port, and the landing of the rsil sense resistor (20 x 11.28 µm)
#. tail emitter resistors (two rppd 12 x 1.7 µm strips with run-out heads, a shorted dummy at each end), with a ladder bar and the mon plate below and the te plate above
#. tail sink, 8 units
#. gm pair, two rows of 8 units with an npn13G2 dummy at each end
#. level-shift diodes, 8 units
#. gm and quad base resistors in one rppd row with end dummies
#. quad, four rows of 8 units with end dummies
#. quad sinks, 8 units
#. quad sink emitter resistors with run-out heads and end dummies
#. followers, 6 units, with their collector diodes (two per side) at the row ends
#. IF load resistors (rppd 8.5 x 13.4 µm, heads run out) with end dummies, and the vcc bus
#. output sink NMOS devices

In every npn13G2 row the base tracks lie under the row and the collector tracks over it, on Metal2. Collector and base strips of the kit cell reach their tracks on Metal1 stubs with a Via1 array at the track. Emitters leave on a Via2 array over the cell's emitter pad and a Metal3 riser, to Metal4 tracks (gm pair, quad sinks, followers), to a Metal2 track (level-shift diodes and follower diodes) or to a Metal3 plate (tail sink). The quad emitters of each pair are strapped on Metal2 along the row and joined by one Metal3 riser per pair. Nets that join rows run on Metal3 risers outside the ladder, p nets on the left and n nets on the right, and tracks cross the risers freely. The gm emitter tracks keep clear of the base tracks, and cp and cn, dp and dn, ep and en are 2 µm apart, because capacitance on these nodes costs gm at 5.8 GHz (see Extraction).

The gnd returns of the quad sink resistors and the output sinks reach the star on a 30 µm TopMetal1 spine down the axis (30 µm is the widest TopMetal1 that needs no slit, rule Slt.c.TM1). The spine lands on a plate at the bottom of the core, the sense resistor's lower head on a landing above it, and the two meet only in a Metal2 neck 14 µm wide and 1 µm long that holds the gnd port (see Tail monitor sense).

The cap_cmim devices stand in one column on each side, from bottom to top: gm base-emitter (20 µm), coupling into the quad (36 µm), LO coupling (18 µm), quad sink decoupling (30 µm) and IF load (36 µm). Each plate leaves by a tab on its inner edge (TopMetal1 for the top plate, Metal5 for the bottom plate) and drops at a landing onto its net's track run out to it, or onto a Metal4 spur (quad emitters). The sink decoupling capacitors return to the ladder.

Matching
--------

=====================  ==============================================================
Group                  Arrangement
=====================  ==============================================================
gm pair                ABBA ABBA over BAAB BAAB in two rows, npn13G2 dummies at the ends
level-shift diodes     ABBA ABBA
quad                   pair 1 in slots 1 to 4, pair 2 in slots 5 to 8 of four rows; each
                       pair is a 4 x 4 common centroid (ABBA over BAAB, twice), so each
                       device's 8 units share the pair's centroid, and pair 2 mirrors
                       pair 1 with its collectors, so the pairs are cross-coupled;
                       npn13G2 dummies at the ends of every row
quad sinks             ABBA ABBA
followers              two diodes, A B B A A B, two diodes
rppd rows              a shorted dummy at each end
capacitors             mirrored about the core's axis
=====================  ==============================================================

Every npn13G2 dummy has its collector, base and emitter tied to the substrate bar, and LVS drops the 12 of them as shorted devices. The three followers of a side cannot share one centroid in one row; A B B A A B puts their centroids 0.17 slots apart. The p and n tracks of a band lie at different heights, so the wiring, unlike the devices, is no exact mirror. The two IF loads (rppd 8.5 x 13.4 µm, 418 Ω) stand on either side of the axis, 10.1 µm apart centre to centre, with a dummy of the same size outside each. Their size is set by the IF offset rather than by their current, because the kit draws mismatch per instance. The rsil is drawn without the generator's guard ring, because the generator places that ring 0.2 µm from the resistor's EXTBlock where the rule EXTB.c asks for 0.31 µm; the ladder takes its place. The tail and quad sink emitter resistors are drawn without guard rings as well, so that both heads of each can be run out, and the ladder bars above and below their rows take the rings' place. Their dummies carry the same run-outs, and both heads of each dummy are strapped on Metal2 to a bar outside the row and on Metal1 to the ladder.

Current paths
-------------

Every DC path is drawn for the branch currents named at the top of ``layout/mixer_core.tcl``. They come from the largest of the schematic operating points at 125 C and 3.6 V over tt, ss and ff (``signoff sim sweeps/noomix.toml bias_op --corner tt,ss_hot,ss_cold,ff_cold --at vdd=3.6 --at temp=125 --schematic``), which ff gave: a gm tail of 7.79 mA, 3.18 mA in each quad sink side and 1.49 mA in each output sink, to which each follower adds its share of the 2 kΩ load. The script rounds these up to 3.2 mA per quad side, 1.6 mA per output sink and 2.5 mA per follower side (1.25 mA per collector diode). The tail keeps the 8.9 mA (4.45 mA per gm side) of an earlier bias block, which covers 7.79 mA with room. The drawn limits are half the kit's 105 C figures (SG13G2 Process Specification, section 2.15). The limit column gives what the drawn width or cut count carries, and the margin is the least of that limit over the current.

======================================  ==========  ======================  ==============  ==============  ==========
Path                                    Current     Layer                   Width or cuts   Limit (mA)      Margin
======================================  ==========  ======================  ==============  ==============  ==========
tail track to the tail sink collectors  8.9         Metal2                  8.9 µm          8.9             1.00
each tail sink collector                1.11        Metal1, Via1            2.3 µm, 51      1.15, 10.2      1.03
each tail sink emitter                  1.11        Via2, Metal3            6, 1.2 µm       1.2, 1.2        1.08
te plate, each side of its label        4.45        Metal3 and Metal4       4.0 µm each     8.0             1.80
te plate onto each emitter resistor     4.45        Via2                    161             32              7.2
emitter resistor heads, run out 2 µm    4.45        Via1, contact           129, 274        25.8, 41.1      5.8
emitter resistor body                   4.45        rppd                    12 µm           7.2             1.62
lower heads onto the mon plate          4.45        Via2                    69              13.8            3.1
mon plate onto the rsil force plate     8.9         Via2                    200             40              4.5
rsil upper force run-out (3 µm)         8.9         Via1, contact           205, 385        41, 57.8        4.6
rsil lower head, run out 20 µm          8.9         Via1, contact           1729, 3083      346, 462        39
rsil landing to the gnd port            8.9         Metal2 neck             14 µm           14              1.57
each gm emitter                         0.56        Via2, Metal3, Via3      6, 1.2 µm, 4    1.2, 1.2, 0.8   1.44
ep and en tracks, per row               2.23        Metal4                  2.3 µm          2.3             1.03
ep and en risers                        4.45        Metal3                  4.5 µm          4.5             1.01
each gm collector                       0.56        Metal1, Via1            1.6 µm, 8       0.8, 1.6        1.44
cp and cn tracks and risers             2.23        Metal2, Metal3          2.3 µm          2.3             1.03
cp and cn riser taps                    2.23        Via2                    12              2.4             1.08
each level-shift diode, collector       1.11        Metal1, Via1            2.3 µm, 24      1.15, 4.8       1.03
each level-shift diode, emitter         1.11        Via2, Metal3, Via2      6, 1.61 µm, 8   1.2, 1.61, 1.6  1.08
dp and dn tracks                        4.45        Metal2                  4.5 µm          4.5             1.01
quad emitter risers (e1, e2)            3.2         Metal3                  3.2 µm          3.2             1.00
quad emitter strap onto the riser       0.8         Metal2, Via2            1.2 µm, 6       1.2, 1.2        1.50
each quad collector                     0.2         Metal1, Via1            1.6 µm, 2       0.8, 0.4        2.0
op and on tracks per row, risers        0.8, 3.2    Metal2, Metal3          1.2 µm, 3.2 µm  1.2, 3.2        1.00
s1 and s2 tracks                        3.2         Metal2                  3.2 µm          3.2             1.00
each quad sink, collector               0.8         Metal1, Via1            1.6 µm, 12      0.8, 2.4        1.00
each quad sink, emitter                 0.8         Via2, Metal3, Via3      6, 1.2 µm, 7    1.2, 1.2, 1.4   1.50
r1 and r2 tracks                        3.2         Metal4                  3.6 µm          3.6             1.13
r tracks onto the sink resistors        3.2         Via3, Via2              78, 130         15.6, 26        4.9
sink resistor heads, run out 2 µm       3.2         Via1, contact           140, 299        28, 44.9        8.8
sink resistor body                      3.2         rppd                    13.3 µm         8.0             2.5
sink resistors onto the gnd plate       3.2         Via2                    234             46.8            14.6
gnd plate to the spine                  6.4         Via3, Via4, TopVia1     627, 627, 192   125, 125, 134   19.6
IF load heads, run out                  3.2         Via1, contact           60, 97          12.0, 14.6      3.8
IF load body                            3.2         rppd                    8.5 µm          5.1             1.59
op and on load tracks                   3.2         Metal2                  3.2 µm          3.2             1.00
vcc bus, each half                      5.7         Metal2                  5.7 µm          5.7             1.00
each follower diode, collector          1.25        Metal1, Via1            2.5 µm, 16      1.25, 3.2       1.00
each follower diode, emitter            1.25        Via2, Metal3, Via2      8, 1.3 µm, 10   1.6, 1.3, 2.0   1.04
each follower diode, kit cell's Via1    1.25        Via1                    8               1.6             1.28
vcc risers, cf tracks                   2.5         Metal3, Metal2          2.5 µm          2.5             1.00
each follower                           0.83        Metal1, Via1, Via2      1.7 µm, 8, 6    0.85, 1.6, 1.2  1.02
each follower, emitter riser            0.83        Metal3, Via3            1.2 µm, 5       1.2, 1.0        1.20
ifp and ifn tracks, risers, drains      2.5         Metal4, Metal3, Metal2  2.5 µm          2.5             1.00
output sink drain and source stripes    0.4         Metal2                  0.8 µm          0.8             2.0
output sink source track                1.6         Metal2                  3.0 µm          3.0             1.88
source track to the spine               3.2         Via2 to Via4, TopVia1   285 each, 96    57, 67          17.8
gnd return spine                        9.6         TopMetal1               30 µm           225             23.4
spine onto the gnd star                 9.6         Via2 to Via4, TopVia1   1230 each, 368  246, 258        25.6
spine plate to the gnd port             9.6         Metal2 neck             14 µm           14              1.46
======================================  ==========  ======================  ==============  ==============  ==========

Every path keeps to the drawn limits. The kit cell's wires to its own strips are taken as drawn.

The generated heads of each resistor have one row of contacts and Via1. ``poly_head`` runs the poly of a head out with more contact rows and more Via1 under Metal1: by 2 µm on the tail and quad sink emitter resistors, by 1.2 µm on the IF loads (97 contacts and 60 Via1 cuts each) and by 20 µm on the lower head of the sense resistor. The upper head of the sense resistor is run out by 3 µm with ``kelvin_head``, whose contacts and metal start 0.25 µm past the generated row. The resistors with run-out heads and their dummies are drawn without the generator's guard ring to make room, and the ladder around their rows takes its place. DRC and LVS accept the longer heads, since the resistor bodies are unchanged. The cut counts of the run-out heads are those of the drawn GDS. Each riser tap is checked for its track's current as well, and the cp and cn taps, which the 2.3 µm riser and track would have held to 9 cuts, grow to 2.71 µm along the riser.

Base routes
-----------

The breakdown command's listing (``signoff sim signoff/noomix.toml breakdown --corner tt --schematic --at vdd=3.6 --at temp=125``) puts every quad unit at 2.12 V peak Vce and every gm unit at 1.52 V, while the followers, sinks and diodes stay under 1.5 V. The gm pair and the quad therefore have base routes that are part of the 1 kΩ base-resistance budget, with at most 30 Ω of wire from the base to its resistor and bias port at the kit's highest values (0.103 Ω/sq on Metal2 and Metal3, 20 Ω per Via1 or Via2 cut, SG13G2 Process Specification, section 2.14). The routes are 2 µm tracks and 3 µm risers with arrays of at least 9 cuts. The figures below are worked from the drawn geometry for the unit farthest from its riser. The heads of the base resistors themselves (5 Via1 cuts each, 4 Ω) are counted as wire.

==============================================  =========  =========
Part                                            Quad (bp)  gm (rfp)
==============================================  =========  =========
base stub onto its track, Via1 (9 cuts)         2.2 Ω      2.2 Ω
track in the row, to the riser (2 µm)           3.9 Ω      3.6 Ω
two riser taps, Via2 (15 cuts each)             2.7 Ω      2.7 Ω
riser down or up to the resistor row (3 µm)     1.5 Ω      2.4 Ω
track in the resistor row (2 µm)                2.5 Ω      2.0 Ω
landing to the head, Via2 (15 and 25 cuts)      2.1 Ω      2.1 Ω
head Via1 of the base resistor                  4.0 Ω      4.0 Ω
other head to the bias port                     6.4 Ω      6.7 Ω
total                                           25.3 Ω     25.7 Ω
==============================================  =========  =========

The same run measured 768.7 Ω at the quad bases and 746.8 Ω at the gm bases on the schematic, so about 26 Ω of wire keeps both under the 0.9 kΩ of the budget. Magic extracts no resistance in the wires to an npn13G2, so the extracted netlist sees only the part from the net's label to the resistor. The follower bases share the op and on tracks and risers, which are as wide.

Tail monitor sense
------------------

The tail monitor reads the sense resistor (rsil, 20 x 11.28 µm, 4.40 Ω in the kit's model with its heads, of which the heads are 0.45 Ω) at the mon port against the core's gnd port. The upper end is a four-wire sense. The generated contact row of the upper head, next to the body, keeps its own contacts, Via1 and Metal2 pad, and a Metal2 wire from that pad is the mon port. The tail current enters through a separate run-out past it (``kelvin_head``), whose Metal1 and Metal2 start 0.25 µm beyond the generated row, so no tail current flows in the sense path. The lower end of the body is the ground reference itself. A sense wire from the lower head to the gnd port would be a second return in parallel with the force path, because the core has one gnd port, so the lower head carries the tail current on a 20 µm run-out (3083 contacts, 1729 Via1 cuts) straight onto a Metal2 landing. The landing reaches the gnd port through one half of a Metal2 neck, and the spine's plate through the other half, so no other return crosses the sense resistor's metal. The rc extraction puts 30.5 mΩ between the lower end of the body and the gnd port (``signoff extract signoff/mixer_core.toml``, one lumped resistor), which is the whole of the reading's error.

The reading outside the core is taken against the tester's ground, so any resistance that the sense return shares with the macro's ground route adds to it. The reading moves by 1 µV per mΩ of shared resistance for each mA of ground current that the resistance carries. The core's own return alone is 13.7 mA at tt (tail, both quad sinks and both output sinks, from the rc run below), which moves the 24.5 mV reading by 13.7 µV, or 0.056 %, per mΩ. At ss_cold the figures are 11.3 mA and 17.8 mV, or 0.063 % per mΩ, so 2 % of the reading is spent by about 32 mΩ, and less once the rest of the macro's return shares the route.

The schematic and the capacitance-only extraction simulate the rsil with its model heads (postsim=0), so on them the reading is 10.0 to 13.3 % above the body (``signoff sim signoff/mixer_core.toml core_gm --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 1``). The macro's own tail monitor rows, which run on the "c" extraction against a schematic rsil copy of the drawn size, see the model value, while the drawn four-wire sense reads the body. Those rows read 0.03 to 0.43 % (tail_monitor), 0.03 to 0.41 % (tail_monitor_changed) and 22.5 to 35.0 % (tail_monitor_moved) at tt, ss_hot, ss_cold and ff_cold (``signoff sim signoff/noomix.toml tail_monitor --corner tt,ss_hot,ss_cold,ff_cold -j 2``). With the copy left at the earlier 10 x 5 µm they read -1.56 to +1.75 %, because the heads' share and temperature coefficient differ with the size.

Extraction
----------

``signoff/mixer_core.toml`` extracts the core with wire resistance (parasitics = "rc"). Magic joins every npn13G2 terminal of a net at one point of that net. A net with a port is joined at its port, and ``node`` labels each other npn13G2 net (te, cp, cn, op, on, bp, bn, r1, r2) where its units' currents meet, so the resistance between that point and the rest of the net is what the wiring really adds. Without the te label the tail sink emitters were joined at one unit's emitter, and the extraction put the whole tail current through that unit's Via2 array (2.8 Ω). The r1 and r2 labels sit where each sink resistor's riser lands on its track. The quad emitter ports e1 and e2 sit where the coupling capacitors' spurs meet the quad's risers, so the RF current reaches them as it reaches the quad.

With "rc" the kit's rppd and rsil are simulated with postsim=1, which drops the model's own head resistance because the extraction supplies it. Magic's tech file gives poly no sheet resistance, so the run-out poly of a head is extracted as a node, and the head's contacts and vias are what the extraction adds. A run-out head can therefore be extracted lower than the model's head, which is why the tail, whose emitter resistors have run-out heads, comes out about 1 % above its schematic copy.

The core's rows are those of the core alone (``benches/core_gm.sp``). The testbench supplies the bias block, the off-core coils, a differential drive through 100 pF and an AC ground on each quad emitter node. Beside the extracted core it holds a schematic copy of the core on a bias copy of its own, built from the unlisted ``gm_pair``, ``quad`` and ``if_load`` with the top level of ``circuits/mixer_core.spice`` repeated, and it gives each DC branch as the extracted current over the copy's, less one. The tail is read in the off-core emitter coils and each quad sink in its off-core choke. The output sinks are read in a second operating point in which each output is forced 0.6 V under the supply. That holds the followers off, so the forcing source carries the sink alone, at a higher drain voltage than in use. The Kelvin row divides the mon port's voltage by the sense resistor's current, which is the tail plus the tail sink's base current read at the vb_ptat port, times the body. The body comes from a schematic rsil of the drawn size with postsim=1, which leaves rsh_rsil l / (w + 0.01 µm) of the kit's model at the corner's sheet resistance and temperature, read at 1 mA.

============  ============================================================  ================
Row           What it bounds                                                Limit
============  ============================================================  ================
branch_tail   extracted tail against the schematic copy                     -2 to +2 %
branch_sink1  quad sink s1 against the schematic copy                       -2 to +2 %
branch_sink2  quad sink s2 against the schematic copy                       -2 to +2 %
branch_out1   output sink on ifp, followers held off, against the copy      -2 to +2 %
branch_out2   output sink on ifn, followers held off, against the copy      -2 to +2 %
kelvin_sense  mon against the gnd port over the sense current x the body    -2 to +2 %
gm            RF current into e1 and e2 over the gm base voltage, 5.8 GHz   at least 16.2 mS
============  ============================================================  ================

The gm row is kept at 16.2 mS, about 96 % of the least rc figure and above the specification's 13 mS.

High-resistance extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^

signoff extracts with Magic's default style, in which a via cut is 9 Ω and a contact 15 to 17 Ω. ``make core-hires`` extracts the core with Magic's high-resistance style ngspice(hrhc) instead (20 Ω per via cut, 20 and 22 Ω per contact, and the high metal sheets), using ``layout/extract_hires.tcl`` and ``layout/hires.py``, and runs ``sweeps/mixer_core_hires.toml``, which points ``extracted`` at that netlist. ``hires.py`` flattens the GDS without the generated cells' own labels, on which Magic's resistance extraction crashes, and then puts each npn13G2 emitter, which Magic leaves on a node of its own, on its schematic net by the unit's collector and base. It drops the capacitors of 19 floating pieces of resistor poly, which leave the operating point singular. The netlist is not reduced (16601 resistors), and the style's capacitance is the high one as well.

=======  =====  ======  ======  ======  ======  ==========  =====
Corner   Tail   Sink 1  Sink 2  Out 1   Out 2   Kelvin      gm
         (%)    (%)     (%)     (%)     (%)     (%)         (mS)
=======  =====  ======  ======  ======  ======  ==========  =====
ss_hot   +0.34  -2.02   -1.86   -1.08   -1.08   +0.80       14.92
ff_cold  -0.13  -2.42   -2.20   -1.96   -1.96   +1.75       15.61
=======  =====  ======  ======  ======  ======  ==========  =====

Every branch keeps within 5 % (SIGNOFF PASS on its rows). The Kelvin and gm columns are the same deck's prints, which that configuration does not judge. The gm figures fall below the 16.2 mS of the core's row because this style also takes the high capacitance.

Results
-------

From ``signoff run signoff/mixer_core.toml -j 2`` (SIGNOFF PASS, rc extraction):

=================================  =============================================================================
Figure                             Value
=================================  =============================================================================
size                               209.2 x 301.2 µm
area (``mixer_core.area_um2``)     63011 µm²
DRC (kit KLayout deck)             0 errors
LVS                                105 devices and 23 ports match, 12 npn13G2 and 8 rppd shorted dummies dropped
wiring (``mixer_core.wiring_fF``)  1552 fF, 1821 resistors in the rc netlist
=================================  =============================================================================

The core's rows at every corner from the same run, extracted rc. The schematic gm comes from ``signoff sim signoff/mixer_core.toml core_gm --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 1``.

=======  =====  ======  ======  ======  ======  ======  =====  =========
Corner   Tail   Sink 1  Sink 2  Out 1   Out 2   Kelvin  gm     gm sch.
         (%)    (%)     (%)     (%)     (%)     (%)     (mS)   (mS)
=======  =====  ======  ======  ======  ======  ======  =====  =========
tt       +1.18  -1.00   -0.84   -1.03   -1.03   +0.77   17.26  20.48
ss_hot   +1.24  -0.99   -0.85   -0.75   -0.75   +0.52   16.84  20.14
ss_cold  +0.90  -0.81   -0.65   -1.06   -1.06   +0.85   17.12  20.34
ff_cold  +1.16  -1.03   -0.84   -1.45   -1.45   +1.13   17.53  20.75
=======  =====  ======  ======  ======  ======  ======  =====  =========

The drawn core loses 15.5 to 16.4 % of its schematic gm, most of it to capacitance on ep and en. On an earlier revision of the drawing, removing the extracted capacitors of those two nets alone raised the capacitance-only figure at tt from 17.7 to 19.7 mS, because capacitance on the emitter node raises the impedance of the off-core 1.4 nH degeneration at 5.8 GHz. The output sinks have no degeneration and are the branch most sensitive to ground drop. The wider spine, their source track's stack spread over 28 µm and the larger stacks of the star and the sink plate took them from -1.79 to -1.03 % at tt, while the run-out heads of the sink resistors took the quad sinks from -4.9 to -1.0 % (``signoff sim signoff/mixer_core.toml core_gm --corner tt`` on each revision).

Whole macro
-----------

``signoff/noomix.toml`` extracts the core with capacitance only, because a whole-macro conversion transient with the rc extraction took 2.8 times as long (413 s against 145 s at tt). The core's own rows on rc, above, are the evidence that its wires cost under 2 % of each DC branch.

The timing comes from one conversion run at tt each, with the core extracted rc and c (``signoff sim`` of a scratch copy of ``signoff/noomix.toml`` with the core's parasitics switched, ``conversion --corner tt -j 1``). Both runs took the core as drawn before the IF loads were enlarged and the branch currents raised, when its rc netlist held 2073 resistors, and they were not repeated for the present drawing. An earlier run, with the previous bias block and one follower diode per side, found no operating point with "c" (the HBT temperature limiter received NaN), while the rc run converged.

=================  ==========  ==========
Figure             rc          c
=================  ==========  ==========
conversion gain    18.70 dB    18.84 dB
compression        -0.176 dB   -0.164 dB
supply current     19.26 mA    19.60 mA
CPU time           413 s       145 s
=================  ==========  ==========

Planted faults
--------------

Each is a ``[[fault]]`` entry of ``signoff/mixer_core.toml`` built with ``make layout``, and each is caught in the run above. Since every via call takes its current, a single cut can only be slipped in as a small box marked signal-only (current 0), which is how the two cut faults are written.

=================================  ==================================================  ====================================
Patch                              Slip                                                Caught by
=================================  ==================================================  ====================================
``quad_bases_swapped.patch``       the quad's upper row takes its base tracks in the   LVS
                                   wrong order, so its units see the other LO phase
``tail_single_cut.patch``          the sense resistor's force plate reaches the mon    branch_tail, -17.2 to -23.3 % over
                                   plate through one Via2 cut                          the four corners
``sink_single_cut.patch``          the s1 sink resistor's return to the gnd plate is   branch_sink1, -12.0 to -16.0 %
                                   one Via2 cut
``sense_on_force_plate.patch``     the mon port sits on the force plate of the sense   kelvin_sense, +1.94 to +4.24 %,
                                   resistor's upper head                               outside at three corners
=================================  ==================================================  ====================================
