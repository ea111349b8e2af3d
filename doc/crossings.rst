Crossings of the ranges
=======================

The locked corners pair slow devices with high resistors and fast devices with low ones. `make crossings` runs the shortest bench of each block once at the other crossings that the specification's ranges allow, on the whole macro with the extracted core. Slow and cold is the locked ss_cold corner (ss, 3.0 V, -40 C, wcs), run again here. The corners are defined in sweeps/noomix.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VCC, temperature
     - Resistors and capacitors
     - HBT
   * - ss_cold
     - ss
     - 3.0 V, -40 C
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V, 125 C
     - bcs
     - bcs
   * - ss_passives_bcs
     - ss
     - 3.3 V, 27 C
     - bcs
     - wcs
   * - ff_passives_wcs
     - ff
     - 3.3 V, 27 C
     - wcs
     - bcs

Results of `make crossings` on the present circuits (L-match, core redrawn for capacitance, LO buffer retuned, pair of 2 against 16 units, reltol 1e-3), whole macro with the core extracted with capacitance only (c). Every row holds at every crossing except the supply current, whose limit applies at typical only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
     - Limit
   * - conversion gain (dB)
     - 19.71
     - 18.91
     - 18.59
     - 20.10
     - at least 12
   * - compression at -10 dBm (dB)
     - -0.33
     - -0.23
     - -0.24
     - -0.31
     - within 1
   * - S11 at 5.725, 5.8, 5.875 GHz (dB)
     - -24.9, -25.0, -24.6
     - -31.1, -31.0, -32.3
     - -35.3, -35.9, -38.7
     - -21.9, -21.6, -21.5
     - at most -15 (s11_match), -10 (locked)
   * - LO swing per side at the quad bases (V)
     - 0.215
     - 0.398
     - 0.302
     - 0.282
     - at least 0.2
   * - supply current, TM = 00 (mA)
     - 15.55
     - 23.11
     - 20.59
     - 17.94
     - 21 at tt only
   * - detector step (mV)
     - 130.0
     - 117.6
     - 122.0
     - 129.1
     - at least 50
   * - start_ratio
     - 1
     - 1
     - 1
     - 1
     - 0.95 to 1.05
   * - DCMON leakage, VDD at 0 V (µA)
     - 5.5e-05
     - 0.0016
     - 6.7e-05
     - 5.1e-05
     - under 1
   * - detector sink, VDD at 0 V (µA)
     - 9.5e-13
     - 1.1e-05
     - 1.9e-09
     - 2.1e-08
     - under 1
   * - tail monitor error (%)
     - 0.12
     - 0.12
     - 0.25
     - 0.07
     - within 5
   * - tail monitor error, tail changed (%)
     - 0.11
     - 0.11
     - 0.23
     - 0.06
     - within 5
   * - tail fall under the change (%)
     - 21.2
     - 32.3
     - 31.7
     - 22.0
     - at least 10

The supply current reaches 23.1 mA at ff_hot_low and 20.6 mA at ss_passives_bcs, neither a corner of the supply current row, which the specification sets at typical, 3.3 V and 27 C (19.16 mA in the CI run). No block stopped working at a crossing, so no case was added as a row.

Earlier run
-----------

The results below are of an earlier `make crossings` run, on the earlier drawn core with the first bias, kept for comparison.

Results of that earlier run (extracted core). Every row holds at every crossing except the supply current, whose limit applies at typical only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
     - Limit
   * - conversion gain (dB)
     - 18.45
     - 18.61
     - 17.78
     - 19.54
     - at least 12
   * - compression at -10 dBm (dB)
     - -0.25
     - -0.14
     - -0.13
     - -0.20
     - within 1
   * - S11 at 5.725, 5.8, 5.875 GHz (dB)
     - -19.7, -19.4, -19.1
     - -20.6, -20.1, -19.7
     - -21.2, -20.5, -20.0
     - -18.7, -18.3, -17.9
     - at most -10
   * - supply current, TM = 00 (mA)
     - 14.44
     - 23.77
     - 20.44
     - 17.79
     - 21 at tt only
   * - detector step (mV)
     - 129.3
     - 118.3
     - 122.6
     - 128.2
     - at least 50
   * - start_ratio
     - 1.000
     - 1.000
     - 0.99992
     - 0.999998
     - 0.95 to 1.05
   * - DCMON leakage, VDD at 0 V (µA)
     - 0.00058
     - 0.00082
     - 0.00047
     - 0.00077
     - under 1
   * - detector sink, VDD at 0 V (µA)
     - 9.5e-13
     - 1.1e-5
     - 1.9e-9
     - 2.1e-8
     - under 1
   * - tail monitor error (%)
     - 0.12
     - 0.13
     - 0.25
     - 0.06
     - within 5
   * - tail monitor error, tail changed (%)
     - 0.11
     - 0.11
     - 0.23
     - 0.06
     - within 5
   * - tail fall under the change (%)
     - 22.4
     - 29.6
     - 33.0
     - 22.7
     - at least 10

The supply current reaches 23.8 mA at ff_hot_low, because the PTAT tail grows with temperature and the fast HBTs draw more base current, and 20.4 mA at ss_passives_bcs, where the low rppd raises every bias current. Neither is a corner of the supply current row, which the specification sets at typical, 3.3 V and 27 C (19.03 mA). No block stopped working at a crossing, so no case was added as a row.

The quad sinks' room at 3.0 V and 125 C, reasoned at 0.37 V in the review of the first landing, was not read directly. The runs at 3.0 V and 125 C show no sign of a sink in saturation: 18.21 dB and -0.17 dB at the locked ss_hot corner, 18.61 dB and -0.14 dB at ff_hot_low.

Eight-unit core, schematic (earlier)
------------------------------------

The same benches were run once more on the schematic of the core with eight gm units per side, eight instances per quad device and three followers per side, with the bias that followed those counts, because the drawn core does not have them yet (`signoff sim sweeps/noomix.toml conversion s11 detector startup tail_monitor power_order --corner ss_cold,ff_hot_low,ss_passives_bcs,ff_passives_wcs --samples 0 --schematic -j 2`). The datasheet's characteristics take their minimum and maximum over this run and the four locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
     - Limit
   * - conversion gain (dB)
     - 20.41
     - 20.24
     - 19.69
     - 21.04
     - at least 12
   * - compression at -10 dBm (dB)
     - -0.36
     - -0.16
     - -0.18
     - -0.26
     - within 1
   * - S11 at 5.8 GHz (dB)
     - -20.6
     - -19.2
     - -22.3
     - -17.6
     - at most -10
   * - supply current, TM = 00 (mA)
     - 14.86
     - 25.57
     - 21.23
     - 18.25
     - 21 at tt only
   * - detector step (mV)
     - 129.0
     - 118.3
     - 123.0
     - 128.0
     - at least 50
   * - start_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
   * - DCMON leakage, VDD at 0 V (µA)
     - 0.00075
     - 0.00063
     - no figure
     - 0.00087
     - under 1
   * - tail monitor error (%)
     - 0.12
     - 0.13
     - 0.25
     - 0.07
     - within 5

At ss_passives_bcs the power_order bench found no operating point (timestep too small in xbias.xq1 at the first time point), as it did at tt in the four-corner run, so that row has no figure there. The supply current rises to 25.57 mA at ff_hot_low and 21.23 mA at ss_passives_bcs, against 23.77 and 20.44 mA on the earlier core.
