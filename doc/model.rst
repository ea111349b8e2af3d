Verilog-A model
===============

model/noomix.va is a continuous-time behavioural model of the downconverter with the pins RF, LO, IFP and IFN. `make model` compiles it with OpenVAF to build/model/noomix.osdi, and the configuration loads it through its ``[spice] osdi`` key. In a deck it is an N device with a .model card:

.. code-block:: spice

   nmix rf lo ifp ifn noomix_model
   .model noomix_model noomix gin=22.2m lin=6.9n gm=41.6m isat=5.28m smooth=1000 isoft=16.5m alo=2.53 kq=1.03 rl=424 cl=2.4p af=1.0 rout=29.4 vdc=1.475 vn2=1.2e-18

Equations
---------

The RF port is a shunt conductance with a capacitance or an inductance, which gives the input impedance of the front end at 5.81 GHz. The port voltage, plus an input noise voltage, drives the transconductor, whose differential RF current passes a soft knee and then a Rapp limiter:

    x = gm (v_rf + v_n)

    u = x / sqrt(1 + (x / isoft)²)

    i_rf = u / (1 + |u / isat|^(2 smooth))^(1 / (2 smooth))

The soft knee gives the early compression of the gm path, 0.2 to 0.4 dB at -10 dBm, which a Rapp limiter with a hard knee cannot give together with the steep fall above -4 dBm. An isoft far above isat leaves the Rapp limiter alone. Above its knee the model evaluates the Rapp term as sign(u) isat / (1 + |isat / u|^(2 smooth))^(1 / (2 smooth)), the same function written so that a hard knee (smooth up to 1000) cannot overflow.

The quad steers that current with the LO, as a bipolar pair steers its tail, where alo is the voltage gain from the LO port to the differential LO at the quad bases and kq the quad's conversion against that ideal pair:

    i_if = kq i_rf tanh(alo v_lo / (2 V_T))

The LO port is a 50 Ω resistor. i_if flows differentially into rl ‖ cl per side, and each pin is driven from its side through a follower of open gain af and output resistance rout about the DC level vdc. The bench's 2 kΩ ‖ 1 pF therefore loads the follower, not rl (design review R1), and vdc is the followers' level without that load.

v_n is white, with the density vn2 that makes the model's noise factor, its own output noise over that of a 290 K source of 50 Ω, equal to the SSB noise factor F of the noise bench, which is referred to 290 K as well (doc/noise.rst):

    vn2 = (F - 1) 4k (290 K) 50 Ω |Z_in / (Z_in + 50 Ω)|²

vn2 does not follow the temperature. The model's own .noise gives the source resistor's noise at the run's temperature T, so its noise figure is formed as 1 + (N_model / N_source) T / 290 K, which returns F at every temperature.

In a transient the noise source is silent, as every ngspice device is.

Parameters
----------

The model bench (`python3 -m noomix.model`, bench model in signoff/noomix.toml) takes every parameter from block benches at the corner that it runs, and never from the whole-macro gain that it is compared with. The block benches assemble the core from the schematics of gm_pair, quad and if_load, copy their coils, capacitors and instance lines from circuits/noomix.spice and circuits/mixer_core.spice, and add the extracted core's wiring capacitors between the nets that they share with it, read from the netlist that signoff hands the bench (on the first drawn core 500 fF of the 551 fF; the other 51 fF lay on unlabelled nets of the layout, which the schematics cannot name). The other blocks (rf_balun, lo_balun, lo_buffer, lo_detector, bias, coil) are the listed cells.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
     - What it measures
   * - gin, cin, lin
     - gm path
     - port impedance at 5.81 GHz, -30 dBm, from the fitted port voltage and current
   * - gm
     - gm path
     - differential RF current at the quad collectors over the port voltage, -30 dBm
   * - isat, smooth, isoft
     - gm path
     - the same current at -30, -10, -4 and 0 dBm, fitted by least squares in dB
   * - alo
     - quad, switching
     - LO fundamental across the quad bases over the model's LO port voltage, LO at -4 dBm
   * - kq
     - quad, switching and frozen
     - IF current over the frozen RF current, over tanh's own fundamental at the measured base drive
   * - rl, cl, af, rout
     - IF load
     - impedance at the quad collectors, follower gain and output impedance with 2 kΩ ‖ 1 pF, at 20 MHz
   * - vdc
     - IF load
     - DC level of IFP and IFN with the 2 kΩ loads taken off
   * - vn2
     - noise
     - the SSB noise estimate of the noise bench's frozen runs on the extracted macro at the same corner, the quad bases held at ± A, half the base drive of the quad switching run

