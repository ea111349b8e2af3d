Noise figure
============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the SSB noise figure of the switching mixer is an estimate from .noise with the quad frozen at its LO extremes. The noise bench (benches/noise.sp, post script noomix/noise.py) assembles the front end from the core's sub-blocks and holds the quad in each of its two states in turn. Every figure is referred to a 290 K source. The stretch row nf_ssb reads its nf_ssb_db at tt, which keeps every noise generator that ngspice sums.

Frozen front end
----------------

The deck includes gm_pair, quad and if_load from their schematics and instantiates rf_balun, bias and coil by name, with the values of the top level and of mixer_core: the 1.4 nH emitter coils, the 6 nH collector coils, the 2 pF coupling capacitors, the 6 nH sink chokes with the sinks' bypass capacitors, and the top level's wire loads on rfp, rfn, ifp and ifn. The core's internal RF nodes (cp, cn, e1, e2, bp, bn, op, on, ep, en) carry an estimated 20 fF each. tests/test_noise.py checks that every instance that the deck shares with circuits/noomix.spice and circuits/mixer_core.spice keeps its cell and values. RF comes from a 50 Ω source, the IF outputs see 2 kΩ ‖ 1 pF per side, and VCC is the corner's supply. The LO path and Cq are left out, so the quad bases see their 630 Ω base resistors alone.

Each quad base resistor is fed from a DC source stacked on vb_quad: xrq1 from vb_quad + A and xrq2 from vb_quad - A in the first state, and the reverse in the second. A is the LO fundamental per side at the quad bases, read from the whole macro in the conversion bench at tt on the schematic (`signoff sim signoff/noomix.toml conversion --corner tt --schematic`, with v(xdut.xcore.bp) and v(xdut.xcore.bn) saved and fitted over 20 to 70 ns). It is 0.276 V on bp and 0.275 V on bn, with peaks 0.30 V from the mean, and the bench uses 0.28 V. At either value the off device carries a negligible share of the emitter current, and a run at 0.30 V moved nf_ssb_db by less than 0.001 dB.

Two ammeters in series with the quad collectors give the differential quad output current. Zero-amplitude AC current sources at op and on are turned on only to measure the IF transimpedance.

KLU breaks .noise, so the deck sets `.options sparse`. This build of ngspice 45 already defaults to Sparse and signoff's start-up file selects no solver, but the option keeps the choice in the deck, and every analysis in the run log reports SPARSE 1.3.

Estimate
--------

In each state the deck runs three .noise analyses, one at the RF (5.81 GHz) and one at the image (5.77 GHz) with output v(op,on), and one at the IF (20 MHz) with output v(ifp,ifn). An .ac at 5.81 and 5.77 GHz gives the transconductance G from the source voltage to the differential quad output current, and an .ac with 1 A differential into op and on gives the transimpedance Z_T to v(ifp,ifn) at 20 MHz. ngspice prints the contribution of every device, and the post script checks that they add up to the total.

The frozen noise factor at RF is the output noise over the source resistor's part of it. The if_load devices are taken out of the RF total, because their noise at 5.8 GHz never reaches the IF and is counted at the IF instead.

    F_rf = (N_total - N_if_load) / N_source

Hard switching moves the RF band and the image to the IF with (2/π)² each. The IF load's noise at 20 MHz, referred to a differential current at the quad output, is S_i,IF = N_if_load / Z_T². With noise powers and G² averaged over the two states, the SSB noise factor is

    F_ssb = F_rf(5.81) + F_rf(5.77) G(5.77)² / G(5.81)² + S_i,IF / ((2/π)² G(5.81)² S_R)

where S_R is the source's own noise density, taken from its contribution at the output over the RF voltage gain. It comes out at 8.288e-19 V²/Hz, which is 4kT × 50 Ω at 27 C. With the image equal to the RF band this is the formula 2 F_rf + S_i,IF / ((2/π)² G² 4kT 50). nf_no_image_db drops the image term and shows the figure that an image filter ahead of the mixer would give.

Reference temperature
---------------------

.noise gives the source resistor's noise at the run's temperature T, while a noise figure is defined with the source at 290 K. The devices' own noise does not depend on the source, so the post script scales the noise that the devices add by T / 290 K and counts the source's own noise, at the RF and at the image, as that of a 290 K source:

    F = 1 + G(5.77)² / G(5.81)² + (F_sim - 1 - G(5.77)² / G(5.81)²) T / 290 K

