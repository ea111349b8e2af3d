Core layout
===========

The drawn core is the cell ``mixer_core``: the gm pair with its tail sink, tail emitter resistors, sense resistor and level-shift diodes, the coupling capacitors, the switching quad with its sinks, and the IF load with its followers and output sinks. Coils stay off the core. ``layout/mixer_core.tcl`` places the kit's devices and wires them with the procedures of ``layout/draw.tcl``, which every drawn block shares. ``make layout`` draws each block in a folder of its own (``build/layout/mixer_core/``) and then runs ``layout/extblock.py``, which adds the EXTBlock (111/0) box that Magic leaves out of every rppd. ``make layout-png`` draws the metal and MIM layers to ``doc/mixer_core.png``.

.. image:: mixer_core.png

Drawing procedures
------------------

``layout/draw.tcl`` holds the drawn limits and the procedures below. Every wire that carries current takes its width from ``width_for`` and every via array its size from the current it is given, and ``via`` stops the build when an array would hold fewer cuts than its current needs. Cut counts are those that a box is sure to hold whatever Magic's cut grid does, so the drawn arrays can have one row more.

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
``cmim``             a cap_cmim with its plate tabs and landings
``node``, ``pin``    a net label, and a port
===================  ================================================================

Device counts and sizes are named variables at the top of ``layout/mixer_core.tcl`` and follow the schematics of ``gm_pair``, ``quad``, ``if_load`` and ``mixer_core``. Rows are generated from the counts, so a count or a size is a one-line change. The branch currents below are named there as well.

Floorplan
---------

The devices stand in one column of ten unit slots at a 7.2 µm pitch, p side on the left. Each row sits in a band of a substrate ladder: p+ tap bars with contacts on Metal1 between the bands and along both sides, tied to the gnd star. From bottom to top:

#. gnd star (Metal3 plate with stacks to TopMetal1) under the rsil sense resistor
#. tail emitter resistors (two rppd 12 x 1.7 µm strips, a shorted dummy at each end), with the mon plate below and the te plate above
#. tail sink, 8 units
#. gm pair, two rows of 8 units with an npn13G2 dummy at each end
#. level-shift diodes, 8 units
#. gm and quad base resistors in one rppd row with end dummies
#. quad, four rows of 8 units with end dummies
#. quad sinks, 8 units
#. quad sink emitter resistors with end dummies
#. followers, 6 units, with their collector diodes (two per side) at the row ends
#. IF load resistors (rppd 6 x 9.4 µm, heads run out) with end dummies, and the vcc bus
#. output sink NMOS devices

In every npn13G2 row the base tracks lie under the row and the collector tracks over it, on Metal2. Collector and base strips of the kit cell reach their tracks on Metal1 stubs with a Via1 array at the track. Emitters leave on a Via2 array over the cell's emitter pad and a Metal3 riser, to Metal4 tracks (gm pair, quad sinks, followers), to a Metal2 track (level-shift diodes and follower diodes) or to a Metal3 plate (tail sink). The quad emitters of each pair are strapped on Metal2 along the row and joined by one Metal3 riser per pair. Nets that join rows run on Metal3 risers outside the ladder, p nets on the left and n nets on the right, and tracks cross the risers freely. The gm emitter tracks keep clear of the base tracks, and cp and cn, dp and dn, ep and en are 2 µm apart, because capacitance on these nodes costs gm at 5.8 GHz (see Extraction).

The gnd returns of the quad sink resistors and the output sinks reach the star on a 20 µm TopMetal1 spine down the axis. The sense resistor's lower head lands on the star itself, so no other current flows in its return. The tail monitor reads the rsil through a Kelvin wire (port mon) that leaves the end of its upper head on Metal1, apart from the Metal2 plate that carries the tail current into that head.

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

Every npn13G2 dummy has its collector, base and emitter tied to the substrate bar, and LVS drops the 12 of them as shorted devices. The three followers of a side cannot share one centroid in one row; A B B A A B puts their centroids 0.17 slots apart. The p and n tracks of a band lie at different heights, so the wiring, unlike the devices, is no exact mirror. The rsil is drawn without the generator's guard ring, because the generator places that ring 0.2 µm from the resistor's EXTBlock where the rule EXTB.c asks for 0.31 µm; the ladder takes its place.

