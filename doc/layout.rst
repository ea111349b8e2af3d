Core layout
===========

The drawn core is the cell ``mixer_core``: the gm pair with its tail sink, tail emitter resistors, sense resistor and level-shift diodes, the coupling capacitors, the switching quad with its sinks, and the IF load with its followers and output sinks. Coils stay off the core. ``layout/mixer_core.tcl`` places the kit's devices and wires them with the procedures of ``layout/draw.tcl``, which every drawn block shares. ``make layout`` draws each block in a folder of its own (``build/layout/mixer_core/``) and then runs ``layout/extblock.py``, which adds the EXTBlock (111/0) box that Magic leaves out of every rppd. ``make layout-png`` draws the metal and MIM layers to ``doc/mixer_core.png``.

.. image:: mixer_core.png

Drawing procedures
------------------

``layout/draw.tcl`` holds the drawn limits and the procedures below. Every wire that carries current takes its width from ``width_for`` and every via array its size from the current it is given, and ``via`` stops the build when an array would hold fewer cuts than its current needs. The current is a required argument of ``via``, ``stack`` and ``topvia``, so a call without one stops the build. A current of 0 is written only for a via that carries no DC: sense wires, capacitor landings, dummies and ladder ties. Base vias take the unit's collector current over a least current gain of 100 (the kit's npn13G2 has an ideal is/ibei near 250), and each riser tap grows along its riser until it holds the cuts for its track's current. Cut counts are those that a box is sure to hold whatever Magic's cut grid does, so the drawn arrays can have one row more.

====================  ================================================================
Procedure             Draws
====================  ================================================================
``width_for``         the width of a wire for a current, at least the layer's minimum
``via``, ``stack``    a via array filling a metal box, checked against its current
``topvia``            a TopVia1 array under a TopMetal1 pad
``tap``, ``ring``     a contacted p+ substrate bar or ring on Metal1
``stack_tracks``      named horizontal tracks stacked from an edge, with gaps
``npn_row``           a row of kit npn13G2 cells with their stubs, vias and emitter risers
``npn_track_offset``  the first track's distance from an npn13G2 row, the wide-line space clear of its emitter pads
``npn_dummy``         an npn13G2 with every terminal tied to the substrate bar below it
``rppd_dummy``        an rppd with both heads tied to its own guard ring
``poly_head``         a resistor head run out on poly with more contact and Via1 rows
``kelvin_head``       a force run-out that leaves the generated head row free for a sense
``rppd_dummy_tied``   an rppd dummy without guard ring, heads run out and strapped to the ladder
``cmim``              a cap_cmim with its plate tabs and landings
``node``, ``pin``     a net label, and a port
====================  ================================================================

Device counts and sizes are named variables at the top of ``layout/mixer_core.tcl`` and follow the schematics of ``gm_pair``, ``quad``, ``if_load`` and ``mixer_core``. Rows are generated from the counts, so a count or a size is a one-line change. The branch currents below are named there as well.

Floorplan
---------

The devices stand in one column of ten unit slots at a 7.2 µm pitch, p side on the left. Each row sits in a band of a substrate ladder: p+ tap bars with contacts on Metal1 between the bands and along both sides, tied to the gnd star. From bottom to top:

#. gnd star: the spine's landing, a Metal2 neck that holds the gnd port, and the landing of the rsil sense resistor (20 x 11.28 µm)
#. tail emitter resistors (two rppd 12 x 1.7 µm strips with run-out heads, a shorted dummy at each end), with a ladder bar and the mon plate below and the te plate above
#. tail sink, 8 units
#. gm pair, two rows of 8 units with an npn13G2 dummy at each end
#. level-shift diodes, 8 units
#. gm and quad base resistors in one rppd row, the quad's under their base risers and the gm pair's out by theirs, with shorted dummies between and at the ends
#. quad, four rows of 8 units with end dummies
#. LO coupling capacitors, one on each side of the axis
#. quad sinks, 8 units
#. quad sink emitter resistors with run-out heads and end dummies
#. followers, 8 units with end dummies
#. follower collector diodes, 4 units with end dummies
#. IF load resistors (rppd 8.5 x 13.4 µm, heads run out) with end dummies, and the vcc bus
#. output sink NMOS devices

