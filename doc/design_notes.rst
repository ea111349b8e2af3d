Design notes
============

Each entry records a value that departs from the plan, or a failure met while designing, with its cause and fix. Each figure names its run and says whether the core was the schematic or the extraction.

Input L-match
-------------

The first schematic left the L-match out, because the pair's own differential input was close to 200 Ω (190 - j20 Ω at 5.8 GHz in an AC run of gm_pair). The wiring of the drawn core then put 72 to 90 fF on each gm base, and S11 rose from -19.7 dB (schematic core) to -12.2 dB at tt and -10.97 dB at ff_cold. A series coil of 1.3 nH (the Q = 10 coil model) now sits in each arm between the balun's DC blocks and the core, in circuits/noomix.spice, with the same value at every corner. The noise bench carries the same coils and 80 fF on each gm base in place of the extraction.

S11 with the coils, extracted core (c), LO on (`signoff sim signoff/noomix.toml s11 --corner tt,ss_hot,ss_cold,ff_cold -j 2` and `signoff sim sweeps/noomix.toml s11 --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs -j 2`), before the bias change below:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5.725 GHz (dB)
     - 5.8 GHz (dB)
     - 5.875 GHz (dB)
   * - tt
     - -24.59
     - -23.30
     - -22.78
   * - ss_hot
     - -29.78
     - -28.77
     - -29.84
   * - ss_cold
     - -26.93
     - -25.69
     - -24.97
   * - ff_cold
     - -19.33
     - -18.74
     - -18.32
   * - ff_hot_low
     - -24.33
     - -22.96
     - -22.30
   * - ss_passives_bcs
     - -24.35
     - -22.89
     - -22.32
   * - ff_passives_wcs
     - -23.41
     - -22.68
     - -22.12

Coupling capacitor and collector choke
--------------------------------------

Cc is 2 pF (14 Ω at 5.8 GHz) and the gm collector coil Lc is 6 nH (220 Ω), so most of the RF current reaches the quad emitters rather than the level-shift diodes. The quad sink chokes are 6 nH (see Quad balance against the gm stage).

LO peaking coils
----------------

The shunt-peaking coils of the LO buffer are 2.7 nH rather than 2 nH, because 2 nH gave 0.225 V per side at the quad bases at LO -4 dBm against the 0.25 V target (lo block bench).

Bias junction areas
-------------------

The first bias core did not start after a VCC ramp (start_ratio 0.0007 at tt), which was taken for a second operating point of the loop. The cause was the MOS junction areas of the bias block, written in square micrometres as if they were square metres (as=2u is 2 mm2), which put nanofarads on the bias nodes. With every as, ad, ps and pd in square metres and metres (W x 0.34 um per diffusion), the startup bench gives start_ratio 1.000 at tt, ss_hot, ss_cold and ff_cold, and 2.9e-6 at tt with the start-up device removed (schematic).

Start-up ramp at ss_cold
------------------------

With the areas scaled from the old values (as=2p, ps=9u for a 4 um device) the ss_cold ramp stopped with 'timestep too small' at 0.82 us in the LO detector follower. The temperature limiter's NaN message appears at that same step and not earlier. The step falls where vb_lo drops by about 0.1 V as the core starts (VCC near 2.1 V) and the followers, holding their 1.95 pF hold capacitor, turn off at -40 C. No circuit fault was found: the same deck completes with a 2, 3, 4 or 6 ns step limit, or with self-heating off on the two followers, and a bleed on the hold node moves the stop to 0.70 us. With the areas from the drawn geometry the ramp completes at every corner and with 2 to 6 ns step limits at ss_cold.

Reference collector resistors in place of cascodes
--------------------------------------------------

The reference devices xqv, xqp and xqz sat two Vbe from collector to emitter, up to 1.73 V at 3.6 V and -40 C, and their bases saw several kΩ when lifted, because the follower that drives each base hangs from a current-source node.

An sg13_hv NMOS cascode was first placed in each reference collector, each gated by its own base node plus a replica Vgs at the cascode's current density. The block bench gave at most 1.28 V Vce and 83 to 87 degrees of phase margin with 0.8 to 1.7 pF on the follower base nodes, which replace the Miller capacitance that the cascode hides. In the whole macro the operating point then failed at tt and ff_cold: a NaN from the self-heating of the beta helper xqpf stopped every stepping method.

A resistor in each reference collector does the same job without a new loop. It drops 0.45 V at 27 C (20 kΩ at 25 µA for xqv, 1.8 kΩ at 0.25 mA for xqp, 1.5 kΩ at 0.3 mA for xqz), which leaves at most 1.38 V Vce at 3.6 V and -40 C and at least 0.63 V at 125 C. The follower base node stays where it was, so the PMOS sources keep their headroom. The resistor isolates the collector-base capacitance too, and the phase margins fell to 21 degrees (Vbe/R cell) and 48 degrees (references) until the same 0.8, 1.0 and 1.7 pF cap_cmim were placed on the collector nodes. The margins are now 80 to 91 degrees with crossings near 160 MHz (doc/bias.rst), and the whole macro starts at every corner.