Current paths
-------------

Every DC path is drawn for its current at 125 C, the largest of operating points of the core_gm circuit (schematic) at tt, ss and ff, 3.0 and 3.6 V, with the bias block as revised for the new device counts, which gives more current at 125 C than the one of this revision. The ff corner at 3.6 V gave the largest: tail 8.88 mA, 4.44 mA per gm side, 2.71 mA per quad sink, 2.39 mA per follower side (1.19 mA per collector diode) and 1.49 mA per output sink. The script rounds these up to 8.9, 4.45, 2.75, 2.4 and 1.5 mA. The drawn limits are half the kit's 105 C figures (SG13G2 Process Specification, section 2.15). The limit column gives what the drawn width or cut count carries, and the margin is the least of that limit over the current.

======================================  ==========  ======================  ==============  ==============  ==========
Path                                    Current     Layer                   Width or cuts   Limit (mA)      Margin
======================================  ==========  ======================  ==============  ==============  ==========
tail track to the tail sink collectors  8.9         Metal2                  8.9 µm          8.9             1.00
each tail sink collector                1.11        Metal1, Via1            2.3 µm, 51      1.15, 10.2      1.03
each tail sink emitter                  1.11        Via2, Metal3            6, 1.2 µm       1.2, 1.2        1.08
te plate, each side of its label        4.45        Metal3 and Metal4       4.0 µm each     8.0             1.80
te plate onto each emitter resistor     4.45        Via2                    161             32              7.2
emitter resistor heads (generator)      4.45        Via1, contact           29, 35          5.8, 5.25       1.30, 1.18
emitter resistor body                   4.45        rppd                    12 µm           7.2             1.62
lower heads onto the mon plate          4.45        Via2                    69              13.8            3.1
mon plate onto the rsil                 8.9         Via2                    95              19              2.13
rsil upper head, run out                8.9         Via1, contact           90, 133         18, 20          2.02
rsil lower head, run out                8.9         Via1, contact           96, 145         19, 22          2.16
rsil onto the gnd star                  8.9         Via2                    95              19              2.13
each gm emitter                         0.56        Via2, Metal3, Via3      6, 1.2 µm, 4    1.2, 1.2, 0.8   1.44
ep and en tracks, per row               2.23        Metal4                  2.3 µm          2.3             1.03
ep and en risers                        4.45        Metal3                  4.5 µm          4.5             1.01
each gm collector                       0.56        Metal1, Via1            1.6 µm, 8       0.8, 1.6        1.44
cp and cn tracks and risers             2.23        Metal2, Metal3          2.3 µm          2.3             1.03
each level-shift diode, collector       1.11        Metal1, Via1            2.3 µm, 24      1.15, 4.8       1.03
each level-shift diode, emitter         1.11        Via2, Metal3, Via2      6, 1.61 µm, 8   1.2, 1.61, 1.6  1.08
dp and dn tracks                        4.45        Metal2                  4.5 µm          4.5             1.01
quad emitter risers (e1, e2)            2.75        Metal3                  2.8 µm          2.8             1.02
quad emitter strap onto the riser       0.69        Metal2, Via2            1.2 µm, 5       1.2, 1.0        1.45
each quad collector                     0.17        Metal1, Via1            1.6 µm, 2       0.8, 0.4        2.3
op and on tracks per row, risers        0.69, 2.75  Metal2, Metal3          1.2 µm, 2.8 µm  1.2, 2.8        1.02
s1 and s2 tracks                        2.75        Metal2                  2.8 µm          2.8             1.02
each quad sink, collector               0.69        Metal1, Via1            1.6 µm, 10      0.8, 2.0        1.16
each quad sink, emitter                 0.69        Via2, Metal3, Via3      6, 1.2 µm, 7    1.2, 1.2, 1.4   1.75
r1 and r2 tracks                        2.75        Metal4                  3.6 µm          3.6             1.31
r tracks onto the sink resistors        2.75        Via3, Via2              54, 45          10.8, 9.0       3.3
sink resistor heads (generator)         2.75        Via1, contact           32, 39          6.4, 5.85       2.1
sink resistor body                      2.75        rppd                    13.3 µm         8.0             2.9
sink resistors onto the gnd plate       2.75        Via2                    130             26              9.5
gnd plate to the spine                  5.5         Via3, Via4, TopVia1     280, 280, 66    56, 56, 46      8.4
IF load heads, run out                  2.75        Via1, contact           42, 68          8.4, 10.2       3.1
IF load body                            2.75        rppd                    6 µm            3.6             1.31
op and on load tracks                   2.75        Metal2                  2.8 µm          2.8             1.02
vcc bus, each half                      5.15        Metal2                  5.2 µm          5.2             1.01
each follower diode, collector          1.2         Metal1, Via1            2.4 µm, 16      1.2, 3.2        1.00
each follower diode, emitter            1.2         Via2, Metal3, Via2      6, 1.61 µm, 8   1.2, 1.61, 1.6  1.00
each follower diode, kit cell's Via1    1.2         Via1                    8               1.6             1.33
vcc risers, cf tracks                   2.4         Metal3, Metal2          2.4 µm          2.4             1.00
each follower                           0.8         Metal1, Via1, Via2      1.6 µm, 8, 6    0.8, 1.6, 1.2   1.00
each follower, emitter riser            0.8         Metal3, Via3            1.2 µm, 4       1.2, 0.8        1.00
ifp and ifn tracks, risers, drains      2.4         Metal4, Metal3, Metal2  2.4 µm          2.4             1.00
output sink drain and source stripes    0.37        Metal2                  0.8 µm          0.8             2.2
output sink source track                1.5         Metal2                  2.0 µm          2.0             1.33
source track to the spine               3.0         Via2 to Via4, TopVia1   45 each, 16     9.0, 11.2       3.0
gnd return spine                        8.5         TopMetal1               20 µm           150             17.6
spine onto the gnd star                 8.5         Via3, Via4, TopVia1     224, 224, 60    44.8, 44.8, 42  4.9
======================================  ==========  ======================  ==============  ==============  ==========

