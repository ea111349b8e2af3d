Verilog-A model
===============

model/noomix.va is a continuous-time behavioural model of the downconverter with the pins RF, LO, IFP and IFN. `make model` compiles it with OpenVAF to build/model/noomix.osdi, and the configuration loads it through its ``[spice] osdi`` key. In a deck it is an N device with a .model card:

.. code-block:: spice

   nmix rf lo ifp ifn noomix_model
   .model noomix_model noomix gin=18.9m lin=6.7n gm=31.9m isat=5.13m smooth=10 alo=2.64 kq=1.01 rl=437 cl=2.9p af=1.0 rout=36 vdc=1.44 vn2=2.2e-18

Equations
---------

The RF port is a shunt conductance with a capacitance or an inductance, which gives the input impedance of the front end at 5.81 GHz. The port voltage, plus an input noise voltage, drives the transconductor, whose differential RF current passes a soft knee and then a Rapp limiter:

    x = gm (v_rf + v_n)

    u = x / sqrt(1 + (x / isoft)²)

    i_rf = u / (1 + |u / isat|^(2 smooth))^(1 / (2 smooth))

The soft knee gives the early compression of the gm path, 0.1 to 0.2 dB at -10 dBm, which a Rapp limiter with a hard knee cannot give together with the steep fall above -4 dBm. An isoft far above isat leaves the Rapp limiter alone.

The quad steers that current with the LO, as a bipolar pair steers its tail, where alo is the voltage gain from the LO port to the differential LO at the quad bases and kq the quad's conversion against that ideal pair:

    i_if = kq i_rf tanh(alo v_lo / (2 V_T))

The LO port is a 50 Ω resistor. i_if flows differentially into rl ‖ cl per side, and each pin is driven from its side through a follower of open gain af and output resistance rout about the DC level vdc. The bench's 2 kΩ ‖ 1 pF therefore loads the follower, not rl (design review R1), and vdc is the followers' level without that load.

v_n is white, with the density vn2 that makes the model's noise factor, its own output noise over that of a 290 K source of 50 Ω, equal to the SSB noise factor F of the noise bench, which is referred to 290 K as well (doc/noise.rst):

    vn2 = (F - 1) 4k (290 K) 50 Ω |Z_in / (Z_in + 50 Ω)|²

vn2 does not follow the temperature. The model's own .noise gives the source resistor's noise at the run's temperature T, so its noise figure is formed as 1 + (N_model / N_source) T / 290 K, which returns F at every temperature.

In a transient the noise source is silent, as every ngspice device is.

Parameters
----------

The model bench (`python3 -m noomix.model`, bench model in signoff/noomix.toml) takes every parameter from block benches at the corner that it runs, and never from the whole-macro gain that it is compared with. The block benches assemble the core from the schematics of gm_pair, quad and if_load, copy their coils, capacitors and instance lines from circuits/noomix.spice and circuits/mixer_core.spice, and add the extracted core's wiring capacitors between the nets that they share with it, read from the netlist that signoff hands the bench (500 fF of the 551 fF; the other 51 fF lie on unlabelled nets of the layout, which the schematics cannot name). The other blocks (rf_balun, lo_balun, lo_buffer, lo_detector, bias, coil) are the listed cells.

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
     - the SSB noise estimate of benches/noise.sp at the same corner, whose quad bases are held at ± 0.28 V at every corner

The gm path bench is rf_balun, gm_pair with its coils, the coupling capacitors and the quad with its sink chokes, frozen with its bases held at vb_quad ± A through the base resistors, into if_load and the 2 kΩ ‖ 1 pF loads. A is half the LO fundamental across the bases in the quad switching bench. Zero-volt sources in series with the quad collectors read the differential RF current. The drive of the limiter fit is the small-signal gm times the port voltage that a linear port would give, so the limiter also carries the rise of the input impedance at large signal. The fit starts from a grid of the three parameters and refines them by coordinate steps in log space, and the bench prints limiter_error_db, the largest difference between the fitted limiter and any of the four gm-path points.

The quad benches drive the quad emitters through the coupling capacitors from two opposite 0.2 V sources with 300 Ω each, near the impedance at the gm collectors (the 6 nH collector coil alone is 220 Ω at 5.8 GHz), with the LO path (lo_balun, lo_buffer with its peaking coils, lo_detector off, Cq and the base resistors) at its place. The switching run takes the IF fundamental of the collector current over 20 to 70 ns, and the frozen run, with the LO off and the bases held at ± A, the RF fundamental. Their ratio is the quad's conversion, and kq is that ratio over the fundamental of tanh at the measured base drive (2/π for hard switching). kq comes out slightly above 1 (design notes, Quad conversion above 2/π).

The IF load bench runs an .ac at 20 MHz with a differential test current into the quad collectors and then into the follower outputs, with the quad biased and balanced. rl and cl are the real and imaginary parts of the admittance per side, which include the quad's collector capacitance and the followers' input. af and rout are the Thevenin equivalent of the followers, worked back from the loaded gain and the loaded output impedance. A last operating point with the 2 kΩ loads set to 1 TΩ gives vdc. The model's pins, loaded by 2 kΩ behind rout, then stand at the loaded level of the same bench, which the bench prints as vdc_loaded_v beside vdc_open_v.

