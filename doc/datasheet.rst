noomix datasheet
================

noomix is a 5.8 GHz mixer-first downconverter hard macro for a short-range ISM receiver on IHP SG13G2. Because it is the first stage of the receiver, it sets both gain and noise. A single-ended RF input is split by an LC balun into an inductively degenerated npn13G2 transconductor, whose collector current is AC-coupled through cap_cmim capacitors into the emitters of a switch quad. The quad runs on its own, smaller current, is switched by a buffered LO from its own balun, and drives an rppd/cap_cmim load with a 200 MHz corner and emitter followers. Static test-mode pins route an LO detector or the transconductor's tail monitor to the DCMON pin, so that a production tester can screen parts on DC readings alone.

Block diagram
-------------

The coils are lumped models with a Q of 10 and are placed outside the drawn core, mixer_core.

.. code-block:: text

               coils (Q = 10, off-core)                 core: mixer_core
   RF ──[rf_balun]──Cs──┬─ gm_pair ─┬─ D ── Lc ── VCC
     50 Ω → 200 Ω diff  │  Le   Le  └─Cc─┐
                        │   tail ─R_E ───┼──────────────┐ tail monitor
   LO ──[lo_balun]──┬─[lo_buffer]─Cq─┬─ quad ────┴─ if_load ─ EF ─┬─ IFP/IFN
        50 Ω → 400 Ω│                │                            │  2 kΩ ‖ 1 pF
                    └─[lo_detector]  │                            │
                           │      [bias]  PTAT and zero-TC currents, VCC-referenced levels
   TM[1:0] ─[tm_decode]─[tm_switch: level shifters + sg13_hv gates]── DCMON

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VCC
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - test-mode logic supply
   * - GND
     - supply
     - 0 V
     - ground
   * - RF
     - in
     - 50 Ω
     - RF input, 5.725 to 5.875 GHz
   * - LO
     - in
     - 50 Ω, -4 dBm
     - LO input
   * - IFP, IFN
     - out
     - about VCC - 1.9 V
     - differential IF
   * - TM1, TM0
     - in
     - VDD logic, static
     - test mode (see Test modes)
   * - DCMON
     - out
     - 0 to VCC
     - DC monitor, high impedance in modes 00 and 11 and with VDD absent

Absolute maximum ratings
------------------------

The ratings bound what the breakdown runs have shown at the highest supply and at both ends of the temperature range, and are not destruction limits. The RF and LO ratings are the levels of the ratings run (`make ratings`, doc/breakdown.rst), RF at -4 dBm with LO at -4 and -10 dBm. -4 dBm is at or above the input 1 dB compression point at every corner (-4.0 dBm at tt extracted on the earlier core, -5.35 to -5.76 dBm on the model of the present one).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Basis
   * - VCC
     - 3.6 V
     - highest supply of every bench
   * - VDD
     - 1.32 V
     - highest VDD of every bench (ff_cold)
   * - RF input power
     - -4 dBm
     - ratings run at 3.6 V, -40 and 125 C, tt, ss_cold and ff_cold
   * - LO input power
     - -4 dBm
     - ratings run, which also runs the LO at -10 dBm
   * - Temperature
     - -40 to 125 C
     - device temperature of the corners

The rows of the specification hold every npn13G2 to a peak Vce of 2.2 V with RF at -10 dBm, at 3.6 V and -40 C, and to at most 1 kΩ from base to bias node wherever Vce exceeds 1.5 V. At the rated levels the ratings run gave these figures (schematic of the core, ratings run).

.. list-table::
   :header-rows: 1

   * - Condition
     - Largest peak Vce
     - Largest base resistance above 1.5 V
   * - RF -4 dBm, LO -4 and -10 dBm, 3.6 V, -40 C
     - 1.998 V (ss_cold, quad)
     - 815 Ω (ss_cold, gm pair)
   * - RF -4 dBm, LO -4 and -10 dBm, 3.6 V, 125 C
     - 2.130 V (tt, quad)
     - not rated: 4.47 MΩ on the bias helper xqvf at ff_cold, and no figure at tt and ss_cold

The rating at 125 C is therefore incomplete. The bias helper xqvf stands 1.6 V from collector to emitter at 125 C behind a base held by a loop of megohms, and at ss_cold, 3.6 V and 125 C the operating point of the whole macro was not found, so the peak Vce there is unknown. Neither case depends on the RF level. The open-base breakdown of the npn13G2 is about 1.6 V. The quad collectors may stand above it only because every base is held by a low resistance, as the two npn13G2 rows require. The compression sweep drives RF up to 0 dBm at tt and ss_cold, above the rating, at 3.3 and 3.0 V, and no Vce was read in those runs.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - RF frequency
     - 5.725
     -
     - 5.875
     - GHz
   * - LO power
     -
     - -4
     -
     - dBm
   * - IF load per pin
     -
     - 2 kΩ ‖ 1 pF
     -
     -