LO block bench at -40 C
-----------------------

In the lo block bench the 3.6 V, -40 C operating point fails with 'timestep too small' when it follows the 27 C runs in the same deck. The cold runs were made in a deck of their own.

Quad balance against the gm stage
---------------------------------

The gm stage gives 19 mS rather than the 13 mS of the plan, so at -10 dBm each quad emitter node carried about as much RF current as its 1.8 mA bias, and the input 1 dB compression point was near -7 dBm. The quad now runs at 2.4 mA per pair: the sinks are Nx = 4 at the unit density of vb_ztc with 41 Ω emitter resistors, RL is 417 Ω so the IF drop stays at 1.0 V, and CL is 1.9 pF for the 200 MHz corner. The sink chokes are 6 nH, whose 22 Ω of series resistance drops 53 mV at 2.4 mA where the 10 nH coils dropped 87 mV, and whose 219 Ω at 5.8 GHz is still twenty times the emitter node's own impedance.

At tt on the schematic (`signoff sim signoff/noomix.toml conversion --corner tt`, before the bias collector resistors and the drawn core) the gain went from 21.77 dB to 19.16 dB and the compression at -10 dBm from -0.24 dB to -0.19 dB. Quad devices of Nx = 3 gave 19.32 dB and -0.18 dB in the same run, so the quad keeps Nx = 2, which halves the common-centroid array.

`make p1db` sweeps the RF input from -30 to 0 dBm on the whole macro with the extracted core. The input 1 dB compression point is -4.0 dBm at tt and -5.2 dBm at ss_cold, against about -7 dBm at tt before the change.

.. list-table::
   :header-rows: 1

   * - RF input (dBm)
     - -30
     - -14
     - -12
     - -10
     - -8
     - -6
     - -4
     - -2
     - 0
   * - gain at tt (dB)
     - 18.73
     - 18.67
     - 18.63
     - 18.57
     - 18.46
     - 18.27
     - 17.74
     - 16.28
     - 14.31
   * - gain at ss_cold (dB)
     - 18.45
     - 18.35
     - 18.29
     - 18.20
     - 18.05
     - 17.70
     - 17.04
     - 15.76
     - 13.90

Tail monitor
------------

In TM = 10 DCMON reads the drop of the gm tail current on a sense resistor of its own. The tail's emitter resistance is split: two parallel rppd strips of 41.6 Ω (20.8 Ω, 125 mV at 6 mA) set the current with the bias block's rppd references, and an rsil resistor of 4.4 Ω (w = 10 µm, l = 5 µm) below them carries the same current to ground. The reading is I_tail x R_rsil, so it follows the tail current whatever moves it, an open R_E strip included, while the rsil film adds its own spread. Because the rsil takes only a sixth of the emitter drop, its film moves the tail by about 2 % at its corners and by -9 % at 125 C, where its 3100 ppm/K raises it by 45 %.

The rsil ground end returns to the core's ground port on its own wire, so the drop of the other core currents on shared ground stays out of the reading. The transmission gate carries only the 26 nA that the 1 MΩ tester load draws.

Readings of `make monitor-window` (tail_monitor bench at 27 C, extracted core):

.. list-table::
   :header-rows: 1

   * - Process, resistors
     - Tail (mA)
     - Sense resistor (Ω)
     - DCMON (mV)
   * - tt, typical
     - 5.92
     - 4.39
     - 26.03
   * - ss, wcs
     - 5.22
     - 4.88
     - 25.55
   * - ff, bcs
     - 6.71
     - 3.90
     - 26.21
   * - ss, bcs
     - 6.34
     - 3.90
     - 24.82
   * - ff, wcs
     - 5.53
     - 4.88
     - 27.03

The resistor corners move the tail by ±13 % but the reading by less than ±5 %, because rsil and rppd move together in the kit's corners. Under mismatch the tail itself spreads: 20 samples at tt gave a mean of 26.6 mV with a sigma of 2.65 mV (21.3 to 32.9 mV), mostly from the 10 % area sigma that the kit gives each npn13G2 of the PTAT core. The monitor error against I_tail x R_rsil stays under 0.5 % at every corner, so this spread is the tail's, and a tester reads it as such.