In every npn13G2 row the base tracks lie under the row and the collector tracks over it, on Metal2, each starting 1.05 µm from the row's centre line, which leaves 0.265 µm below and 0.28 µm above the 1.55 µm Via2 pad over each emitter (the kit's rules M2.e and M3.e ask 0.24 µm beside a line wider than 0.39 µm over a run of more than 1 µm). Collector and base strips of the kit cell reach their tracks on Metal1 stubs with a Via1 array at the track. Emitters leave on a Via2 array over the cell's emitter pad and a Metal3 riser, to Metal4 tracks (gm pair, quad sinks, followers), to a Metal2 track (level-shift diodes and follower diodes) or to a Metal3 plate (tail sink). The quad emitters of each pair are strapped on Metal2 along the row and joined by one Metal3 riser per pair, between slots 3 and 4 (±7.2 µm). Nets that join rows run on Metal3 risers outside the ladder, p nets on the left and n nets on the right, and tracks cross the risers freely. The gm emitter tracks keep clear of the base tracks, and cp and cn, dp and dn, ep and en are 2 µm apart, because capacitance on these nodes costs gm at 5.8 GHz (see Extraction).

The quad base nodes are drawn for low capacitance, because every femtofarad on bp or bn divides the LO that the 0.5 pF coupling capacitor delivers. They have no riser outside the ladder. Each rises on Metal3 (2 µm) at ±18.6 µm, from the upper head of its base resistor through the four quad rows, where a 2 x 2 µm Via2 array taps the row's base track, to the top plate of its LO coupling capacitor just over the quad. The quad base tracks are 1 µm wide and 3 µm apart, lie 1.4 µm clear of the emitter strap and reach only the units that they serve. The op and on tracks of the quad also end at their last unit. The gm base tracks are 1.4 µm wide and 1.6 µm apart, and the gm base resistors sit near the rfp and rfn risers, so that their tracks in the resistor row are 17 µm long. No LO track runs beside an RF track anywhere in the core, which is what keeps the LO-to-RF coupling balanced (see Coupling).

The gnd returns of the quad sink resistors and the output sinks reach the star on a 30 µm TopMetal1 spine down the axis (30 µm is the widest TopMetal1 that needs no slit, rule Slt.c.TM1). The spine lands on a plate at the bottom of the core, the sense resistor's lower head on a landing above it, and the two meet only in a Metal2 neck 14 µm wide and 1 µm long that holds the gnd port (see Tail monitor sense).

The LO coupling capacitors (18 µm) stand in a band of their own over the quad, with bp and bn on the top plates, which the bottom plates screen from the substrate. Their lop and lon ports are on Metal5 at the bottom-plate landings. The other cap_cmim devices stand in one column on each side, from bottom to top: gm base-emitter (20 µm), coupling into the quad (36 µm), quad sink decoupling (30 µm) and IF load (36 µm). Each plate leaves by a tab on its inner edge (TopMetal1 for the top plate, Metal5 for the bottom plate) and drops at a landing onto its net's track run out to it, or onto a Metal4 spur (quad emitters). The sink decoupling capacitors return to the ladder.

Matching
--------

=====================  ==============================================================
Group                  Arrangement
=====================  ==============================================================
gm pair                ABBA ABBA over BAAB BAAB in two rows, npn13G2 dummies at the ends;
                       rfp and rfn, ep and en swap track order between the rows
level-shift diodes     ABBA ABBA
quad                   pair 1 in slots 1 to 4, pair 2 in slots 5 to 8 of four rows; each
                       pair is a 4 x 4 common centroid (ABBA over BAAB, twice), so each
                       device's 8 units share the pair's centroid, and pair 2 mirrors
                       pair 1 with its collectors, so the pairs are cross-coupled;
                       npn13G2 dummies at the ends of every row; bp and bn take turns
                       nearest the emitter strap from row to row, and so do op and on
quad sinks             ABBA ABBA
followers              ABBA ABBA, npn13G2 dummies at the ends
follower diodes        ABBA in a row of their own, npn13G2 dummies at the ends
rppd rows              a shorted dummy at each end, and in the base resistor row
                       between the quad's and the gm pair's resistors
capacitors             mirrored about the core's axis
=====================  ==============================================================