The benches drive RF and LO from 50 Ω sources with RF at 5.81 GHz and LO at 5.79 GHz, drive TM1 and TM0 through 1 kΩ with 1 ns edges, and load DCMON with 1 MΩ ‖ 10 pF. They run at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VCC, VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V, 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.0 V, 1.08 V
     - 125 C
     - wcs
   * - ss_cold
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 3.6 V, 1.32 V
     - -40 C
     - bcs

Electrical characteristics
--------------------------

Typical is the tt figure of the first run below that holds one. Minimum and maximum are taken over every run inside the operating conditions, the four locked corners and the crossings of the ranges (ff_hot_low, ss_passives_bcs and ff_passives_wcs, doc/crossings.rst), each with its corner and run in parentheses. ss_cold is both a locked corner and a crossing. TM = 00 and RF is at -30 dBm unless a condition says otherwise. The label says whether mixer_core was simulated from its extraction or from its schematic. Every other cell is always simulated from its SPICE netlist, which is why signoff names every row "on the schematic". `make datasheet-data` writes the table to doc/data/characteristics.csv from the values.csv and the run folders of the runs listed after it, in doc/data/characteristic_runs.csv.

.. csv-table::
   :file: data/characteristics.csv
   :header-rows: 1
   :widths: 22 12 16 8 16 6 12 8

.. csv-table::
   :file: data/characteristic_runs.csv
   :header-rows: 1
   :widths: 14 50 22 14

The three runs above are on the schematic of the core with eight gm units per side, eight instances per quad device and three followers per side, and with the bias that followed those counts (wider PMOS line, cascodes and helper diodes, vb_quad 2.17 V below VCC), because the drawn core does not have them yet. Once the core is redrawn, `make datasheet-data` fills the table from the CI run and from `make crossings` in their place. In those runs the supply current reached 21.07 mA at ss_hot and 25.57 mA at ff_hot_low, where the specification's 21 mA applies at tt only, and power_order failed to find its operating point at tt and at ss_passives_bcs, so that bench gives no figure here.

The figures below come from runs that have no values.csv of their own, or are not taken over the corners.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 8 10 8 14 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Specification's limit
     - Label, run
   * - Conversion gain
     - tt
     -
     - 19.17
     -
     - dB
     - at least 15 at tt
     - schematic, cg schematic
   * - Input 1 dB compression point
     - tt and ss_cold only
     - -5.2 (ss_cold)
     - -4.0
     - not run
     - dBm
     -
     - extracted, p1db
   * - Input 1 dB compression point
     - four corners
     - -4.8 (ss_cold)
     - -4.0
     - -4.0 (ss_hot)
     - dBm
     -
     - model, model curve

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Run
     - Command
     - Notes
   * - cg schematic
     - ``signoff sim signoff/noomix.toml conversion --corner tt --schematic``
     - the core from its schematic, as quoted in the README
   * - p1db
     - ``make p1db``
     - nine RF levels from -30 to 0 dBm at tt and ss_cold
   * - s11 sweep
     - ``make s11-sweep``
     - nine tones from 5.6 to 6.0 GHz at the four corners
   * - CI run
     - ``bash .ci/run`` (``make check``)
     - the README's results, including the breakdown rows
   * - ratings
     - ``make ratings``
     - the breakdown command at RF -4 dBm, 3.6 V, -40 and 125 C (Absolute maximum ratings)
   * - monitor window
     - ``make monitor-window``
     - tail monitor at 27 C over five process and resistor corners, and 20 mismatch samples at tt
   * - core
     - ``signoff run signoff/mixer_core.toml``
     - DRC, LVS and extraction of mixer_core
   * - model curve
     - ``make model-curve``
     - the model bench at the four corners, then the model alone from -40 to 0 dBm and its .noise (doc/model.rst)

The noise figure is an estimate, because ngspice has no periodic noise analysis: the noise bench holds the quad in each of its two LO states and folds the RF band and its image to the IF (doc/noise.rst). It is referred to a 290 K source and keeps every generator that ngspice sums, including the _rbp generators that ngspice misplaces across the emitter resistance. Without them the estimate is 0.25 to 0.71 dB lower (doc/noise.rst). The model carries the estimate at each corner and adds nothing to it. The IF DC offset under mismatch is -49.7 mV at 3 sigma about a mean of -4.7 mV (20 samples at tt, extracted, CI run), which misses the specification's stretch row of 30 mV.

Typical performance
-------------------

Conversion gain at the four corners (corners run). The gain varies by 0.76 dB over the corners.

.. image:: conversion_corners.png

Conversion gain against RF input power at tt and ss_cold, the transistors (p1db run, extracted) as points and the Verilog-A model (model curve run) as lines. The input 1 dB compression point is -4.0 dBm at tt and -5.2 dBm at ss_cold, and the gain at -10 dBm is 0.16 dB and 0.25 dB below its small-signal value. Those points are from the core with two gm units per side. The model curve in doc/data/model_compression.csv is from the schematic of the present core (eight gm units per side), whose schematic gain at tt is 20.44 dB against 19.17 dB, and gives an input compression point of -5.50 dBm at tt and -5.76 dBm at ss_cold (model). The plot is redrawn once `make p1db` has been run on the present core.