A window at 27 C of 16.9 to 35.0 mV holds the corner readings with three mismatch sigmas. A dead or misrouted gate (0 V, or the 150 mV of the whole emitter drop) falls far outside it. With one of the two R_E strips open the same bench gave 16.1 mV at tt (tail 3.67 mA), just under the window, so a local defect is rejected when the rest of the tail sits near nominal and may pass on a part whose tail is already two sigmas high. At their own temperatures the corners read 16.2 mV (ss_cold, -40 C), 16.5 mV (ff_cold, -40 C) and 41.1 mV (ss_hot, 125 C), so the window holds at 27 C only.

The bench ramps the supplies from zero with uic: from a cold start 3 of 20 mismatch samples found no operating point (the HBT self-heating NaN described under IF offset), and none failed from the ramp.

Operating point with the redrawn core's counts
----------------------------------------------

With eight gm units per side, eight instances per quad device and three followers per side, the whole macro found no operating point at tt and ss_cold: the first Newton iterations from zero sent a NaN into the HBT temperature limiter, and gmin stepping, source stepping and the transient operating point all failed after it. ss_hot and ff_cold converged. A supply ramp from zero with uic reached a steady state at 3 µs, and an operating point seeded from it with .nodeset converged in under a second, so the circuit has its operating point and only the path of the iterations failed. Neither a larger iteration limit (itl1 = 500), 50 gmin or source steps nor a larger gmin (1e-10) helped.

Putting back the old counts one block at a time showed that the third follower per side alone makes the difference. Turning off the self-heating of single groups of npn13G2 in scratch copies (selft = 0) then found the cause in the follower collector diode xdf1 and xdf2: one Nx = 1 diode per side carried the current of all three followers, 1.7 mA or 2.3 times the unit density, straight from VCC, and its self-heating overflowed in the first iterations. A 1 TΩ shunt at every node (rshunt = 1e12) let the operating point converge at the four corners, but the power_order bench, with VDD at 0 V, still failed at tt with it. Two diodes per side at the unit density (xdf1a, xdf1b, xdf2a, xdf2b) converge from zero at the four corners with VDD on and off, without any shunt, and the shunt was taken out again. The change raises each follower's Vce by VT ln 2, about 18 mV.

With the bias of Bias headroom and the larger IF loads, the operating point at ss_cold failed again in the same way in the s11, power_order and startup benches (the CI run of that state), while the conversion bench's converged at the same corner from the same circuit, so the iterations rather than the circuit decide it. The 1 TΩ node shunt (rshunt = 1e12 in the [spice] options of signoff/noomix.toml) is therefore back: with it the four benches converge at ss_cold, and it draws 3.6 pA at 3.6 V from a node, below every leakage that a row reads.

Bias headroom
-------------

At ss_hot the bias block ran out of headroom (design review D6). The operating-point table of `make bias-table` (schematic, whole macro, LO and RF off) gave the same figures as the review before any change: the PTAT mirror xmp1 at 0.94 V Vsd against a Vdsat of 1.10 V, the cascode xmn2 at 0.20 V against 0.67 V, core branches of 53.9 and 58.4 µA, xq2 at 0.34 V Vce, the beta helpers xqpf and xqzf at 0.10 and 0.30 V, xmqu in triode at ss_hot and ff_cold, and the quad sinks at 0.36 V with the larger quad. Every sg13_hv PMOS and NMOS of the bias runs at 1.1 to 1.9 V of Vgs at 50 to 150 µA there, so the stack of a PMOS, an NMOS cascode and one Vbe does not fit in 3.0 V.

The fix, with every change in circuits/bias.spice and none in the core:

- The PTAT PMOS line (xmp1, xmp2 and every copy on pg) is four times wider at the same length, so the copy ratios stay and Vdsat falls from 1.10 to 0.57 V at ss_hot.
- The cascodes xmn1 and xmn2 are four times wider, which takes 0.3 V off their Vgs.
- The Vbe/R master xmpv and its copy xmzc are twice as wide, so xqvf keeps 0.74 V at ss_cold. Four times left xqvf 1.62 V at ff_cold, over the npn13G2's 1.6 V.
- The twice-wide master still left xqvf at 1.64 V Vce at 3.6 V and 125 C (ff, 1.61 V at tt), where its base, the high-impedance collector node cv of the Vbe-over-R cell, read -6.5 MΩ when the breakdown command lifted it, so base_resistance failed at 125 C. A 3.9 kΩ rppd in the collector of xqvf (xrcf) takes 0.20 V off at 58 µA there and 0.26 V at 62 µA at ss_cold, so xqvf stays between 0.476 V (ss, 3.0 V, -40 C) and 1.433 V (ff, 3.6 V, 125 C) in `make bias-table` runs at those conditions (schematic). Its current is still set by vbv over xrv, so the loop is unchanged (`make bias-loops`: 79 to 81 degrees).
- The helper diodes xmpf and xmzf are six times wider, so the beta helpers keep 0.58 and 0.75 V at ss_hot and stay under 1.31 V at ff_cold.
- The vb_quad drop xrq is 2.17 V rather than 2.42 V, which lifts the quad emitters and leaves the quad sinks 0.62 V with the LO off at ss_hot.
- xmqu, the 20 µA PMOS copy above the two vb_quad diodes, is a 20 kΩ rppd (16 to 32 µA). With the smaller drop a copy of the pg line there would have 0.35 V against a Vdsat of 0.33 V at ss_cold, while the resistor needs no headroom.
- The vb_quad follower's collector diode xdqc is a 0.9 kΩ rppd, because a diode left xqq 0.38 V at ff_cold.
- The start-up sense device xqsd pulled the kick node to 15 mV, deep in saturation. An NMOS follower of ng at half the width of xmn1 (xmkc) now holds the kick about one Vgs below ng, so xqsd keeps 0.6 V or more and xmsu sees about zero Vgs (1.4 nA at ss_hot).

