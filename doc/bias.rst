Bias
====

Design
------

The bias block contains a self-biased PTAT core, a zero-TC current, three VCC-referenced base levels and the reference nodes of every sink in the macro. The core is a delta-Vbe pair (npn13G2 Nx = 1 against Nx = 8, 50 uA per side) with a 1.08 kΩ rppd emitter resistor, an sg13_hv PMOS mirror on top and sg13_hv NMOS cascodes that hold the Nx = 8 device near 0.7 V Vce at any supply. PMOS copies of the core current feed the other cells.

The zero-TC current is 39 % PTAT plus 61 % Vbe/R from a Vbe-over-R cell of 12.3 kΩ. vb_ptat and vb_ztc are the bases of reference npns at a third and a half of the unit current, whose emitter resistors add VT ln 3 and VT ln 2 so that a sink of unit density copies them. Each has an npn beta helper whose collector sits one NMOS Vgs below VCC. A resistor in each reference collector (20 kΩ for xqv, 1.8 kΩ for xqp, 1.5 kΩ for xqz) drops about 0.45 V, so the reference devices stay under 1.5 V Vce, and a cap_cmim on each collector node (0.8, 1.0 and 1.7 pF) sets the loop's dominant pole. vg_sink is a diode-connected half-unit sg13_hv NMOS at 125 uA.

vb_gm and vb_lo are a PTAT drop from VCC buffered by an npn follower at 0.35 mA on an sg13_hv NMOS sink. vb_quad is a node 2.42 V below VCC, set by the zero-TC current in an rppd, two diodes above it and a 0.35 mA follower with a diode in its collector.

Outputs
-------

Block bench benches/blocks/bias.sp, schematic, tt models, with the real next stages as loads.

.. list-table::
   :header-rows: 1

   * - Output
     - 3.3 V, 27 C
     - 3.6 V, -40 C
     - 3.6 V, 125 C
     - 3.0 V, -40 C
     - 3.0 V, 125 C
   * - VCC - vb_gm (V)
     - 1.334
     - 1.283
     - 1.426
     - 1.270
     - 1.388
   * - VCC - vb_lo (V)
     - 1.128
     - 1.119
     - 1.152
     - 1.111
     - 1.128
   * - VCC - vb_quad (V)
     - 1.596
     - 1.467
     - 1.838
     - 1.432
     - 1.759
   * - gm tail (mA)
     - 5.98
     - 4.61
     - 8.06
     - 4.57
     - 7.58
   * - quad sink, each (mA)
     - 1.769
     - 1.762
     - 1.778
     - 1.752
     - 1.725
   * - sink unit (uA)
     - 250
     - 195
     - 330
     - 194
     - 316
   * - bias current (mA)
     - 2.64
     - 2.20
     - 3.32
     - 2.17
     - 3.16
   * - highest bias npn Vce (V)
     - 1.61
     - 1.73
     - 1.44
     - 1.73
     - 1.44

The ss and ff process corners were not run in this bench. Vce of the reference devices, same bench:

.. list-table::
   :header-rows: 1

   * - Device
     - 3.3 V, 27 C
     - 3.6 V, -40 C
     - 3.6 V, 125 C
     - 3.0 V, -40 C
     - 3.0 V, 125 C
   * - xqv (V)
     - 1.02
     - 1.27
     - 0.63
     - 1.27
     - 0.65
   * - xqp (V)
     - 1.17
     - 1.38
     - 0.85
     - 1.38
     - 0.88
   * - xqz (V)
     - 1.16
     - 1.29
     - 0.96
     - 1.29
     - 0.97

The beta helper xqpf keeps only 0.21 V Vce at 3.0 V and 125 C, because its collector hangs one NMOS Vgs below VCC.

A unit-density sink copies vb_ztc at 0.6 mA per emitter (Nx = 1) with 100 mV across its emitter resistor. The reference xqz runs at half of that with VT ln 2 more across its own resistor.

Loop stability
--------------

Loop gain is measured by benches/blocks/bias_loops.py (`make bias-loops`), which breaks each loop at a reference base with 1 MH in series and drives it through 1 F, in the block bench with tt models.

.. list-table::
   :header-rows: 1

   * - Loop
     - 3.3 V, 27 C
     - 3.6 V, -40 C
     - 3.0 V, 125 C
     - 3.0 V, -40 C
     - 3.6 V, 125 C
   * - PTAT core, DC loop gain (positive)
     - 0.34
     - 0.35
     - 0.26
     - 0.34
     - 0.34
   * - Vbe/R cell, phase margin (deg)
     - 79.9
     - 79.6
     - 79.9
     - 80.2
     - 79.9
   * - PTAT reference, phase margin (deg)
     - 89.3
     - 89.2
     - 90.7
     - 89.4
     - 89.3
   * - zero-TC reference, phase margin (deg)
     - 89.0
     - 88.9
     - 89.1
     - 89.0
     - 88.9

The reference loops cross unity between 150 and 180 MHz. Below about 1 MHz the HBT self-heating turns the phase of the broken loop round in some runs, so the margin is read from the absolute phase at the crossing. The core loop gain never rises above its DC value.

Known limits
------------

- vb_quad tracks VCC - 2.42 V + Vbe only to 40 to 80 mV over temperature, because its two diodes run at 20 uA and their Vbe differs from the follower's.
- The zero-TC reference runs at 0.3 mA rather than the unit's 0.6 mA, which leaves about ±3 % of temperature drift in the quad current.
