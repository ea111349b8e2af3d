Test-mode logic flow
====================

``tm_decode`` (``rtl/tm_decode.sv``) decodes the static test-mode pins into the two selects of ``tm_switch``. It is purely combinational. The ngspice benches use the netlist that ``make rtl`` synthesises, and the Icarus testbench checks the RTL. The same RTL is also placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2), which shows that the logic routes cleanly on the sg13g2 cells and meets its timing at the slow and fast corners.

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
tm[1:0]     in         test mode, from the TM1 and TM0 pins
sel_det     out        asserted for tm = 01, LO detector to DCMON
sel_tail    out        asserted for tm = 10, tail monitor to DCMON
==========  =========  ==================================================

Running the flow
----------------

``make flow`` runs ``scripts/flow.sh``. The script calls the flow's own Makefile in ``$FLOW_HOME`` with ``flow/config.mk`` as the design configuration and ``build/flow`` as the work folder, for the targets ``route`` and ``finish``. Every output is written under ``build/flow``, and the flow's console output goes to ``build/flow/flow.log``. Make reuses an up-to-date build, so a second run only reads the figures. The flow's Makefile does not track its design configuration, so the script clears ``build/flow`` whenever ``flow/config.mk`` differs from the copy kept there. TMPDIR is set to /tmp because Yosys's ABC hangs under a long temporary path. NUM_CORES is taken from the environment and defaults to 2. OR_SEED is fixed at 42.

The script ends with ``python3 -m noomix.flow``, which prints three figures from the flow's metrics in ``build/flow/logs/ihp-sg13g2/tm_decode/base``.

==================  ==================================  ==============
Figure              Metric                              File
==================  ==================================  ==============
route_violations    detailedroute__route__drc_errors    5_2_route.json
setup_slack_ns      finish__timing__setup__ws           6_report.json
hold_slack_ns       finish__timing__hold__ws            6_report.json
==================  ==================================  ==============

The slacks are in ns, the time unit of the platform's Liberty files. The command exits non-zero when the flow fails, when a file or a metric is missing, or when a value is not a finite number. A slack of 1e20 ns or more is refused too, because OpenSTA reports 1e30 when no path is timed. The bench ``flow`` in ``signoff/noomix.toml`` runs ``make -s flow``, and the specification's rows flow_routing, flow_setup and flow_hold judge its figures.

Synthesis reads the RTL through read_slang (SYNTH_HDL_FRONTEND = slang), as ``make rtl`` does, and maps onto the typical library (1.2 V, 25 C).

Constraints
-----------

The decoder is timed from its input ports to its output ports against a virtual clock, ``vclk``, which has no source pin. TM is static during a screen, so the clock stands for a 100 MHz tester vector, which is faster than any screen steps TM. ``flow/constraint.sdc`` divides the vector as follows.

=====================  ====================  ==========================================================
Constraint             Value                 Reason
=====================  ====================  ==========================================================
vclk period            10 ns                 100 MHz tester vector
input delay, max       3 ns                  tester edge placement, the TM pads and the wire to the macro pins
input delay, min       0 ns                  the tester may move TM at the vector edge itself
output delay, max      5 ns                  left to the level shifters of ``tm_switch``
output delay, min      0 ns                  ``tm_switch`` holds no state, so it asks no hold time
output load            30 fF                 one sg13_hv_nmos gate (10 um by 0.45 um) and its wire
input drive            sg13g2_buf_1          the weakest buffer, for whatever drives the TM pins
=====================  ====================  ==========================================================

This leaves 2 ns of the vector to the decoder. With both minimum delays at zero, the hold check compares the fastest path's own delay with zero. The flow warns that the virtual clock cannot be propagated (STA-0450), which is expected for a clock without a source pin.

Corners and derate
------------------

CORNERS = slow fast makes every stage after synthesis time two corners at once.

======  ================================  =======  ========
Corner  Liberty                           Supply   Junction
======  ================================  =======  ========
slow    sg13g2_stdcell_slow_1p08V_125C    1.08 V   125 C
fast    sg13g2_stdcell_fast_1p32V_m40C    1.32 V   -40 C
======  ================================  =======  ========

The flow has no variable for a derate. The SDC therefore sets ``set_timing_derate -early 0.95`` and ``set_timing_derate -late 1.05``, and every stage carries both lines in the SDC that it writes. HOLD_SLACK_MARGIN is 0.05 ns, so hold repair aims 50 ps above zero.

Floorplan
---------

The die is 110 x 110 um with a 70 x 70 um core, far more than the logic needs. The platform's power grid places TopMetal1 straps at a 75.6 um pitch with a 13.6 um offset, and it stops with PDN-0185 on a narrower core (a 50 x 50 um core failed this way). The power ring lies between the core and the die edge. Only the fill cells sg13g2_fill_1 and sg13g2_fill_2 fill the rows, because the decap cells break the kit's Metal1 rule M1.b. Metal density fill (USE_FILL = 1) runs at the finish stage.

Results
-------

The figures were taken from the routed layout by ``signoff sim signoff/noomix.toml flow`` at commit 54a1b94 (2026-12-23), starting from an empty ``build/flow`` with NUM_CORES = 2.

=========================  ============================================================
Figure                     Value
=========================  ============================================================
route_violations           0 (2 after the first pass of detailed routing)
setup_slack_ns             1.432 ns (slow corner, tm[1] to sel_tail)
hold_slack_ns              0.160 ns (fast corner, tm[0] to sel_tail)
standard cells             6: 2 sg13g2_nor2b_1 and 4 sg13g2_buf_1 port buffers
cell area                  47.2 um2 (1.1 % of the core rows)
fill cells                 1228
die                        110 x 110 um (12100 um2)
core                       70 x 70 um (17 rows, 4472.5 um2)
wall time                  46 s (37 s user and 15 s system CPU)
=========================  ============================================================

A second run with an up-to-date build takes about 4 s. ``make flow-png`` draws the metal layers of ``6_final.gds`` to ``doc/tm_decode.png``.

.. image:: tm_decode.png