After the change every MOS keeps Vds above Vdsat and every npn13G2 at least 0.4 V of Vce at the four corners; the smallest margin is 0.16 V at ss_hot, in the gm tail at this step and in the quad sinks after the tail change of the next section (doc/bias.rst). The core branches now carry 60.3 and 61.1 µA at ss_hot, so the mirror error fell from 7.8 % to 1.3 %, and the PTAT currents rose with it: the gm tail was 7.0 mA at ss_hot against 6.1 mA at tt until the tail reference took a Vbe/R share. The bias loops keep 79 to 90 degrees of phase margin at the four corners (`make bias-loops`), and the startup bench starts at every corner (start_ratio 1.000000).

Input compression point with the redrawn core's counts
------------------------------------------------------

With the new counts and the bias of Bias headroom, the compression sweep on the schematic (`signoff sim sweeps/noomix.toml compression_sweep --corner tt,ss_cold --schematic -j 2`, the command of `make p1db` with --schematic) gave an input 1 dB compression point of -5.56 dBm at tt and -6.56 dBm at ss_cold, against the -6 dBm that the design keeps. The small-signal gain is 20.4 dB, 1.3 dB above the first core's 19.17 dB on the schematic, because eight gm units and eight instances per quad device lower the base and emitter resistances: the frozen transconductance of the noise bench rose from 16.9 to 19.25 mS. The same RF input therefore drives 14 % more RF current into class-A stages whose DC currents are unchanged, and at ss_cold the PTAT tail is only 4.29 mA.

Each variant below changed one thing in a scratch copy of the ss_cold sweep deck, run at -30 and -6 dBm on the schematic. The figure is the gain at -30 dBm less the gain at -6 dBm, which must stay under 1 dB.

.. list-table::
   :header-rows: 1

   * - Variant
     - Gain at -30 dBm (dB)
     - Drop at -6 dBm (dB)
   * - as built
     - 20.41
     - 1.155
   * - vb_quad drop back at 2.42 V (quad Vce 0.25 V larger)
     - 20.41
     - 1.160
   * - LO buffer loads 16 % larger (more LO swing)
     - 20.40
     - 1.179
   * - quad sink emitter resistors 13 % lower (quad current 15 % up)
     - 20.42
     - 1.085
   * - gm tail emitter resistors 13 % lower (tail 15 % up)
     - 20.58
     - 1.044
   * - both of the last two
     - 20.59
     - 0.946
   * - zero-TC reference 15 % up (bias only)
     - 20.43
     - 1.079
   * - tail reference 70 % PTAT and 30 % Vbe/R (bias only)
     - 20.68
     - 0.997
   * - both bias changes
     - 20.69
     - 0.885

The quad's Vce and the LO swing do not set the compression. The current of both class-A stages does, and at -40 C the PTAT tail most. The bias now feeds the gm and LO tail reference with 70 % PTAT and 30 % Vbe/R current (xmpp and a new copy xmpd of the Vbe/R master), which keeps the tail at 6.08 mA at tt and raises it from 4.29 to 4.91 mA at ss_cold while lowering it from 6.99 to 6.15 mA at ss_hot, and raises the zero-TC reference by 15 % (xmzp, xmzc), so that each quad sink side carries 2.78 mA at tt. xrq is shortened so that the vb_quad drop stays 2.17 V at the larger current. The core is unchanged. A 60 % PTAT mix was tried as well, but its ss_cold operating point failed with the self-heating NaN, and it was not pursued. The supply current at tt rises by about 0.7 mA.

The same sweep on the schematic after the change (`signoff sim sweeps/noomix.toml compression_sweep --corner tt,ss_cold --schematic -j 2`) gives an input compression point of -5.03 dBm at tt and -5.74 dBm at ss_cold.