The gm path bench is rf_balun, gm_pair with its coils, the coupling capacitors and the quad with its sink chokes, frozen with its bases held at vb_quad ± A through the base resistors, into if_load and the 2 kΩ ‖ 1 pF loads. A is half the LO fundamental across the bases in the quad switching bench. Zero-volt sources in series with the quad collectors read the differential RF current. The drive of the limiter fit is the small-signal gm times the port voltage that a linear port would give, so the limiter also carries the rise of the input impedance at large signal. The fit starts from a grid of the three parameters and refines them by coordinate steps in log space, and the bench prints limiter_error_db, the largest difference between the fitted limiter and any of the four gm-path points.

The quad benches drive the quad emitters through the coupling capacitors from two opposite 0.2 V sources with 300 Ω each, near the impedance at the gm collectors (the 6 nH collector coil alone is 220 Ω at 5.8 GHz), with the LO path (lo_balun, lo_buffer with its peaking coils, lo_detector off, Cq and the base resistors) at its place. The switching run takes the IF fundamental of the collector current over 20 to 70 ns, and the frozen run, with the LO off and the bases held at ± A, the RF fundamental. Their ratio is the quad's conversion, and kq is that ratio over the fundamental of tanh at the measured base drive (2/π for hard switching). kq comes out slightly above 1 (design notes, Quad conversion above 2/π).

The IF load bench runs an .ac at 20 MHz with a differential test current into the quad collectors and then into the follower outputs, with the quad biased and balanced. rl and cl are the real and imaginary parts of the admittance per side, which include the quad's collector capacitance and the followers' input. af and rout are the Thevenin equivalent of the followers, worked back from the loaded gain and the loaded output impedance. A last operating point with the 2 kΩ loads set to 1 TΩ gives vdc. The model's pins, loaded by 2 kΩ behind rout, then stand at the loaded level of the same bench, which the bench prints as vdc_loaded_v beside vdc_open_v.

Agreement
---------

The bench runs the conversion bench's first transient (20 ns settling and a 50 ns window) twice on the whole macro, with RF at -30 and at -10 dBm, and the whole conversion bench on the model. It prints cg_error_db, the model's conversion gain less the transistors', which the specification's row model_agreement holds within 1 dB at every corner. Beside it stand the compression at -10 dBm of the model (model_compression_db), of the whole macro (macro_compression_db) and of the gm path block bench that the limiter is fitted to (gm_compression_db). It also prints nf_model_db, the noise figure of the model's own .noise at the corner's temperature, beside the transistor estimate nf_ssb_db that set vn2, so a slip in the noise factor or its reference temperature shows as a difference between the two. It takes 280 to 320 CPU-seconds of ngspice per corner, two runs at a time, most of it in the two whole-macro transients, and the frozen noise runs add about 60 s.

The table is from one run of `signoff sim signoff/noomix.toml model --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 1`, on the schematic of the core with eight gm units per side, eight instances per quad device and three followers per side, and with the bias of the redrawn core's device list. The core has no layout of that list yet, so the block benches found no extracted wiring (wiring_kept_ff = 0), and transistors and model are both from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - cg_error_db
     - gm (mS)
     - kq
     - alo
     - rl (Ω)
     - cl (pF)
     - rout (Ω)
     - Z_in (Ω)
   * - tt
     - 20.44
     - 20.49
     - +0.06
     - 41.6
     - 1.027
     - 2.53
     - 424
     - 2.43
     - 29.4
     - 43.6 + j7.8
   * - ss_hot
     - 20.27
     - 20.29
     - +0.02
     - 35.0
     - 1.028
     - 2.98
     - 470
     - 2.49
     - 37.8
     - 48.7 + j8.8
   * - ss_cold
     - 20.41
     - 20.44
     - +0.03
     - 36.7
     - 1.025
     - 1.74
     - 461
     - 2.60
     - 33.3
     - 47.5 + j9.2
   * - ff_cold
     - 20.44
     - 20.54
     - +0.10
     - 49.1
     - 1.026
     - 2.15
     - 382
     - 2.47
     - 23.0
     - 39.5 + j4.5