.. image:: p1db.png

S11 from 5.6 to 6.0 GHz with the LO on at -4 dBm (s11 sweep run). Nine tones at -30 dBm each, 50 MHz apart and with Schroeder phases, drive the port at once, and each reflection is fitted at its own frequency with the LO and every tone's image about the LO in the fit. S11 rises with frequency at every corner. The worst figure of each corner is at 6.0 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst S11, 5.6 to 6.0 GHz
     - S11 at 5.8 GHz, sweep
     - S11 at 5.8 GHz, s11 bench (corners run)
   * - tt
     - -18.42 dB at 6.0 GHz
     - -19.69 dB
     - -19.60 dB
   * - ss_hot
     - -18.52 dB at 6.0 GHz
     - -19.25 dB
     - -19.21 dB
   * - ss_cold
     - -18.59 dB at 6.0 GHz
     - -19.47 dB
     - -19.37 dB
   * - ff_cold
     - -18.20 dB at 6.0 GHz
     - -19.34 dB
     - -19.22 dB

The sweep and the three-tone s11 bench agree within 0.12 dB at 5.8 GHz. One corner of the sweep takes about 91 CPU seconds.

.. image:: s11_sweep.png

The plots are drawn by ``make plots`` (doc/plots.py) from the CSV files under doc/data, which ``make plot-data`` writes from the run folders, except doc/data/model_compression.csv, which ``make model-curve`` writes. The first line of each CSV names the command and run that made it and its label.

Test modes
----------

TM1 and TM0 are static inputs in the VDD domain. The decoder asserts at most one select, and each select reaches its sg13_hv transmission gate through a level shifter whose pulled-up state is off, so DCMON is high impedance in modes 00 and 11 and whenever VDD is absent.

.. list-table::
   :header-rows: 1

   * - TM1 TM0
     - Mode
     - DCMON carries
   * - 00
     - normal
     - nothing (both gates off, detector sink off)
   * - 01
     - LO detector
     - the peak of the LO balun secondary less one Vbe, held on 1.95 pF
   * - 10
     - tail monitor
     - the gm tail current times its rsil sense resistor (4.4 Ω)
   * - 11
     - reserved
     - nothing, as in 00

The readings below are those a tester should expect at 27 C with DCMON loaded by 1 MΩ ‖ 10 pF, as in the benches.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - Reading at tt
     - Limit
     - Label, run
   * - 01
     - LO at -4 dBm
     - 1.645 V
     -
     - extracted, corners
   * - 01
     - LO at -10 dBm
     - 1.525 V
     -
     - extracted, corners
   * - 01
     - step between the two
     - 119.9 mV
     - at least 50 mV (the specification's)
     - extracted, corners
   * - 10
     - LO off
     - 26.0 mV
     - 16.9 to 35.0 mV at 27 C
     - extracted, corners and monitor window
   * - 00
     - VDD at 0 V, LO on
     - 0.00077 µA leakage (worst corner)
     - under 1 µA
     - extracted, CI run (power_order)

The tail monitor window holds the 27 C readings of five process and resistor corners (24.8 to 27.0 mV) with three sigmas of mismatch (2.65 mV at tt). A dead or misrouted gate reads 0 V, or the 150 mV of the whole emitter drop, and falls far outside it. With one of the two tail emitter resistor strips open the reading is 16.1 mV at tt, just under the window. The window applies at 27 C only, because the tail is PTAT and the sense resistor has its own temperature coefficient. At their own temperatures the corners read 16.17 mV (ss_cold, -40 C), 16.38 mV (ff_cold, -40 C) and 41.08 mV (ss_hot, 125 C). At every corner the reading is within 0.5 % of the simulated tail current times the sense resistor.

In mode 01 the reading moves with the LO level and the corner (1.30 to 1.91 V at LO -4 dBm over the four corners). No tester window is set for it, and the reading with the LO off was not simulated.

Layout
------

The drawn core, mixer_core, contains the gm pair with its tail sink and level-shift diodes, the coupling capacitors, the common-centroid switch quad with its sinks, and the IF load with its followers. It measures 216.8 x 157.35 µm (34113 µm²), passes DRC with the kit's KLayout deck and LVS, and adds 551 fF of extracted wiring (core run). The coils, baluns, LO buffer, detector, bias and test-mode switch have no layout yet.

.. image:: mixer_core.png

The test-mode decoder tm_decode is placed and routed on sg13g2 standard cells by the kit's stock OpenROAD flow, with no routing violation and 1.432 ns of setup and 0.160 ns of hold slack at the slow and fast corners with a 5 % derate (CI run, flow; doc/flow.rst).

.. image:: tm_decode.png