where F_sim is the factor formed at the run's temperature. Without the image term this is the usual F = 1 + (F_sim - 1) T / 290 K. Scaling the image's source noise as well would read 0.09 dB higher at 125 C, because that noise belongs to the source and not to the mixer. The post script reads T from SIGNOFF_TEMP and checks it against the source resistor's own noise, 4kT × 50 Ω within 1 %, so a run told the wrong temperature fails. nf_run_temperature_db prints the factor at the run's temperature for comparison. At tt the two differ by 0.11 dB. At 125 C the referred figure is about 1.3 dB above the run's, and at -40 C about 1 dB below it.

Misplaced _rbp noise
--------------------

ngspice's VBIC code evaluates the thermal noise of RBP, the base resistance of the parasitic substrate transistor, across the emitter resistance nodes, so every npn13G2 prints an _rbp generator of exactly RE/RBP = 1.287 times its _re generator, which the device does not make there. The post script therefore forms the estimate twice, once as ngspice sums it (nf_ssb_db) and once with every _rbp generator taken out of the device totals, at the RF, the image and the IF (nf_ssb_no_rbp_db). The row nf_ssb reads nf_ssb_db, the higher of the two, so that no hand correction of the simulator enters the row.

The estimate leaves out the noise folded from the LO harmonics, the noise of the quad while it switches, and the noise of the LO buffer, so it reads low. For a front end whose noise were as large at the odd LO harmonics as at the LO, the folded noise would add π²/8 - 1, about 23 %, to the front end's part.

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

One run of `signoff sim signoff/noomix.toml noise --corner tt` (tt, 3.3 V, 27 C), on the schematic sub-blocks with the estimated wire loads above. It takes about 5 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - Value
   * - F_rf at 5.81 GHz, bp high and bn high
     - f_rf_plus, f_rf_minus
     - 5.089, 5.089
   * - F_rf at 5.77 GHz (image), either state
     -
     - 5.098
   * - G at 5.81 and 5.77 GHz
     - g_ms
     - 16.91 mS, 17.00 mS
   * - Z_T at 20 MHz
     - z_t_ohm
     - 413.7 Ω
   * - IF load's noise, referred to the quad output
     -
     - 1.06e-22 A²/Hz
   * - IF load's share of F_ssb
     - if_noise_pct
     - 9.7 %
   * - quad sinks' share of the RF output noise at 5.81 GHz
     - sink_noise_pct
     - 1.8 %
   * - SSB noise figure (F_ssb = 11.35)
     - nf_ssb_db
     - 10.55 dB
   * - the same without the image
     - nf_no_image_db
     - 7.92 dB
   * - frozen conversion gain, 20 log(2 (2/π) G Z_T)
     - frozen_gain_db
     - 19.00 dB
   * - frozen voltage gain to the quad collectors at RF
     - rf_gain_db
     - -6.63 dB

Both gains are referred to the incident wave, half the source voltage, as the conversion bench's gain is. The frozen conversion gain is 0.17 dB below the 19.17 dB that the conversion bench measures at tt on the schematic, so the frozen states convert as the switching quad does.

The sinks' share counts the sink npns, their emitter resistors, the bypass capacitors' series resistance and the chokes' loss resistance, over the RF output noise less the IF load. The chokes and bypasses keep it at 1.8 %, where the budget had 1.6 to 2.0 dB for sinks fed straight into the emitter nodes. The RF output noise divides as follows (state bp high, 5.81 GHz).

.. list-table::
   :header-rows: 1

   * - Source of noise
     - Share (%)
   * - gm pair npns
     - 53.8
   * - source resistor
     - 19.7
   * - quad switches (the on devices)
     - 10.7
   * - gm pair base resistors
     - 3.6
   * - rf_balun coils
     - 3.1
   * - bias
     - 2.1
   * - gm collector diodes
     - 2.2
   * - coils xle, xlc
     - 2.9
   * - quad sinks, their emitter resistors and chokes
     - 1.8

Leaving the LO path out is a small approximation. A run with lo_balun (terminated in 50 Ω), lo_buffer, its peaking coils and Cq added gave 10.54 dB, 0.006 dB lower.
