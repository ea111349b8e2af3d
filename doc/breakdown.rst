Breakdown bench
===============

Design
------

The breakdown bench is the command ``python3 -m noomix.breakdown``. It gives
two figures for the rows vce_peak and base_resistance: ``vce_peak_v``, the
largest peak Vce of any npn13G2 in the macro, and ``rb_max_ohm``, the largest
DC resistance seen from the base of any npn13G2 whose peak Vce exceeds 1.5 V.

The bench lists every leaf cell of the macro in ``cell``, mixer_core first, so
signoff hands over the extracted netlist of a drawn cell and the schematic of
every other one in $SIGNOFF_NETLIST. The command adds the top level,
circuits/noomix.spice, itself. Every run uses the same testbench as the
conversion bench: 50 ohm RF and LO sources, TM = 00 through 1 kohm, and
2 kohm parallel to 1 pF on each IF pin.

The command runs ngspice in four steps, never more than two at a time.

1. The expanded netlist (``listing expand``) and the operating point. Every Q
   device whose model is the kit's ``npn13g2_nx_vbic`` is an npn13G2, and its
   first three nodes are the collector, base and emitter nets. The instance
   path comes from the model name, so the devices are found at any depth and
   in a flat extracted subcircuit. The per-instance ``.model`` lines of the
   listing are counted as well, and a device missing from either list stops
   the command.
2. One transient for each pair of RF and LO levels, by default RF at
   -10 dBm with LO at -4 dBm and at -10 dBm. Each device's peak Vce is the
   largest of the maxima of v(c) - v(e) over the window of every run.
3. One run for each device whose peak Vce exceeds 1.5 V, with its base
   lifted. The subcircuits on the device's path are copied with the base taken
   out to a new top-level port, which is held at the base net's voltage.
   Units in parallel, whose collector, base and emitter nets are the same and
   whose instances on the path have the same cells and parameters, leave the
   same circuit whichever of them is lifted, so the first of each group is
   lifted and its resistance is given to every unit of the group. The eight
   units of each quad device are one group.
4. The resistance is read from that run.

The levels are options of the command, ``--rf-dbm`` and ``--lo-dbm``, each a
list with commas between its levels. A negative level must be joined to its
option by ``=`` (``--lo-dbm=-4,-10``). The bench breakdown of
signoff/noomix.toml runs the default, RF at -10 dBm as the specification
sets it, and the bench ratings of sweeps/noomix.toml runs RF at -4 dBm with
LO at -4 and -10 dBm (Ratings below).

Base lift
---------

The base port is joined to its old net by a 1e12 H inductor and grounded by a
1e12 F capacitor. At DC the inductor is a short, so the operating point is the
unlifted one, and every node is seeded from step 1 with ``.nodeset``. A 1 A AC
current is injected into the base net at 1 mHz, where the inductor is an open
(6.3 Gohm) and the capacitor a short, so the base is held at its
operating-point voltage while the net is driven. The real part of v(base net)
is the resistance to the bias node, the bias node's own output resistance
included. Other devices whose bases share the net stay connected.

At 125 C the operating point of the lifted circuit sometimes fails in the
HBT self-heating (the temperature limit function receives NaN), seeded or not,
and on a different quad device from one run to the next. A lift that fails
is therefore run again, seeded, with gmin at 1e-11 S and then at 1e-10 S (100
and 10 Gohm on every junction, against the default 1 Tohm). At ff_cold and
125 C this converged the lifts of two quad units that had failed seeded and
unseeded; both read 680.6 ohm. At a base net
held by a bias loop the self-heating can leave a small negative real part
(-0.015 ohm on the LO buffer tail at ff_cold and -40 C), so the resistance is
the magnitude of the real part. A reactive answer, with an imaginary part over
a thousandth of the real one, fails.

A lifted run that fails twice, a missing value, an imaginary part above 0.1 % of
the real part, or a resistance that is not positive stops the command with a
non-zero exit and names every device concerned. The table of the devices is
then written to the error stream.

Two simpler forms of the lift failed. A DC source on the base with a new
operating point has no solution inside the bias references, where the held
base opens a high-gain loop, and gmin and source stepping fail for it even
from a seeded start. ngspice 45 crashes in ``tf`` once any ``.nodeset`` is
given, so the resistance is read from the AC run. On xqv at 3.6 V and -40 C,
a DC lift with the base current still drawn from the net gave 8445.2 ohm and
the AC lift 8445.3 ohm.

Settling and window
-------------------

RF and LO differ by 20 MHz, so one 50 ns IF period sweeps every RF phase
against every LO peak. The bench settles for 20 ns and takes the peak over
the next 50 ns, at a 4 ps maximum step.

The length was chosen from one run of 200 ns at tt, 3.6 V and -40 C on the
schematic, with each device's peak taken over several windows of the same
run.

.. list-table::
   :header-rows: 1

   * - Window
     - Largest peak Vce
     - Largest change of any device's peak
   * - 100 to 200 ns (reference)
     - 1.9756 V
     - (reference)
   * - 50 to 100 ns
     - 1.9750 V
     - 1.04 mV
   * - 20 to 70 ns
     - 1.9758 V
     - 1.26 mV
   * - 10 to 60 ns
     - 1.9758 V
     - 1.26 mV

A 50 ns window taken after 100 ns differs from the reference by 1.28 mV as
well, so this spread comes from the time step, not the settling. The two
200 ns transients took 262 CPU seconds together.

Ratings
-------