Every path keeps to the drawn limits. The kit cell's wires to its own strips are taken as drawn.

The generated heads of two resistors have too few contacts for their current: the rsil sense resistor has one row of 29 on each head, half of what 8.9 mA needs, and the IF load rppd (w = 6 µm) one row of 17, 0.16 mA each at 2.75 mA. ``poly_head`` runs each of their heads' poly out with more contact rows and more Via1 under Metal1: by 1.6 µm on the rsil (133 and 145 contacts) and by 1.2 µm on the loads (68 contacts). The loads and their dummies are drawn without the generator's guard ring to make room for this, and the ladder around their row takes its place. DRC and LVS accept the longer heads, since the resistor bodies are unchanged.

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

Extraction
----------

``signoff/mixer_core.toml`` extracts the core with wire resistance (parasitics = "rc"). Magic joins every npn13G2 terminal of a net at one point of that net. A net with a port is joined at its port, and ``node`` labels each other npn13G2 net (te, cp, cn, op, on, bp, bn, r1, r2) where its units' currents meet, so the resistance between that point and the rest of the net is what the wiring really adds. Without the te label the tail sink emitters were joined at one unit's emitter, and the extraction put the whole tail current through that unit's Via2 array (2.8 Ω). The quad emitter ports e1 and e2 sit where the coupling capacitors' spurs meet the quad's risers, so the RF current reaches them as it reaches the quad.

With "rc" the kit's rppd and rsil are simulated with postsim=1, which drops the model's own head resistance because the extraction supplies it. The tail path's wire resistance was found by zeroing the extracted resistors of one net at a time (ff_cold, before the rsil heads were run out): the mon net cost 4.4 % of the tail, gnd 2.6 % and te 2.0 %, most of it in the generated heads' single contact rows.

The core's row is the one of the core alone (``benches/core_gm.sp``). The testbench supplies the bias block, the off-core coils, a differential drive through 100 pF and an AC ground on each quad emitter node. Beside the extracted core it holds a schematic ``gm_pair`` on a bias copy of its own, and prints both tail currents and the loss ``tail_loss_pct``. The row tail_loss bounds that loss within 5 %. The loss reads plainly as the cost of the wires, independent of the corner's own tail current, and gm_pair is not a listed cell, so it stays schematic in the same deck. The row gm is kept at 16.2 mS, about 95 % of the least rc figure (16.96 mS at ss_hot), above the specification's 13 mS. Capacitance alone hides the loss, as the c column shows.