.. list-table::
   :header-rows: 1

   * - RF input (dBm)
     - -30
     - -14
     - -12
     - -10
     - -8
     - -6
     - -4
     - -2
     - 0
   * - gain at tt (dB)
     - 20.46
     - 20.39
     - 20.34
     - 20.26
     - 20.11
     - 19.80
     - 19.11
     - 17.62
     - 15.65
   * - gain at ss_cold (dB)
     - 20.69
     - 20.60
     - 20.53
     - 20.42
     - 20.24
     - 19.81
     - 18.92
     - 17.39
     - 15.49

Start-up fault CPU time
-----------------------

With the start-up device removed (the fault no_startup) the bias core stays off after the supply ramp, and from the end of the ramp the transient step falls to about 6 ps: at ff_cold a run to 1.2 µs took 45,700 time points, against 1,371 for a 2 µs run in which the core starts (scratch decks, schematic). Reading at 2 µs therefore cost 559 s at ff_cold. The start-up itself is over by the end of the ramp: at ff_cold the PTAT drop is within 1 % of its final value at 0.72 µs and within 0.1 % at 1.01 µs.

The startup bench now reads the ramped value 0.2 µs after the ramp ends (1.2 µs), many times the settling of the bias loops, whose crossings lie near 150 MHz. The reference comes from an operating point at full supply with a .nodeset on the core's diode node and its emitter resistor, which finds the on state with the start-up device missing too, in place of a second 2 µs transient. Over the four corners the bench gives start_ratio 0.999999 to 1, and with the fault 0.00078 to 0.0010. At ff_cold the fault run takes 114 s of CPU and the normal run 4.9 s (`signoff sim signoff/noomix.toml startup --corner ff_cold --schematic -j 1`, the fault in a patched copy).

Measurement windows and CPU time
--------------------------------

The conversion and S11 figures are least-squares fits at the known tone frequencies, so a window needs no whole number of cycles. On one 200 ns record at tt the conversion gain over 10 to 60 ns, 20 to 70 ns, 50 to 100 ns and 100 to 200 ns agreed within 0.001 dB (21.7684 to 21.7694 dB), so the conversion deck settles 20 ns and fits the next 50 ns. The S11 deck fits 50 ns after 20 ns, with the LO leaking back at 5.79 GHz and each tone's image about the LO in the fit, so the 10 MHz between the LO and the 5.8 GHz tone needs no 100 ns window. On one 120 ns record at tt (extracted core) windows of 50, 60, 70, 80 and 100 ns gave each S11 within 0.03 dB. A 10 ps maximum step gave the same gain as 5 ps within 0.0003 dB and took no less CPU time (98 s and 101 s for both conversion transients at tt), because ngspice's own error control sets the step, so the decks keep 5 ps. CPU times per bench are in doc/cpu_time.rst.

IF offset under mismatch
------------------------

The design target for the IF offset is 20 mV at 3 sigma, inside the 30 mV of the stretch row. The first drawn core gave -49.7 mV at 3 sigma about a mean of -4.7 mV (sigma 15.0 mV, 20 samples at tt, extracted core). The kit draws mismatch per instance (10 % area sigma for each npn13G2), so only more instances and larger resistors lower it, and design review D5 split that variance as IF loads 39 %, quad 46 % and followers 15 %.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Run
   * - 1
     - eight instances per quad device, three followers per side, IF loads rppd 6 x 9.4 µm (419 Ω), with the bias of Bias headroom
     - 1.82
     - 5.63
     - 18.69
     - `signoff sim signoff/noomix.toml offset --corner tt --schematic -j 1`, 20 samples, schematic
   * - 2
     - the bias of Input compression point (quad sinks 15 % up, 1.16 V on the loads) and two follower collector diodes per side
     - 0.70
     - 7.19
     - 22.27
     - the same command, schematic
   * - 3
     - IF loads rppd 8.5 x 13.4 µm (418 Ω), four followers per side
     - 1.73
     - 5.58
     - 18.48
     - the same command, schematic

The first attempt met the target. A sensitivity run of the same deck without mismatch (scratch copies, tt, schematic) splits the new sigma. Each quad device's eight instances made 10 % larger move the offset by 3.9 mV, so each device's 3.5 % group sigma gives 1.4 mV and the quad 2.8 mV. The three followers of one side made 10 % larger move it by 4.0 mV, which gives 2.3 mV per side and 3.3 mV for both. A 1 % longer load moves it by 9.5 mV, and 200 kit draws of the 6 x 9.4 µm rppd gave a 0.22 % sigma (0.69 % for the old 2 x 3 µm), so the loads give 2.9 mV. Together that is 5.2 mV against the 5.6 mV of the samples. The collector diodes of the followers and their NMOS sinks add less than 0.1 mV each.