Agreement
---------

The bench runs the small-signal half of the conversion bench (RF at -30 dBm, 20 ns settling and a 50 ns window) on the whole macro with the extracted core, and the whole conversion bench on the model, and prints cg_error_db, the model's conversion gain less the transistors'. The specification's row model_agreement holds it within 1 dB at every corner. It takes 190 to 210 CPU-seconds of ngspice per corner, two runs at a time, most of it in the whole-macro transient.

The CI run (`make check` in a fresh clone) gave cg_error_db from +0.09 dB (ss_hot) to +0.33 dB (ff_cold), the same figures to four decimals as the table below, which is from one run of `make model-curve`, whose first step is `signoff sim signoff/noomix.toml model` at the four corners (transistors: whole macro with the extracted core; model: parameters from the block benches of the same run).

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
     - 18.73
     - 18.95
     - +0.22
     - 31.9
     - 1.010
     - 2.64
     - 437
     - 2.90
     - 36.0
     - 50.5 + j10.8
   * - ss_hot
     - 18.21
     - 18.30
     - +0.09
     - 26.2
     - 1.011
     - 3.05
     - 473
     - 2.81
     - 46.1
     - 57.6 + j9.2
   * - ss_cold
     - 18.45
     - 18.63
     - +0.18
     - 27.4
     - 1.006
     - 1.89
     - 475
     - 2.96
     - 41.7
     - 56.5 + j9.7
   * - ff_cold
     - 18.97
     - 19.30
     - +0.33
     - 38.3
     - 1.009
     - 2.19
     - 403
     - 3.13
     - 28.4
     - 44.6 + j9.1

The model reads 0.1 to 0.3 dB high everywhere. The block benches leave out the 51 fF of extracted wiring that they cannot place, which makes the model read high, but how much of the offset that explains was not measured.

Compression and noise figure
----------------------------

`make model-curve` runs the model bench at the four corners, then the model alone in the conversion bench from -40 to 0 dBm in 2 dB steps, and a .noise of the model at 5.81 GHz with the LO held at one extreme. It writes doc/data/model_compression.csv, from which doc/plots.py draws the compression curve beside the extracted points of `make p1db`. The run above gave these figures (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - SSB noise figure (dB)
     - isat (mA)
     - smooth
   * - tt
     - 18.95
     - -4.0
     - 10.55
     - 5.13
     - 10.0
   * - ss_hot
     - 18.30
     - -4.0
     - 11.49
     - 4.45
     - 10.0
   * - ss_cold
     - 18.63
     - -4.8
     - 11.58
     - 4.65
     - 3.2
   * - ff_cold
     - 19.30
     - -4.3
     - 10.22
     - 6.07
     - 3.3

`make p1db` on the transistors (extracted) gave -4.0 dBm at tt and -5.2 dBm at ss_cold. The fit stops at smooth = 10, a knee close to a hard limit, because a harder knee overflows the limiter's power law in the model a few times above isat. The noise figures are those of the noise bench at each corner, returned by the model's own .noise.

Limits of the model
-------------------

The model is fitted at 5.81 GHz RF and 5.79 GHz LO. Its input network and its gm are exact at that frequency only, and the IF load is fitted at 20 MHz. Its compression comes from the gm path alone, so it leaves out any limit on the IF side, which the bench shows as the difference between model_compression_db and macro_compression_db. The limiter is memoryless and monotonic, while the gm path flattens from -4 to 0 dBm faster than even a hard clip does, because the port's own large-signal change is folded into the drive. The fit therefore misses the -4 and 0 dBm points by about 0.1 dB, which limiter_error_db prints. Its LO dependence is that of an ideal bipolar pair behind the measured base drive, so it follows the LO power only roughly. The noise figure is the noise bench's estimate carried into the model, and is no more than that estimate.

Tests
-----

tests/test_model.py checks the fitting functions against known answers, among them a limiter fit that must return the knees a record was made with and follow every point of a tanh within 0.02 dB. Known-answer records check the readers of the block benches: the gm path's port voltage, incident wave, impedance and current at every power, the quad switching bench's IF current, base drive and LO source, and the parameters formed from them, alo included, which must be the base drive over half the LO source amplitude. The if load test requires the level without the loads. With OpenVAF and ngspice the tests check that the compiled model's gain is the one its equations give, that its limiter compresses as the Python limiter does at -10 and -4 dBm with a hard knee, that removing the 2 kΩ ‖ 1 pF loads raises the gain by exactly the follower's output-resistance share (design review R1), and that the model's .noise returns the noise figure that vn2 was set for at 290 K and at 125 C.

Fault
-----

The fault balun_arm_reversed (tests/faults/balun_arm_reversed.patch) draws the second lattice arm of rf_balun the wrong way round, a coil in series and a capacitor to ground as in the first arm. Both balun outputs then carry the same phase. In a run of the model bench at tt with the patch, the model's gm fell from 31.9 mS to 0.067 mS and its conversion gain to -40.8 dB, which the transistors followed (-41.3 dB). The fault is aimed at the row cg_typical, which caught it in the CI run (-41.3 dB at tt against at least 15 dB).