Every npn13G2 dummy has its collector, base and emitter tied to the substrate bar, and LVS drops the 16 of them as shorted devices. Four followers and two collector diodes per side do not fit one row of ten slots, so the diodes have a row of their own over the followers, and their emitters drop onto the cf tracks of the follower row. Each side's four followers then share the row's centroid exactly (slots 1, 4, 5, 8 and 2, 3, 6, 7), as do each side's two diodes. The p and n tracks of a band lie at different heights, so the wiring, unlike the devices, is no exact mirror. The two IF loads (rppd 8.5 x 13.4 µm, 418 Ω) stand on either side of the axis, 10.1 µm apart centre to centre, with a dummy of the same size outside each. Their size is set by the IF offset rather than by their current, because the kit draws mismatch per instance. The rsil is drawn without the generator's guard ring, because the generator places that ring 0.2 µm from the resistor's EXTBlock where the rule EXTB.c asks for 0.31 µm; the ladder takes its place. The tail and quad sink emitter resistors are drawn without guard rings as well, so that both heads of each can be run out, and the ladder bars above and below their rows take the rings' place. Their dummies carry the same run-outs, and both heads of each dummy are strapped on Metal2 to a bar outside the row and on Metal1 to the ladder.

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
vcc risers, diode vcc track, cf tracks  2.5         Metal3, Metal2          2.5 µm          2.5             1.00
each follower                           0.63        Metal1, Via1, Via2      1.6 µm, 10, 6   0.8, 2.0, 1.2   1.28
each follower, emitter riser            0.63        Metal3, Via3            1.2 µm, 5       1.2, 1.0        1.60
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

The breakdown command's listing (``signoff sim signoff/noomix.toml breakdown --corner tt --schematic --at vdd=3.6 --at temp=125``) puts every quad unit at 2.12 V peak Vce and every gm unit at 1.52 V, while the followers, sinks and diodes stay under 1.5 V. The gm pair and the quad therefore have base routes that are part of the 1 kΩ base-resistance budget, with at most 30 Ω of wire from the base to its resistor and bias port at the kit's highest values (0.103 Ω/sq on Metal2 and Metal3, 20 Ω per Via1 or Via2 cut, SG13G2 Process Specification, section 2.14). The quad route is a 1 µm track in each row and a 2 µm riser inside the array (see Floorplan), and the gm route a 1.4 µm track in each row and the 3 µm riser outside the ladder. Cut counts are those that ``cuts_in`` guarantees. The figures below are worked from the drawn geometry for the unit farthest from its riser (the quad's top row, 43.8 µm along its track, and the gm pair's end unit, 70 µm from the riser). The heads of the base resistors themselves (5 Via1 cuts each, 4 Ω) are counted as wire.

==============================================  =========  =========
Part                                            Quad (bp)  gm (rfp)
==============================================  =========  =========
base stub onto its track, Via1 (3 and 6 cuts)   6.7 Ω      3.3 Ω
track in the row, to the riser                  4.5 Ω      5.2 Ω
riser taps, Via2 (one of 9, two of 15 cuts)     2.2 Ω      2.7 Ω
riser to the resistor row (2 and 3 µm)          2.4 Ω      2.4 Ω
track in the resistor row (1.4 µm, 17 µm)       none       1.3 Ω
landing to the head, Via2 (25, and 15 and 25)   0.8 Ω      2.1 Ω
head Via1 of the base resistor                  4.0 Ω      4.0 Ω
other head to the bias port                     7.1 Ω      7.6 Ω
total                                           27.7 Ω     28.6 Ω
==============================================  =========  =========

The same run measured 768.7 Ω at the quad bases and 746.8 Ω at the gm bases on the schematic, so under 29 Ω of wire keeps both under the 0.9 kΩ of the budget. The narrow quad base track costs most at its 3-cut stub arrays, which ``npn_row`` draws 2 µm wide on any track. Magic extracts no resistance in the wires to an npn13G2, so the extracted netlist sees only the part from the net's label to the resistor. The follower bases share the op and on tracks and risers, which are as wide.

Tail monitor sense
------------------