The same run gave these figures of compression at -10 dBm, of the limiter and of the IF level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dB)
     - Whole macro (dB)
     - gm path (dB)
     - limiter_error_db
     - isat (mA)
     - isoft (mA)
     - vdc_open_v
     - vdc_loaded_v
   * - tt
     - -0.17
     - -0.22
     - -0.22
     - 0.13
     - 5.28
     - 16.5
     - 1.475
     - 1.453
   * - ss_hot
     - -0.15
     - -0.21
     - -0.18
     - 0.08
     - 4.73
     - 15.5
     - 1.236
     - 1.213
   * - ss_cold
     - -0.32
     - -0.36
     - -0.36
     - 0.06
     - 4.84
     - 11.0
     - 1.156
     - 1.136
   * - ff_cold
     - -0.26
     - -0.27
     - -0.28
     - 0.02
     - 6.12
     - 14.8
     - 1.723
     - 1.703

The fit puts smooth on its bound of 1000 at every corner, a hard knee, and leaves the early compression to the soft knee. The model's compression at -10 dBm is 0.01 to 0.06 dB short of the whole macro's. Before the soft knee, a Rapp limiter alone bounded at a smoothness of 10 read -0.0007 dB at tt where the gm path lost 0.146 dB.

Compression and noise figure
----------------------------

`make model-curve` runs the model bench at the four corners, then the model alone in the conversion bench from -40 to 0 dBm in 2 dB steps, and a .noise of the model at 5.81 GHz with the LO held at one extreme. It writes doc/data/model_compression.csv, from which doc/plots.py draws the compression curve beside the extracted points of `make p1db`. Its second step, ``python3 -m noomix.model_curve doc/data/model_compression.csv`` on the four run folders of the model bench run above, gave these figures (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Gain at -4 dBm (dB)
     - Input P1dB (dBm)
     - SSB noise figure, 290 K (dB)
   * - tt
     - 20.49
     - 18.48
     - -5.50
     - 8.94
   * - ss_hot
     - 20.29
     - 18.34
     - -5.44
     - 10.61
   * - ss_cold
     - 20.44
     - 18.33
     - -5.76
     - 8.82
   * - ff_cold
     - 20.54
     - 18.76
     - -5.35
     - 8.06

The noise figures are those of the noise bench at each corner, returned by the model's own .noise at the corner's temperature. `make p1db` was last run on the core with two gm units per side (extracted), which gave -4.0 dBm at tt and -5.2 dBm at ss_cold, so doc/p1db.png compares two different cores until it is run again.

Limits of the model
-------------------

The model is fitted at 5.81 GHz RF and 5.79 GHz LO. Its input network and its gm are exact at that frequency only, and the IF load is fitted at 20 MHz. Its compression comes from the gm path alone, so it leaves out any limit on the IF side, which the bench shows as the difference between model_compression_db and macro_compression_db. The limiter is memoryless and monotonic, while the gm path flattens from -4 to 0 dBm faster than even a hard clip does, because the port's own large-signal change is folded into the drive. The fit therefore misses the -4 and 0 dBm points by about 0.1 dB, which limiter_error_db prints. Its LO dependence is that of an ideal bipolar pair behind the measured base drive, so it follows the LO power only roughly. The noise figure is the noise bench's estimate carried into the model, and is no more than that estimate.

Tests
-----

tests/test_model.py checks the fitting functions against known answers, among them a limiter fit that must return the knees a record was made with and follow every point of a tanh within 0.02 dB. Known-answer records check the readers of the block benches: the gm path's port voltage, incident wave, impedance and current at every power, the quad switching bench's IF current, base drive and LO source, and the parameters formed from them, alo included, which must be the base drive over half the LO source amplitude. The if load test requires the level without the loads. With OpenVAF and ngspice the tests check that the compiled model's gain is the one its equations give, that its limiter compresses as the Python limiter does at -10 and -4 dBm with a hard knee, that removing the 2 kΩ ‖ 1 pF loads raises the gain by exactly the follower's output-resistance share (design review R1), and that the model's .noise returns the noise figure that vn2 was set for at 290 K and at 125 C. Known-answer tests fail on each of these slips: a noise factor formed as 10^(NF/20), the noise figure at the run's temperature taken in place of the 290 K one, the -10 dBm macro run taken as the reference gain, and the factor 2 dropped from the steering tanh(alo v_lo / 2 V_T), which a test near x = 3 catches where tanh is not yet saturated.

Fault
-----

The fault balun_arm_reversed (tests/faults/balun_arm_reversed.patch) draws the second lattice arm of rf_balun the wrong way round, a coil in series and a capacitor to ground as in the first arm. Both balun outputs then carry the same phase. In a run of the model bench at tt with the patch, the model's gm fell from 31.9 mS to 0.067 mS and its conversion gain to -40.8 dB, which the transistors followed (-41.3 dB). The fault is aimed at the row cg_typical, which caught it in the CI run (-41.3 dB at tt against at least 15 dB).
