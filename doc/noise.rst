Noise figure
============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the SSB noise figure of the switching mixer is an estimate from .noise with the quad frozen at its LO extremes. The noise bench (benches/noise.sp, post script noomix/noise.py) assembles the front end from the core's sub-blocks and holds the quad in each of its two states in turn. The stretch row nf_ssb reads its nf_ssb_db at tt.

Frozen front end
----------------

The deck includes gm_pair, quad and if_load from their schematics and instantiates rf_balun, bias and coil by name, with the values of the top level and of mixer_core: the 1.4 nH emitter coils, the 6 nH collector coils, the 2 pF coupling capacitors, the 6 nH sink chokes with the sinks' bypass capacitors, and the top level's wire loads on rfp, rfn, ifp and ifn. The core's internal RF nodes (cp, cn, e1, e2, bp, bn, op, on, ep, en) carry an estimated 20 fF each. tests/test_noise.py checks that every instance that the deck shares with circuits/noomix.spice and circuits/mixer_core.spice keeps its cell and values. RF comes from a 50 Ω source, the IF outputs see 2 kΩ ‖ 1 pF per side, and VCC is the corner's supply. The LO path and Cq are left out, so the quad bases see their 630 Ω base resistors alone.

Each quad base resistor is fed from a DC source stacked on vb_quad: xrq1 from vb_quad + A and xrq2 from vb_quad - A in the first state, and the reverse in the second. A is the LO fundamental per side at the quad bases, read from the whole macro in the conversion bench at tt on the schematic (`signoff sim signoff/noomix.toml conversion --corner tt --schematic`, with v(xdut.xcore.bp) and v(xdut.xcore.bn) saved and fitted over 20 to 70 ns). With eight instances per quad device it is 0.261 V on bp and 0.258 V on bn, with peaks 0.27 V from the mean, and the bench uses 0.26 V. At either value the off device carries a negligible share of the emitter current, and the 0.28 V of the smaller quad gave nf_ssb_db only 0.0002 dB higher.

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

One run of `signoff sim signoff/noomix.toml noise --corner tt` (tt, 3.3 V, 27 C), on the schematic sub-blocks with the estimated wire loads above, eight gm units per side and eight instances per quad device. It takes about 5 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - Value
   * - F_rf at 5.81 GHz, bp high and bn high
     - f_rf_plus, f_rf_minus
     - 3.416, 3.416
   * - F_rf at 5.77 GHz (image), either state
     -
     - 3.424
   * - G at 5.81 and 5.77 GHz
     - g_ms
     - 19.25 mS, 19.37 mS
   * - Z_T at 20 MHz
     - z_t_ohm
     - 410.1 Ω
   * - IF load's noise, referred to the quad output
     -
     - 9.48e-23 A²/Hz
   * - IF load's share of F_ssb
     - if_noise_pct
     - 10.0 %
   * - quad sinks' share of the RF output noise at 5.81 GHz
     - sink_noise_pct
     - 2.2 %
   * - SSB noise figure (F_ssb = 7.644), source at 300.15 K
     - nf_ssb_db
     - 8.83 dB
   * - the same referred to 290 K, 1 + (F_ssb - 1) x 300.15 / 290
     -
     - 8.96 dB
   * - the same without the image
     - nf_no_image_db
     - 6.21 dB
   * - frozen conversion gain, 20 log(2 (2/π) G Z_T)
     - frozen_gain_db
     - 20.05 dB
   * - frozen voltage gain to the quad collectors at RF
     - rf_gain_db
     - -5.54 dB

The figure referred to 290 K was worked out by hand from nf_ssb_db, because the post script still refers it to the source resistor at the run's temperature (design review D7). Both gains are referred to the incident wave, half the source voltage, as the conversion bench's gain is. The frozen conversion gain is FROZEN_GAP dB below the CONV_GAIN dB that the conversion bench measures at tt on the schematic.

The sinks' share counts the sink npns, their emitter resistors, the bypass capacitors' series resistance and the chokes' loss resistance, over the RF output noise less the IF load. The RF output noise, less the IF load, divides as follows (state bp high, 5.81 GHz).

.. list-table::
   :header-rows: 1

   * - Source of noise
     - Share (%)
   * - gm pair npns
     - 46.3
   * - source resistor
     - 29.3
   * - gm pair base resistors
     - 5.3
   * - rf_balun coils
     - 4.5
   * - coils xle, xlc
     - 3.9
   * - quad switches (the on devices)
     - 3.2
   * - gm collector diodes
     - 2.5
   * - bias
     - 2.4
   * - quad sinks, their emitter resistors and chokes
     - 2.2
   * - gm tail and the rest
     - 0.5

Against the first core (four gm units per side, two instances per quad device, 10.55 dB), the gm pair's share fell from 53.8 to 46.3 % and the quad's from 10.7 to 3.2 %, because each unit's base resistance noise divides over more instances. The gm pair's share still holds the _rbp term that ngspice evaluates across the emitter resistance nodes (design review D8).

Leaving the LO path out is a small approximation. With the first core, a run with lo_balun (terminated in 50 Ω), lo_buffer, its peaking coils and Cq added gave 10.54 dB, 0.006 dB lower than without them. It was not repeated with the present core.
