Core layout
===========

The drawn core is the cell ``mixer_core``: the gm pair with its tail sink and level-shift diodes, the coupling capacitors, the switching quad with its sinks, and the IF load with its followers and output sinks. Coils stay off the core. The layout is drawn by ``layout/mixer_core.tcl``, a Magic script that places the kit's devices and draws every wire by coordinate. ``make layout`` runs it in a fresh ``build/layout`` folder and then ``layout/extblock.py``, which adds the EXTBlock (111/0) box that Magic leaves out of every rppd. ``make layout-png`` draws the metal and MIM layers to ``doc/mixer_core.png``.

.. image:: mixer_core.png

Floorplan
---------

The core is mirrored about a vertical axis, with the p side on the left. The transistors and resistors sit in a central column of rows, from bottom to top:

#. gnd pin, tail-monitor sense resistor (rsil) and its Kelvin return
#. tail emitter resistors (two rppd strips with a dummy at each end)
#. gm and quad base resistors (one rppd row with end dummies)
#. tail sink (8 units)
#. gm pair (8 units)
#. level-shift diodes (8 units)
#. quad, two rows of 4 units
#. quad sinks (8 units)
#. quad sink emitter resistors (end dummies)
#. followers and their collector diodes (6 units)
#. IF load resistors (end dummies)
#. output sink NMOS devices

The cap_cmim devices stand in two columns on each side. The inner column holds the 2 pF coupling capacitors and the IF load capacitors, the outer one the gm base-emitter, LO coupling and quad sink capacitors. Each plate leaves by a tab on its edge (TopMetal1 for the top plate, Metal5 for the bottom plate) and drops to Metal2 at a landing, so wires on Metal2 to Metal4 pass freely under the plates.

Every npn13G2 is the kit's single-emitter cell from ``sg13g2_pr``. Bases are reached on Metal1 stubs from below, collectors from above, and both land on horizontal Metal2 tracks beside the row. Emitters that differ from unit to unit drop on Metal3 to Metal4 tracks; emitters that are shared are strapped on Metal2. Vertical runs between blocks use Metal3 and long horizontal ones Metal4. Two Metal3 gnd spines run up the sides of the central column.

Matching
--------

=====================  ==============================================================
Group                  Arrangement
=====================  ==============================================================
gm pair                ABBA ABBA in one row of unit devices
level-shift diodes     ABBA ABBA, each unit above the gm unit of its own side
quad                   two rows of four, A B over B A within each pair, pair 1 on the
                       left, pair 2 on the right, so that each device's two units share
                       the pair's centroid and the cross-coupled collectors mirror
quad sinks             ABBA ABBA
followers              diode, A, B, B, A, diode
rppd strips            one row per group with a shorted dummy at each end
capacitors             mirrored about the core's axis
=====================  ==============================================================

The bottom quad row is mirrored vertically, so both rows face the base tracks between them. The upper row's base stubs are offset 0.55 um to the left of the unit centre and the lower row's to the right, so the two never overlap.

The sense resistor's ground end is taken to the gnd pin by its own wire. The quad sink, output sink and dummy returns reach the pin by other wires, so their current never adds to the monitor reading.

Some of the matching is simpler than it could be. No npn13G2 dummies are placed. The gm and quad base resistors share one rppd row. The p and n tracks of a row lie 0.8 um apart, so the wiring, unlike the devices, is not an exact mirror. The rsil is drawn without its guard ring, because the generator places that ring 0.2 um from the resistor's EXTBlock where the rule EXTB.c asks for 0.31 um.

Schematic for LVS
-----------------

Every multi-emitter npn13G2 in ``gm_pair``, ``quad`` and ``if_load`` is written as single-emitter instances (``xq1a`` to ``xq1d`` and so on), which the kit cell matches one to one. The estimated wire loads of ``mixer_core`` are gone, because the drawn core brings its own extracted capacitance.

Results
-------

The figures below come from ``signoff run signoff/mixer_core.toml`` (DRC, LVS, extraction and the core's own row) and from ``signoff sim signoff/noomix.toml conversion --corner tt``.

=================================  ===================  ==========================
Figure                             Value                Run
=================================  ===================  ==========================
size                               216.8 x 157.35 um    mixer_core signoff run
area (``mixer_core.area_um2``)     34113 um2            mixer_core signoff run
DRC (kit KLayout deck)             0 errors             mixer_core signoff run
LVS                                match                mixer_core signoff run
wiring (``mixer_core.wiring_fF``)  551 fF               mixer_core signoff run
=================================  ===================  ==========================

The core's row is the transconductance from the differential gm base voltage to the differential RF current into the quad emitter nodes at 5.8 GHz (``benches/core_gm.sp``). The testbench supplies the bias block, the off-core coils, a differential drive through 100 pF and an AC ground on each quad emitter node. It must be at least 13 mS.

=========  =====================  ==================
Corner     gm, extracted (mS)     tail current (mA)
=========  =====================  ==================
tt         18.68                  5.88
ss_hot     18.33                  6.40
ss_cold    18.42                  4.15
ff_cold    18.90                  5.25
=========  =====================  ==================

The conversion bench at tt gives the figures below, once with the core's schematic (``--schematic``, single-emitter instances and no wire loads) and once with the extracted core. The extracted wiring costs 0.44 dB of gain.

================  ===========  ============
Figure            Schematic    Extracted
================  ===========  ============
conversion gain   19.19 dB     18.75 dB
compression       -0.169 dB    -0.158 dB
supply current    19.09 mA     19.09 mA
================  ===========  ============

The extracted figures at the other corners, and the other rows of the macro, come from the full ``signoff run signoff/noomix.toml``, which was not run with the drawn core here.

Planted fault
-------------

``tests/faults/quad_bases_swapped.patch`` takes the upper quad row's base tracks in the wrong order, so each of its units is driven by the other LO phase. It is a ``[[fault]]`` of ``signoff/mixer_core.toml`` built with ``make layout``, and LVS catches it.