The second attempt raised the quad current and with it the DC drop on the loads by 15 %, which scales the loads' and the quad's shares alike, so the target was missed. The extra collector diodes add two instances to the netlist, so every later instance draws other numbers from the same seeds, and part of the rise from 5.63 to 7.19 mV is the other draw of 20 samples. The third attempt doubles the load area (0.153 % sigma in 200 kit draws) and spreads the followers over four instances per side, and meets the target again at 18.48 mV (sigma 5.58 mV about a mean of 1.73 mV), with the quad current of the second.


A cold-start operating point failed in 9 of 20 mismatch samples with a NaN from the HBT self-heating, and the same samples run with the HBT mismatch taken out. The offset bench therefore ramps the supplies from zero with uic and turns the LO on at 1 µs; on two samples that both forms finished, the offsets agreed within 0.002 mV.

The drawn core keeps three followers per side with the 8.5 x 13.4 µm loads of the third attempt, because its follower row holds ten unit slots, two collector diodes and three followers on each side. On the extracted core the offset bench then gives a 3 sigma offset of -42.4 mV about a mean of -22.4 mV (sigma 6.65 mV, `signoff sim signoff/noomix.toml offset --corner tt -j 3`, 20 samples, extracted c), so the spread stays near the schematic's and the mean carries the miss. Without mismatch the same deck gives -23.0 mV extracted against +0.87 mV on the schematic, and 0 mV on both with the LO off, so the mean is the LO mixing with itself through the wiring. The extracted netlist couples bp 10.7 fF to rfp and bn 13.4 fF to rfn, while each couples less than 1 fF to the other side's gm base: every p net rises on the left of the device column and every n net on the right, so each quad base track runs beside and across its own side's gm base riser, and the two LO phases reach the gm pair as a differential signal that the quad converts to DC. The core was then redrawn so that no LO track runs beside an RF track (Core drawn for capacitance, below).

Core drawn for capacitance
--------------------------

The first redraw of the core carried its currents but put about 290 fF on each quad base node (16 device bases, wiring on 2 µm tracks across the whole ladder with risers outside it, and 50 fF from bp to bn), 84 to 90 fF on each gm base, and a differential LO-to-RF coupling of 22.5 fF, which became the -23 mV mean of the IF offset. In the present drawing each quad base rises on Metal3 inside the array, from its base resistor's head through the four quad rows to its Cq, which stands in a band of its own just above the quad. The quad base tracks are 1 µm wide, 3 µm apart and reach only their own units, and their order alternates from row to row. No LO track runs beside an RF track anywhere, so no cage or twist was needed. `make coupling` reads the coupling table from the extraction (doc/layout.rst).

Four things were met on the way:

- A widened gm riser tap in the base resistor row came 0.1 µm from a head landing on Metal2 (DRC M2.b), so the row's track was moved up 0.3 µm.
- A quad track under 1 µm leaves the stub's Via1 box fewer than the two guaranteed cuts that the base current needs, so 1 µm is the narrowest quad base track.
- In a scratch AC deck that worked out the base node capacitance, ngspice read the literal (0+1j) as a real number and gave -47 fF; the function j() gives the imaginary unit.
- Each quad base node still carries 161 fF (95 fF of device bases, 31 fF of wiring to ground, 9.7 fF to the other phase counted twice, 11 fF to e1 and e2). Widening the bp-bn gap from 3 to 6 µm took the coupling only to 9.0 fF, so what is left sits in the stubs and the abutting kit cells.

Branch currents of the redrawn returns
--------------------------------------

The branch rows compare each DC branch of the extracted core with a schematic copy in the same deck (benches/core_gm.sp). On the first redraw the quad sinks read -4.9 %, because the generated resistor heads and small vias added about 3 Ω to their 41 Ω emitter resistors. Both heads of each sink resistor are now run out with more contact rows (no guard ring, dummies tied to the ladder) and the r-riser and gnd-plate vias widened, which brings them to about -1 %. The output sinks read -1.8 %, because they have no degeneration and saw the drop of the ground spine and its stack, and a 30 µm spine (40 µm broke the TopMetal1 slit rule) with stacks spread along the source track brought them to about -1 %. With its heads run out the tail reads about +1.2 %, because Magic gives the run-out poly no sheet resistance, so the drawn heads extract lower than the model's heads.

The first run of `make core-hires` found no operating point. Nineteen floating poly pieces that carry only capacitors left the matrix singular, and the extraction script now drops those capacitors. signoff has no setting for Magic's extraction style, so that target extracts the core itself. Magic's resistance extraction crashed on the generated cells' own labels, which the script strips, and the script places each npn13G2 emitter on its net from the collector and base (layout/hires.py).

Model limiter knee
------------------