Results
-------

From ``signoff run signoff/mixer_core.toml -j 2`` (run folder /tmp/h1/core, SIGNOFF PASS, rc extraction):

=================================  ===========================
Figure                             Value
=================================  ===========================
size                               208.0 x 261.7 µm
area (``mixer_core.area_um2``)     54427 µm²
DRC (kit KLayout deck)             0 errors
LVS                                match, 12 npn13G2 and 8 rppd shorted dummies dropped
wiring (``mixer_core.wiring_fF``)  1444 fF
=================================  ===========================

The core's row at every corner, extracted rc (the run above) and extracted c (``signoff sim`` of the same configuration with parasitics = "c", core_gm at the four corners). The reference tail is the schematic gm pair in the same deck, and the schematic gm comes from ``signoff sim signoff/mixer_core.toml core_gm --schematic``.

=========  =========  ========  =========  ========  ==========  ==========  ==========
Corner     Reference  Tail rc   Loss rc    Loss c    gm rc (mS)  gm c (mS)   gm
           tail (mA)  (mA)      (%)        (%)                               schematic
=========  =========  ========  =========  ========  ==========  ==========  ==========
tt         5.924      5.808     1.95       0.00      17.32       17.78       20.47
ss_hot     6.429      6.361     1.06       0.00      16.96       17.58       20.16
ss_cold    4.171      4.079     2.21       0.00      17.07       17.68       20.28
ff_cold    5.288      5.139     2.82       0.00      17.54       17.88       20.70
=========  =========  ========  =========  ========  ==========  ==========  ==========

The drawn core loses about 15 % of its schematic gm to wiring capacitance, most of it on ep and en. On an earlier revision of the drawing, removing the extracted capacitors of those two nets alone raised the c figure at tt from 17.7 to 19.7 mS. Capacitance on the emitter node raises the impedance of the off-core 1.4 nH degeneration at 5.8 GHz. The quad sink current is 4.7 % lower with rc than on the schematic at tt (2.228 against 2.339 mA, op deck on the core_gm circuit), mostly in the sink resistors' generated heads and the gnd return.

With "rc" the Kelvin wire reads the sense resistor as 3.95 Ω at tt against the schematic rsil's 4.40 Ω (mon 22.96 mV at 5.808 mA), because postsim=1 drops the model's head resistance and the run-out heads add little back. With "c" it reads 4.40 Ω exactly. The tail_monitor row of the macro compares DCMON with a schematic rsil, so it holds with "c" and would read about 10 % low with "rc".

Whole macro
-----------

One conversion run at tt each, with the core extracted rc and c (``signoff sim`` of a scratch copy of ``signoff/noomix.toml`` with the core's parasitics switched, ``conversion --corner tt -j 1``). Both runs took the bias block as revised for the new device counts. With the bias block of this revision and one follower diode per side, the c run found no operating point (the HBT temperature limiter received NaN), while the rc run converged.

=================  ==========  ==========
Figure             rc          c
=================  ==========  ==========
conversion gain    18.70 dB    18.84 dB
compression        -0.176 dB   -0.164 dB
supply current     19.26 mA    19.60 mA
CPU time           413 s       145 s
=================  ==========  ==========

The rc netlist of the core holds 2073 resistors, and the transient takes 2.8 times as long.

Planted faults
--------------

Both are ``[[fault]]`` entries of ``signoff/mixer_core.toml`` built with ``make layout``, and both are caught in the run above.

=============================  ==================================================  ====================================
Patch                          Slip                                                Caught by
=============================  ==================================================  ====================================
``quad_bases_swapped.patch``   the quad's upper row takes its base tracks in the   LVS
                               wrong order, so its units see the other LO phase
``tail_single_cut.patch``      the rsil's return to the gnd star is one Via2 cut   tail_loss, 18.8 to 25.1 % over the
                                                                                   four corners
=============================  ==================================================  ====================================
