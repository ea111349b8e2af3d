noomix datasheet
================

noomix is a 5.8 GHz mixer-first downconverter hard macro for a short-range ISM receiver on IHP SG13G2. Because it is the first stage of the receiver, it sets both gain and noise. A single-ended RF input is split by an LC balun into an inductively degenerated npn13G2 transconductor, whose collector current is AC-coupled through cap_cmim capacitors into the emitters of a switch quad. The quad runs on its own, smaller current, is switched by a buffered LO from its own balun, and drives an rppd/cap_cmim load with a 200 MHz corner and emitter followers. Static test-mode pins route an LO detector or the transconductor's tail monitor to the DCMON pin, so that a production tester can screen parts on DC readings alone.

Block diagram
-------------

The coils are lumped models with a Q of 10 and are placed outside the drawn core, mixer_core. Lm is the series L-match coil of each RF arm.

.. code-block:: text

               coils (Q = 10, off-core)                 core: mixer_core
   RF ──[rf_balun]─Cs─Lm─┬─ gm_pair ─┬─ D ── Lc ── VCC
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

The ratings bound what the breakdown runs have shown at the highest supply and at both ends of the temperature range, and are not destruction limits. The RF and LO ratings are the levels of the ratings run (`make ratings`, doc/breakdown.rst), RF at -4 dBm with LO at -4 and -10 dBm.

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

The rows of the specification hold every npn13G2 to a peak Vce of 2.2 V with RF at -10 dBm, at 3.6 V and -40 C, and to at most 1 kΩ from base to bias node wherever Vce exceeds 1.5 V. The ratings run holds the same bounds at the rated levels, and its figures are below (extracted core, ratings run). The open-base breakdown of the npn13G2 is about 1.6 V. The quad collectors may stand above it only because every base is held by a low resistance.

.. csv-table::
   :file: data/ratings.csv
   :header-rows: 1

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

Typical is the tt figure of the CI run. Minimum and maximum are taken over every run inside the operating conditions, the four locked corners of the CI run and the crossings of the ranges (ff_hot_low, ss_passives_bcs and ff_passives_wcs, doc/crossings.rst), each with its corner and run in parentheses. ss_cold is both a locked corner and a crossing. TM = 00 and RF is at -30 dBm unless a condition says otherwise. The label says whether mixer_core was simulated from its extraction or from its schematic. Extracted means the core extracted with capacitance only (c), which leaves out the resistance of the drawn wires. The S11 figures are those of the c extraction, and the typical and minimum S11 figures are not claimed for the core with its wire resistance. Every other cell is simulated from its SPICE netlist.

.. csv-table::
   :file: data/characteristics.csv
   :header-rows: 1
   :widths: 22 12 16 8 16 6 12 8

.. csv-table::
   :file: data/characteristic_runs.csv
   :header-rows: 1
   :widths: 14 50 22 14

The noise figure is an estimate, because ngspice has no periodic noise analysis: the noise bench holds the quad of the extracted core in each of its two LO states at the LO drive measured at its bases and folds the RF band and its image to the IF (doc/noise.rst). It is referred to a 290 K source and keeps every generator that ngspice sums, including the _rbp generators that ngspice misplaces across the emitter resistance, and leaves out the quad's switching noise. The model carries the estimate at each corner and adds nothing to it.

Input compression and S11 over frequency come from longer runs outside CI. The input 1 dB compression point is taken where the gain first falls 1 dB under its value at -30 dBm, linearly between the points of `make p1db` (transistors) and of `make model-curve` (model).

.. csv-table::
   :file: data/compression_points.csv
   :header-rows: 1

.. csv-table:: S11 over frequency (s11 sweep run, extracted, capacitance only)
   :file: data/s11_sweep_summary.csv
   :header-rows: 1

State of the tables: ``make datasheet`` was run on the present circuits from the CI run, ``make crossings``, ``make p1db``, ``make s11-sweep`` and ``make ratings``. The model curves of doc/data/model_compression.csv come from ``make model-curve`` on an earlier state of the circuits and were not rerun.

Every table of this datasheet is written by ``make datasheet`` from the CI run (``make check``), ``make crossings``, ``make p1db``, ``make s11-sweep`` and ``make ratings``, except doc/data/model_compression.csv, which ``make model-curve`` writes. Each table's run and finishing time are given here:

.. csv-table::
   :file: data/tables.csv
   :header-rows: 1
   :widths: 25 75

Typical performance
-------------------

Conversion gain at the four corners (CI run).

.. image:: conversion_corners.png

Conversion gain against RF input power at tt and ss_cold, the transistors (p1db run, extracted) as points and the Verilog-A model (model curve run) as lines.

.. image:: p1db.png

S11 from 5.6 to 6.0 GHz with the LO on at -4 dBm (s11 sweep run, extracted, capacitance only). Nine tones at -30 dBm each, 50 MHz apart and with Schroeder phases, drive the port at once, and each reflection is fitted at its own frequency with the LO and every tone's image about the LO in the fit.

.. image:: s11_sweep.png

The plots are drawn by ``make plots`` (doc/plots.py) from the CSV files under doc/data, which ``make plot-data`` writes from the run folders. The first line of each of those CSV files names the command and run that made it and its label.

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

The readings at DCMON in modes 01 and 10 are in the electrical characteristics, with DCMON loaded by 1 MΩ ‖ 10 pF as in the benches. A tester subtracts nothing in mode 10. The tail monitor reads the gm tail current times the rsil body, sensed at the body's edges by a four-wire connection. Its tester window at 27 C is set from the readings of `make monitor-window` over five process and resistor corners with three sigmas of mismatch. A dead or misrouted gate reads 0 V, or the whole emitter drop, and falls far outside it. The window applies at 27 C only, because the tail is PTAT and the sense resistor has its own temperature coefficient. In mode 01 the reading moves with the LO level and the corner, and no tester window is set for it.

Layout
------

The drawn core, mixer_core, contains the gm pair with its tail sink and level-shift diodes, the coupling capacitors, the common-centroid switch quad with its sinks, and the IF load with its followers. Its own configuration (signoff/mixer_core.toml) runs DRC with the kit's KLayout deck, LVS, an extraction with wire resistance and the core's rows (doc/layout.rst). The wide-line spaces Mn.e and Mn.f, which that deck does not flag, are measured by tests/test_spacing.py. The coils, baluns, LO buffer, detector, bias and test-mode switch have no layout yet.

.. csv-table::
   :file: data/mixer_core_layout.csv
   :header-rows: 1

.. csv-table::
   :file: data/core_rows.csv
   :header-rows: 1

.. image:: mixer_core.png

The test-mode decoder tm_decode is placed and routed on sg13g2 standard cells by the kit's stock OpenROAD flow, and its routing and slack at the slow and fast corners with a 5 % derate are rows of the CI run (doc/flow.rst).

.. image:: tm_decode.png