The first fit of the model's Rapp limiter at tt ran to a smoothness of 505, a hard clip. The frozen gm path loses only 0.2 dB at -10 dBm against the incident wave and 1.6 dB at -4 dBm, so the least-squares fit pushes the knee as hard as it is allowed. At that smoothness the model's power law |x/isat|^1011 overflows to infinity a little above twice isat, and the limiter then returns zero current instead of isat. The fit was then bounded to a smoothness of 0.5 to 10, with tt and ss_hot on the bound, and that limiter lost only 0.0007 dB at -10 dBm where the gm path lost 0.146 dB. The limiter now takes its power law of |x|/isat below the knee and of isat/|x| above it, which cannot overflow at any smoothness, so the bound is 1000, and a soft knee ahead of it carries the early compression (doc/model.rst).

Quad conversion above 2/π
-------------------------

The quad block bench gives an IF current 0.642 times the RF current that the same injection puts through the frozen quad at tt, 0.85 % more than the 2/π (0.637) of ideal switching, which a plain tanh steering cannot reach. The split of the injected current between the quad and the sink chokes does not explain it: with ammeters in series with the chokes, their RF current was 0.174 mA frozen and 0.172 mA switching (scratch copies of the block decks at tt, not committed), which moves the quad's share by 0.2 %. The cause is not found. The model scales the tanh steering by kq, the measured ratio over the fundamental of tanh at the measured base drive, so the excess is carried into the model as measured. kq is 1.006 to 1.011 over the corners.

Operating point from a nodeset
------------------------------

The 1 TΩ node shunt is out of the [spice] options. Every whole-macro deck whose transient starts from an operating point includes benches/operating_point.inc, a .nodeset on the top-level nets and the bias nodes, taken from a converged operating point at tt, with each net that follows VCC written as an offset from {vdd}. With it the operating points of the conversion, s11, s11_sweep, detector, power_order and compression_sweep decks converge at the four corners and at the three crossings, where without it the s11 deck stopped on the HBT self-heating NaN at ss_cold. The startup deck scales the same seeds by vstart, because uic takes a nodeset as the state at zero time, and its ramp must start from zero. A supply ramp was not used for the RF benches, because their 5 ps step would run through the microsecond that the bias needs to settle.

The seeds do not follow a change of the bias. Stale seeds after the bias change below stopped the s11 operating point at tt, and so did seeds regenerated from a converged state, so the nodeset must be regenerated and checked at every corner whenever the bias moves.

LO swing on the extracted base network
--------------------------------------

First attempt: with each quad base node cut to 161 fF and the buffer unchanged (200 ohm loads, 2.7 nH peaking), the s11 bench of a .ci/run gave 0.148 V (ss_cold) to 0.191 V (ff_cold) per side at the quad bases, against the 0.2 V of lo_swing. A scratch copy of the s11 deck with the RF off (whole macro, extracted c, four corners) split the loss: Cq and the base node pass 0.77 of the buffer output at every corner, and the buffer output itself swung 0.197 V at ss_cold and 0.243 V at tt, with the LO tail at 2.28 and 2.64 mA. From those swings the output node carries about 0.21 pF, against which a 200 ohm load in series with 2.7 nH presents about 145 ohm. A series R-L load across a capacitance peaks where its reactance is about 1/(omega C) and R is small: 100 to 150 ohm with 5.3 to 6.5 nH gives 190 to 225 ohm in that estimate.

Second attempt: three pairs were run on the same scratch deck at the four corners, 123 ohm with 5.6 nH, 141 ohm with 6 nH and 162 ohm with 6.5 nH, which gave 0.222, 0.217 and 0.214 V per side at ss_cold and 0.296, 0.287 and 0.282 V at tt. The buffer now has 123 ohm loads (rppd 3 x 1.155 um) and 5.6 nH coils. Cq, the tail current and the core are unchanged. The collectors sit about 0.6 V under VCC, so the base-collector junction of the on device is forward biased by about 0.1 V at the swing's extremes.

Simulator tolerance and CI time
-------------------------------

The .ci/run on the redrawn core took 33.8 minutes on 8 cores (1510 s in the noomix spec runs), over the 30 minutes allowed, with reltol = 1e-4 on every run. With the ngspice default of 1e-3, the conversion and s11 benches at tt took 201 s of user CPU against 524 s, and read 19.414 against 19.533 dB of conversion gain, -0.280 against -0.289 dB of compression, 19.343 against 19.339 mA of supply current, 0.2949 against 0.2949 V of LO swing, and S11 0.2 to 0.3 dB less deep (-26.10 against -25.83 dB at 5.725 GHz) (`signoff sim signoff/noomix.toml conversion s11 --corner tt`, one run in a copy with the option changed). The macro's runs now use 1e-3. Two decks keep 1e-4 with their own .options line: the offset deck, whose figure is a millivolt on a volt of common mode, and the start-up deck, whose supply ramp stopped on a timestep too small in the detector followers at ss_hot and ff_cold with 1e-3 (in that CI run), as an earlier ramp had at ss_cold. The next .ci/run took 19.1 minutes.