The tail monitor reads the sense resistor (rsil, 20 x 11.28 µm, 4.40 Ω in the kit's model with its heads, of which the heads are 0.45 Ω) at the mon port against the core's gnd port. The upper end is a four-wire sense. The generated contact row of the upper head, next to the body, keeps its own contacts, Via1 and Metal2 pad, and a Metal2 wire from that pad is the mon port. The tail current enters through a separate run-out past it (``kelvin_head``), whose Metal1 and Metal2 start 0.25 µm beyond the generated row, so no tail current flows in the sense path. The lower end of the body is the ground reference itself. A sense wire from the lower head to the gnd port would be a second return in parallel with the force path, because the core has one gnd port, so the lower head carries the tail current on a 20 µm run-out (3083 contacts, 1729 Via1 cuts) straight onto a Metal2 landing. The landing reaches the gnd port through one half of a Metal2 neck, and the spine's plate through the other half, so no other return crosses the sense resistor's metal. The rc extraction puts 30.5 mΩ between the lower end of the body and the gnd port (``signoff extract signoff/mixer_core.toml``, one lumped resistor), which is the whole of the reading's error.

The reading outside the core is taken against the tester's ground, so any resistance that the sense return shares with the macro's ground route adds to it. The reading moves by 1 µV per mΩ of shared resistance for each mA of ground current that the resistance carries. The core's own return alone is 13.7 mA at tt (tail, both quad sinks and both output sinks, from the rc run below), which moves the 24.5 mV reading by 13.7 µV, or 0.056 %, per mΩ. At ss_cold the figures are 11.3 mA and 17.8 mV, or 0.063 % per mΩ, so 2 % of the reading is spent by about 32 mΩ, and less once the rest of the macro's return shares the route.

The schematic and the capacitance-only extraction simulate the rsil with its model heads (postsim=0), so on them the reading is 10.0 to 13.3 % above the body (``signoff sim signoff/mixer_core.toml core_gm --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 1``). The macro's own tail monitor rows, which run on the "c" extraction against a schematic rsil copy of the drawn size, see the model value, while the drawn four-wire sense reads the body. Those rows read 0.03 to 0.43 % (tail_monitor), 0.03 to 0.41 % (tail_monitor_changed) and 19.3 to 26.8 % (tail_monitor_moved) at tt, ss_hot, ss_cold and ff_cold (``signoff run signoff/noomix.toml``). With the copy left at the earlier 10 x 5 µm they read -1.56 to +1.75 %, because the heads' share and temperature coefficient differ with the size.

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

The table was run on an earlier drawing. On the present drawing and benches ``make core-hires`` stops before the operating point: ngspice refuses the core bench's .nodeset line, which names xcore.xgm_te and xcore.xload_cf1, nets that the flattened high-resistance netlist does not hold. On that earlier run every branch kept within 5 % (SIGNOFF PASS on its rows). The Kelvin and gm columns are the same deck's prints, which that configuration does not judge. The gm figures fall below the 16.2 mS of the core's row because this style also takes the high capacitance.

Coupling
--------

``make coupling`` extracts the core as the whole macro takes it (capacitance only, ``signoff extract signoff/noomix.toml mixer_core``) and runs ``python3 -m noomix.coupling`` on the netlist. For every RF, LO and IF net it prints the total wiring capacitance, the part to gnd and each coupling above 0.5 fF, then the mismatch of each differential pair's total and the differential LO-to-RF sum. The command reads the rc netlist as well, where it adds the pieces of each net. Device capacitances are not in the table. The table below is its output for the present drawing.

=====  =========  =======  ==========================================================================================================================
Net    Total fF   gnd fF   Couplings above 0.5 fF (fF)
=====  =========  =======  ==========================================================================================================================
rfp        54.70    29.20  ep 9.77, rfn 5.25, cp 4.93, en 4.12, e1 1.11
rfn        55.23    29.77  en 10.19, rfp 5.25, ep 4.12, cn 3.69, e2 1.11, cp 0.77
bp         58.70    30.50  bn 9.73, e1 6.64, e2 4.76, on 2.87, lop 2.01, op 1.84
bn         59.06    31.70  bp 9.73, e2 6.39, e1 5.00, op 2.03, lon 2.01, on 1.82
lop         7.61     5.21  bp 2.01
lon         7.53     5.24  bn 2.01
e1         72.03    34.75  on 8.09, op 7.98, bp 6.64, bn 5.00, cp 3.19, vb_gm 2.08, dn 2.02, rfp 1.11, vb_quad 0.99
e2         71.79    35.00  on 8.09, op 7.98, bn 6.39, bp 4.76, cn 3.19, vb_gm 2.08, dn 2.02, rfn 1.11, vb_quad 0.99
cp         60.59    30.87  cn 8.41, ep 5.13, rfp 4.93, en 3.70, dp 3.57, e1 3.19, rfn 0.77
cn         62.96    40.84  cp 8.41, rfn 3.69, e2 3.19, en 2.31, dn 2.15, dp 1.80, ep 0.56
op        150.76    73.46  on 35.02, ifp 10.49, e1 7.98, e2 7.98, vcc 6.21, ifn 2.85, bn 2.03, bp 1.84, xload_cf1 1.19, s1 0.87, net_n9_3_292_92 0.62
on        150.12    75.90  op 35.02, ifn 9.41, e1 8.09, e2 8.09, vcc 6.21, bp 2.87, bn 1.82, ifp 0.98, s2 0.87, net_0_8_292_92 0.62
ifp        56.15    23.38  ifn 11.58, op 10.49, vcc 4.43, xload_cf1 2.58, vg_sink 2.43, on 0.98
ifn        58.89    25.89  ifp 11.58, on 9.41, vcc 4.43, op 2.85, vg_sink 2.43, xload_cf1 1.76, xload_cf2 0.54
ep         55.31    29.43  rfp 9.77, en 6.26, cp 5.13, rfn 4.12, cn 0.56
en         57.55    30.06  rfn 10.19, ep 6.26, rfp 4.12, cp 3.70, cn 2.31, tail 0.90
=====  =========  =======  ==========================================================================================================================

=========  =========================
Pair       Mismatch of the totals
=========  =========================
rfp, rfn   -0.98 %
bp, bn     -0.62 %
ep, en     -3.96 %
cp, cn     -3.83 %
e1, e2     +0.33 %
op, on     +0.43 %
ifp, ifn   -4.78 %
=========  =========================

The IF offset of a mixer with no mismatch follows the differential sum (Cbp,rfp + Cbn,rfn) - (Cbp,rfn + Cbn,rfp), because LO that reaches the gm bases in phase with the quad's own drive mixes down to DC. The sum is +0.13 fF. When the quad base tracks ran beside the gm base tracks in the resistor row (Metal2, rfp, bp, bn, rfn at 0.4 µm spacing for 84 µm), it was +22.5 fF, and the offset bench with no mismatch gave -23 mV on that drawing, against +0.65 mV with those four capacitors deleted from its netlist. Mirroring cannot cancel such a sum, because each base couples most to the RF track on its own side.

Each quad base node carries its 16 device bases, its wiring, and its coupling to the other phase twice over, because the LO drives the two phases in antiphase. The total was measured with a copy of ``benches/core_gm.sp`` that drives lop and lon in antiphase at 5.8 GHz from ideal sources, with the core biased as in its rows. The load on bp is worked out from the voltage across the 18 µm coupling capacitor and that capacitor's own model admittance, run in the same deck (``signoff sim`` of a copy of ``signoff/mixer_core.toml`` with that deck, ``--corner tt``). The schematic figure is the bases alone, at the quad's operating point with the LO off.

============================  ========  ========  ===========================
Netlist                       bp (fF)   bn (fF)   LO at the bases, of lop
============================  ========  ========  ===========================
schematic (bases only)        94.9      94.9      0.835
extracted c                   160.6     161.0     0.751
extracted rc                  160.5     161.0     0.751
extracted c, earlier drawing  290.4     291.6     0.626
============================  ========  ========  ===========================

The wiring adds 66 fF to each base node, where it added 196 fF. Of that, 31 fF is to gnd, twice 10 fF to the other phase and 11 fF to e1 and e2 together. The rc row was run before the last merge of the sense and sink changes, which do not touch the quad, and the extracted rows before the collector tracks of each npn13G2 row moved 0.05 µm further from the row, which changed the wiring of bp and bn by 0.02 fF (coupling table above).

In the whole macro (core extracted c, tt) the present drawing gives the figures below. The offsets come from ``signoff sim signoff/noomix.toml offset --corner tt --samples 0``, with ``--schematic`` for the schematic column, and from the if_offset row of ``signoff run signoff/noomix.toml`` (20 mismatch samples). Which device takes which draw follows the order of the devices in the extracted netlist, which any change to the drawing reorders, so the 20-sample figures move by more than the drawing does. The LO swing is half the peak-to-peak voltage of ``xdut.xcore.bp`` and ``xdut.xcore.bn`` from 60 to 70 ns of a copy of ``benches/conversion.sp`` that saves and measures those nodes (``signoff sim`` of a configuration that includes ``signoff/noomix.toml`` and adds that deck as a bench, ``--corner tt``, with ``--schematic`` for the schematic column).

========================================  ===============  ==============
Figure                                    Extracted c      Schematic
========================================  ===============  ==============
IF offset, no mismatch                    +2.34 mV         +0.84 mV
IF offset, 20 samples                     mean 1.89 mV,    not run
                                          sigma 2.99 mV
LO swing at bp, at bn (peak, each side)   0.293, 0.290 V   0.407, 0.404 V
LO swing at lop (peak)                    0.378 V          0.462 V
========================================  ===============  ==============

The extracted bases reach 0.29 V at tt, 72 % of the schematic's 0.41 V. Two losses share the shortfall. The divider of the coupling capacitor and the base node passes 0.78 of lop (0.88 on the schematic), and the LO buffer, whose outputs are 123 Ω loads with 5.6 nH peaking coils, falls by 18 % at lop under the heavier load of the extracted base nodes. The least swing over the corners is the lo_swing row's (README).

Results
-------

From ``signoff run signoff/mixer_core.toml -j 2`` on the present drawing (SIGNOFF PASS, rc extraction, every planted fault caught):

=================================  =============================================================================
Figure                             Value
=================================  =============================================================================
size                               202.0 x 331.9 µm
area (``mixer_core.area_um2``)     67036 µm²
DRC (kit KLayout deck)             0 errors
wide-line space                    0 pairs under Mn.e or Mn.f on Metal2 to Metal5 (``python3 -m noomix.spacing``)
LVS                                107 devices and 23 ports match, 16 npn13G2 and 12 rppd shorted dummies dropped
wiring (``mixer_core.wiring_fF``)  1382 fF, 2426 resistors in the rc netlist
=================================  =============================================================================

The kit's KLayout deck checks the wide-line spaces Mn.e and Mn.f as the separation of each metal from its own wide part, with KLayout's shielding on. The wide line's own edge on the metal layer then shields every pair, so the deck reports none: two wide Metal2 boxes 0.23 µm apart over a 1.85 µm run pass its metaln table in deep and in flat mode. ``noomix/spacing.py`` measures both rules on Metal2 to Metal5 with shielding off, taking the space, width and run from the kit's tech file, and counts each pair of facing edges once. ``tests/test_spacing.py`` runs it on the drawn core, which must show no pair, and on the known cases of ``tests/cases/spacing.txt``.

The core's rows at every corner from the same run, extracted rc. The schematic gm comes from ``signoff sim signoff/mixer_core.toml core_gm --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 1``.

=======  =====  ======  ======  ======  ======  ======  =====  =========
Corner   Tail   Sink 1  Sink 2  Out 1   Out 2   Kelvin  gm     gm sch.
         (%)    (%)     (%)     (%)     (%)     (%)     (mS)   (mS)
=======  =====  ======  ======  ======  ======  ======  =====  =========
tt       +1.18  -1.09   -0.92   -1.01   -1.01   +0.77   17.29  20.48
ss_hot   +1.24  -1.07   -0.94   -0.74   -0.74   +0.52   16.87  20.14
ss_cold  +0.90  -0.88   -0.73   -1.02   -1.02   +0.85   17.16  20.34
ff_cold  +1.17  -1.13   -0.93   -1.41   -1.41   +1.13   17.56  20.75
=======  =====  ======  ======  ======  ======  ======  =====  =========

The drawn core loses 15.4 to 16.2 % of its schematic gm, most of it to capacitance on ep and en. On an earlier revision of the drawing, removing the extracted capacitors of those two nets alone raised the capacitance-only figure at tt from 17.7 to 19.7 mS, because capacitance on the emitter node raises the impedance of the off-core 1.4 nH degeneration at 5.8 GHz. The output sinks have no degeneration and are the branch most sensitive to ground drop. The wider spine, their source track's stack spread over 28 µm and the larger stacks of the star and the sink plate took them from -1.79 to -1.03 % at tt (-1.01 % on the present drawing), while the run-out heads of the sink resistors took the quad sinks from -4.9 to -1.0 % (``signoff sim signoff/mixer_core.toml core_gm --corner tt`` on each revision).

Whole macro
-----------

``signoff/noomix.toml`` extracts the core with capacitance only, because a whole-macro conversion run with the rc extraction takes 2.5 times the CPU (696 s against 278 s at tt) for 0.09 dB of gain and 0.04 % of supply current. The core's own rows on rc, above, are the evidence that its wires cost under 2 % of each DC branch.

The figures come from one conversion run at tt on the present drawing with each extraction (``signoff sim signoff/noomix.toml conversion --corner tt -j 1``, and the same on a copy of ``signoff/noomix.toml`` with the core's parasitics set to "rc"), with the user CPU of the whole command. An earlier run, with the previous bias block and one follower diode per side, found no operating point with "c" (the HBT temperature limiter received NaN), while the rc run converged.

=================  ==========  ==========
Figure             rc          c
=================  ==========  ==========
conversion gain    19.32 dB    19.41 dB
compression        -0.263 dB   -0.280 dB
supply current     19.17 mA    19.16 mA
CPU time           696 s       278 s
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
