Bias
====

Design
------

The bias block contains a self-biased PTAT core, a zero-TC current, three VCC-referenced base levels and the reference nodes of every sink in the macro. The core is a delta-Vbe pair (npn13G2 Nx = 1 against Nx = 8, 50 uA per side) with a 1.08 kΩ rppd emitter resistor, an sg13_hv PMOS mirror on top and sg13_hv NMOS cascodes that hold the Nx = 8 device near 0.7 V Vce at any supply. PMOS copies of the core current feed the other cells.

The zero-TC current is 39 % PTAT plus 61 % Vbe/R from a Vbe-over-R cell of 12.3 kΩ. vb_ptat and vb_ztc are the bases of reference npns at a third and a half of the unit current, whose emitter resistors add VT ln 3 and VT ln 2 so that a sink of unit density copies them. Each has an npn beta helper whose collector sits one NMOS Vgs below VCC. vg_sink is a diode-connected half-unit sg13_hv NMOS at 125 uA.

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

The npns above 1.5 V (the Vbe-over-R cell and the two reference devices) have their bases on follower-driven nodes. The ss and ff process corners were not run in this bench.

A unit-density sink copies vb_ztc at 0.6 mA per emitter (Nx = 1) with 100 mV across its emitter resistor. The reference xqz runs at half of that with VT ln 2 more across its own resistor.

Loop stability
--------------

Loop gain was measured in the block bench with tt models by breaking each loop at the reference base (1 MH in series, 1 F to the AC source).

.. list-table::
   :header-rows: 1

   * - Loop
     - 3.3 V, 27 C
     - 3.6 V, -40 C
     - 3.0 V, 125 C
   * - PTAT core, DC loop gain (positive)
     - 0.34
     - 0.35
     - 0.26
   * - Vbe/R cell, phase margin (deg)
     - 55.6
     - 56.0
     - 56.7
   * - PTAT reference, phase margin (deg)
     - 61.8
     - 60.9
     - 70.7
   * - zero-TC reference, phase margin (deg)
     - 64.6
     - 64.1
     - 66.5

The core loop gain never rises above its DC value. The three reference loops cross unity between 5 and 27 GHz, where the device parasitics set the phase, so these margins are only indicative.

Known limits
------------

- vb_quad tracks VCC - 2.42 V + Vbe only to 40 to 80 mV over temperature, because its two diodes run at 20 uA and their Vbe differs from the follower's.
- The zero-TC reference runs at 0.3 mA rather than the unit's 0.6 mA, which leaves about ±3 % of temperature drift in the quad current.
- The reference devices xqv, xqp and xqz reach 1.73 V Vce at 3.6 V and -40 C, above the 1.5 V at which the base resistance limit applies, and their bases see several kΩ when lifted. The cascoded version is described in the design notes (Reference cascodes) and is not in this netlist.