Off HBTs and the self-heating NaN
---------------------------------

The CI run on the redrawn core lost the core bench at tt (every stepping method failed) and, on this machine too, the model bench at tt, where the noise bench's frozen deck found no operating point. One npn13G2 with its base held at 0.1 V or less against its emitter, or with all three terminals on one node, sends a NaN into the temperature limiter of the kit's self-heating model in the first Newton iteration of an operating point; held at 0.3 V it does not (single-device decks at tt, not committed). The core's 16 end dummies, and the detector followers with their sink off in TM = 00, are such devices, so every operating point of the macro starts with that NaN, and whether gmin stepping then recovers depends on the seeds: the same deck failed or passed as options or temperature moved a little (the core bench at 10 to 50 C, the frozen deck with a hold of 0.10 to 0.25 V). The bias block alone with its seeds converges without it. Seeding the nets inside the core (gm and quad collectors, quad bases, follower collectors, sink emitters) removed every failure seen: the core bench at the four corners and at 0 to 50 C over the four process corners, the frozen deck at every hold tried, and the start-up fault at tt, where the reference operating point with the start-up device removed had failed. The core bench's seeds are written from benches/operating_point.inc by `python3 -m noomix.seeds write`, and a test checks that they are. A floating collector on the dummies removed the NaN from the core bench alone, but not from the whole macro, and the dummies stay tied to ground.

Bias mismatch and supply current
--------------------------------

A sensitivity run of the bias block bench at tt (each npn13G2 area up by the kit's 10 % sigma in turn, each MOS gate offset by its kit sigma, each rppd length up by 1.5 % and width up by 10 nm) split the tail current's spread. With one Nx = 1 device against one Nx = 8 device, the delta-Vbe pair gave 3.9 and 3.7 % of tail per sigma, and the single xqp 1.5 %. The resistors of the PTAT core (xr1) and of the tail reference (xrp) gave 1.3 and 1.7 % per 1.5 % of sheet. The PTAT core's positive loop gain of 0.35 multiplies its own errors by about 1.5, so the pair's drop (ptat_drop_mv of the supply bench) spreads by 3.6 % even with 4 against 32 units.

With the pair as 4 against 32 units, xqp as four units and xr1 and xrp each as four strips, 20 samples at tt of the supply bench gave a tail sigma of 3.34 % and a supply current of 19.11 mA mean with 0.443 mA sigma. A pair of 8 against 64 units gives 1.6 and 0.6 % per unit sigma in the sensitivity run, about 2.9 % of tail in all. Either array left the operating point of the whole macro at tt without convergence, while every change of the bias alone converged, so the pair is back at one against eight and the rest is kept.

First attempt at supply_current_3sigma: with the pair at one against eight, the supply bench (20 samples at tt, extracted c) gave a mean of 19.39 mA and a sigma of 1.248 mA, 23.34 mA at 3 sigma, with a tail sigma of 7.99 %.

Second attempt: the pair as 4 against 32 units, run again once the seeds inside the core were in (see Off HBTs and the self-heating NaN), still left the whole macro without an operating point at tt (the scratch copy of the s11 deck with the RF off), while ss_cold, ss_hot and ff_cold converged.

Third attempt: 2 against 16 units converged at the four corners and gave 19.19 mA mean, 0.643 mA sigma and 21.12 mA at 3 sigma (tail sigma 4.34 %); 3 against 24 units converged at the four corners and gave 19.03 mA mean, 0.569 mA sigma and 20.74 mA at 3 sigma (tail sigma 3.90 %), which met the row (supply bench, 20 samples at tt, extracted c). But with 3 against 24 units the delta-Vbe drop rose from 43.1 to 45.7 mV at ff_cold (56.3 to 55.4 mV at tt), the bias currents there rose by 6 to 10 % (the supply current of the scratch deck from 20.1 to 21.8 mA, the tail from 6.5 to 7.2 mA), and in the .ci/run that followed tail_monitor_moved fell to 9.28 % at ff_cold against its 10 %. The cause of that rise at -40 C was not found in this work. The pair is 2 against 16 units, with which tail_monitor_moved is 19.3 % at ff_cold and the scratch deck's supply current at ff_cold is 19.9 mA; supply_current_3sigma stays unmet (21.18 mA at 3 sigma on the present drawing, whose extracted netlist hands the 20 samples' draws to the devices in another order) and is listed in signoff/pending.

