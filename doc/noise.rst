Noise figure
============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the SSB noise figure of the switching mixer is an estimate from .noise with the quad frozen at its LO extremes. The noise bench is a command (``python3 -m noomix.noise_bench``) that runs the whole macro with the drawn core from its extraction, measures the LO drive at the quad bases, and then holds the quad in each of its two states in turn at that drive. Every figure is referred to a 290 K source. The stretch row nf_ssb reads its nf_ssb_db at tt, which keeps every noise generator that ngspice sums.

Frozen macro
------------

The bench copies the macro (circuits/noomix.spice) and the extracted mixer_core as noomix_probed and mixer_core_probed, with the quad base nets bp and bn, the quad collector nets op and on, and vb_quad brought out as ports (``expose`` in noomix/netlist.py). Everything else is the netlist that the other benches simulate: the extracted core with its wiring, the coils, the baluns, the LO buffer and detector, the bias and the test switch. RF comes from a 50 Ω source, the LO input is terminated in 50 Ω with the LO off, TM is 00, the IF outputs see 2 kΩ ‖ 1 pF per side and DCMON 1 MΩ ‖ 10 pF.

The hold voltage is measured first, at the corner of the run. A 30 ns transient of the same macro with the LO at -4 dBm and the RF idle is fitted at 5.79 GHz over its last 10 ns at bp and at bn, and the mean of the two amplitudes is the hold voltage A (printed as hold_v, with drive_bp_v and drive_bn_v). In the frozen runs each base is tied to vb_quad + A or vb_quad - A by a DC source behind a 1 H choke, and the two are exchanged for the second state. The choke is open at the RF and at the IF, so each base keeps its own network (the 630 Ω base resistor to vb_quad, Cq to the buffer output and its wiring), and it adds no noise. The model bench calls the same frozen runs with the hold voltage of its own quad switching run instead of a transient of its own.

Zero-amplitude AC current sources at op and on are turned on only to measure impedances. KLU breaks .noise, so the deck sets `.options sparse`.

Devices of the extracted core have no block names, so the bench classes them by the nets that they touch (``groups`` in noomix/noise_bench.py) and writes the classes to groups.json in the run folder. The IF load is every device on op, on, ifp, ifn or a net of if_load (RL, CL, the followers, their collector diodes and the output sinks), less the quad devices, whose bases are bp or bn. The quad sinks are every device on s1, s2 or a net of the sink emitter resistors, with the two sink chokes of the top level.

Estimate
--------

In each state the deck runs three .noise analyses, one at the RF (5.81 GHz) and one at the image (5.77 GHz) with output v(op,on), and one at the IF (20 MHz) with output v(ifp,ifn). The quad collectors of the extracted core cannot take an ammeter, so the transconductance G from the source voltage to the differential quad output current is formed from two .ac runs at each of 5.81 and 5.77 GHz: the voltage H at op and on driven from the source, and the impedance Z at op and on with 1 A differential driven into them, so that G = |H / Z|. A third .ac with the same 1 A at 20 MHz gives the transimpedance Z_T to v(ifp,ifn). ngspice prints the contribution of every device, and noomix/noise.py checks that they add up to the total.

The frozen noise factor at RF is the output noise over the source resistor's part of it. The if_load devices are taken out of the RF total, because their noise at 5.8 GHz never reaches the IF and is counted at the IF instead.

    F_rf = (N_total - N_if_load) / N_source

Hard switching moves the RF band and the image to the IF with (2/π)² each. The IF load's noise at 20 MHz, referred to a differential current at the quad output, is S_i,IF = N_if_load / Z_T². With noise powers and G² averaged over the two states, the SSB noise factor at the run's temperature is

    F_sim = F_rf(5.81) + F_rf(5.77) G(5.77)² / G(5.81)² + S_i,IF / ((2/π)² G(5.81)² S_R)