The datasheet's absolute maximum ratings come from `make ratings`, which
runs the bench ratings of sweeps/noomix.toml (RF at -4 dBm, the level of the
input 1 dB compression point at tt, and LO at -4 and -10 dBm) at tt, ss_cold
and ff_cold, each at 3.6 V and at -40 and 125 C. ``RATINGS_FLAGS=--schematic``
runs the core from its schematic. Its rows ratings_vce_peak and
ratings_base_resistance hold the run to 2.2 V and 1 kohm, the specification's
limits at -10 dBm, so that a rating above them is seen as unmet.

One run of ``make ratings RATINGS_FLAGS=--schematic`` (``signoff sim
sweeps/noomix.toml ratings -j 1 --schematic``), on the schematic of the core
with eight gm units per side, eight instances per quad device and three
followers per side, and with the bias of the redrawn core's device list
(wider PMOS line, cascodes and helper diodes, vb_quad 2.17 V below VCC), gave
these figures. It took 15 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest peak Vce at -40 C
     - Largest Rb at -40 C
     - Largest peak Vce at 125 C
     - Largest Rb at 125 C
   * - tt
     - 1.983 V (quad xqa2)
     - 746 ohm (gm xq2)
     - 2.130 V (quad xqb1), from the error table
     - no figure: the lift of xbias.xqvf (1.606 V) gave -6.54 Mohm +6.8 kohm j
   * - ss_cold
     - 1.998 V (quad xqb1)
     - 815 ohm (gm xq2)
     - no figure: the operating point failed
     - no figure
   * - ff_cold
     - 1.966 V (quad xqa2)
     - 674 ohm (gm xq1)
     - 2.102 V (quad xqb2)
     - 4.47 Mohm (xbias.xqvf, 1.637 V)

Every figure that was read holds 2.2 V with RF at -4 dBm. Two faults of the
bias stop the run short of a rating at 125 C, and neither depends on the RF
or LO level, so the breakdown bench of signoff/noomix.toml meets them as
well with this schematic.

- At 125 C the bias helper xqvf stands 1.61 to 1.64 V from collector to
  emitter, above the 1.5 V at which the specification asks for a base
  resistance, and its base is held by a loop whose lift reads megohms
  (4.47 Mohm at ff_cold, and -6.54 Mohm with a reactive part at tt, which
  the command refuses).
- At ss_cold, 3.6 V and 125 C the command's first operating point (``op``,
  before any transient) fails in the HBT self-heating of xbias.xq1, through
  gmin and source stepping and then the transient operating point (timestep
  too small). With the previous bias the same operating point failed with
  gmin at 1e-11 S as well.

The breakdown bench of signoff/noomix.toml, run the same way (``signoff sim
signoff/noomix.toml breakdown -j 1 --schematic``, RF at -10 dBm), gave 1.692,
1.723 and 1.726 V at tt, ss_cold and ff_cold at -40 C, and failed at 125 C
exactly as above: the xqvf lift at tt, the operating point at ss_cold, and
4.47 Mohm on xqvf at ff_cold, so the row base_resistance fails with this
bias.

An earlier run of the same target, with the bias of the previous device
list, put the quad at 2.22 to 2.24 V at -40 C and 2.43 to 2.46 V at 125 C,
over 2.2 V at every corner, and failed at ss_cold and 125 C in the same way.

Results
-------

Schematic, 3.6 V, one ``signoff sim`` run for each corner. At -40 C the command
fails on the bias references, so the -40 C figures are taken from its error
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest peak Vce at -40 C
     - Largest Rb at -40 C
     - Largest peak Vce at 125 C
     - Largest Rb at 125 C
   * - tt
     - 1.976 V (quad xqb1)
     - xqp -3764 ohm, xqv 8445 ohm
     - 2.175 V (quad xqb1)
     - 774 ohm (gm xq1)
   * - ss_cold
     - 1.989 V (quad xqb2)
     - xqz -361 ohm, xqp 9871 ohm, xqv 8801 ohm
     - 2.199 V (quad xqb2)
     - 857 ohm (gm xq1)
   * - ff_cold
     - 1.959 V (quad xqb1)
     - xqp -482 ohm, xqv 11762 ohm
     - 2.150 V (quad xqb1)
     - 695 ohm (gm xq1)

The bias references xqp, xqv and xqz stand 1.66 to 1.74 V from collector to
emitter, and with the base held the follower loop around each reference gives
a negative or a high resistance. Every other lifted device is under 860 ohm.
The quad comes within 2 mV of 2.2 V at ss_cold and 125 C, where the
specification sets no limit. One run of the command takes 90 to 145 CPU
seconds at 125 C.

Tests
-----

tests/test_breakdown.py runs the command on tests/cases/breakdown_known.spice,
where two npn13G2 with their bases held off have their emitters on the LO and
RF pins and their collectors on VCC. Their peak Vce is then 3.6 V plus the
open-circuit source amplitude (0.399 V and 0.200 V), and their base
resistances are 500 ohm and 2 kohm, the larger one on the device with the
lower Vce. A third device under 1.5 V has 100 kohm at its base and must not
be lifted. The same circuit run with RF at -10 and -4 dBm must give the RF
device 3.6 V plus 0.399 V.

tests/cases/breakdown_lo_low.spice is an LO detector: an npn13G2 whose base
is biased at 0.48 V through 1.6 kohm, with the LO coupled in through 2 pF,
and whose collector hangs from VCC through 10 kohm. At LO -10 dBm it barely
conducts and its peak Vce is 3.598 V. At -4 dBm its rectified current pulls
the collector to about 2.5 V. The test expects 3.6 V within 5 mV, so a
command that kept only the first LO level fails it.

tests/cases/breakdown_parallel.spice holds two units in parallel and a
device of twice their size on the same nets. The command must lift twice,
once for the pair and once for the larger device, and give every device the
500 ohm of the shared base resistor.