where S_R is the source's own noise density, taken from its contribution at the output over the RF voltage gain. It comes out at 8.288e-19 V²/Hz, which is 4kT × 50 Ω at 27 C. With the image equal to the RF band this is the formula 2 F_rf + S_i,IF / ((2/π)² G² 4kT 50). nf_no_image_db drops the image term and shows the figure that an image filter ahead of the mixer would give.

Reference temperature
---------------------

.noise gives the source resistor's noise at the run's temperature T, while a noise figure is defined with the source at 290 K. The devices' own noise does not depend on the source, so the post script scales the noise that the devices add by T / 290 K and counts the source's own noise, at the RF and at the image, as that of a 290 K source:

    F = 1 + G(5.77)² / G(5.81)² + (F_sim - 1 - G(5.77)² / G(5.81)²) T / 290 K

where F_sim is the factor formed at the run's temperature. Without the image term this is the usual F = 1 + (F_sim - 1) T / 290 K. Scaling the image's source noise as well would read 0.14 dB higher at ss_hot (125 C), because that noise belongs to the source and not to the mixer. The bench reads T from SIGNOFF_TEMP and checks it against the source resistor's own noise, 4kT × 50 Ω within 1 %, so a run told the wrong temperature fails. nf_run_temperature_db prints the factor at the run's temperature for comparison (Results below).

Misplaced _rbp noise
--------------------

ngspice's VBIC code evaluates the thermal noise of RBP, the base resistance of the parasitic substrate transistor, across the emitter resistance nodes, so every npn13G2 prints an _rbp generator of exactly RE/RBP = 1.287 times its _re generator, which the device does not make there. The post script therefore forms the estimate twice, once as ngspice sums it (nf_ssb_db) and once with every _rbp generator taken out of the device totals, at the RF, the image and the IF (nf_ssb_no_rbp_db). The row nf_ssb reads nf_ssb_db, the higher of the two, so that no hand correction of the simulator enters the row.

The estimate leaves out the noise folded from the LO harmonics and the noise of the quad while it switches (its switching noise), so it reads low. The LO buffer and its balun are in the frozen macro with the LO off, so their noise at the quad bases is counted in the frozen states only. For a front end whose noise were as large at the odd LO harmonics as at the LO, the folded noise would add π²/8 - 1, about 23 %, to the front end's part.

Kit noise check
---------------

`make noise-check` runs benches/blocks/noise_check.sp at tt models and 27 C, driving each device from an AC current source at 20 MHz. It compares the output noise of a 630 Ω rppd (w = 2 µm, l = 4.6 µm) with 4kTR and that of the if_load follower sink (sg13_hv_nmos, w = 40 µm, l = 1 µm, ng = 8) fully on at zero drain voltage with 4kT/R_on, where R is the real part of the impedance from the .ac. The target fails if either ratio is off by more than 10 % or the same sink in saturation gives no positive noise.

.. list-table::
   :header-rows: 1

   * - Device
     - Reference
     - Ratio
   * - rppd, 629.4 Ω
     - 4kTR
     - 1.0000
   * - sg13_hv_nmos fully on, 78.4 Ω
     - 4kT/R_on
     - 1.0052
   * - sg13_hv_nmos sink at 1.5 V, 1.63 mS
     - 4kT gm
     - 1.048

Both the rppd (an r3_cmc OSDI device in the PDK) and the sg13_hv NMOS make positive thermal noise in .noise.

Results
-------

The table is written by `make datasheet-data` from the noise runs of the CI run (``make check``), on the whole macro with the core extracted; doc/data/tables.csv names the run folder. Each corner's hold voltage is that corner's own measured drive.

.. csv-table::
   :file: data/noise.csv
   :header-rows: 1

The frozen conversion gain, 20 log(2 (2/π) G Z_T), is referred to the incident wave, half the source voltage, as the conversion bench's gain is, and can be set beside the conversion gain of the same run (doc/datasheet.rst). The sinks' share counts the sink npns, their emitter resistors, the bypass capacitors' series resistance and the chokes' loss resistance, over the RF output noise less the IF load.
