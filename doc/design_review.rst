Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. The table keeps each fault found, its severity, the fix taken into the circuits and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The model drove RL ‖ CL straight onto its pins, so the 2 kΩ ‖ 1 pF bench load fell across RL and the model read 1.7 to 3.4 dB low.
     - high
     - The model's IF output drives each pin through a follower whose gain and output resistance come from the if_load block bench.
     - model_agreement at every corner (model bench); tests/test_model.py runs the model with the load removed and attached
   * - R2
     - 1 kΩ base resistors become 1.12 kΩ at res wcs and 125 C, and the bias node adds its own output resistance, so quad and LO buffer devices failed base_resistance.
     - high
     - Base resistors of at most 700 Ω (630 Ω drawn) to follower-driven nodes of at least 0.3 mA.
     - base_resistance (breakdown bench, 3.6 V, -40 and 125 C, tt, ss_cold, ff_cold)
   * - R3
     - Bias strings and follower sinks stood above the Vce budget, and the quad-base follower saw several kΩ at its base.
     - high
     - sg13_hv NMOS sinks under strings and followers, diodes in follower collectors, every bias npn listed at 3.6 V.
     - vce_peak and base_resistance, whose bench finds every npn13G2 in the netlist
   * - R4
     - The LO buffer's off device reached 2.24 V at LO -10 dBm, 3.6 V, -40 C.
     - high
     - Buffer bases at VCC - 1.1 V, loads hung from one shared rppd dropping 0.4 V.
     - breakdown bench, LO at -4 and at -10 dBm
   * - R5
     - An npn detector sink turned off at its base left an open base with its collector near 2 V.
     - medium
     - The detector sink is an sg13_hv NMOS switched at its gate.
     - breakdown bench in TM = 00
   * - R6
     - With VDD absent a pulled-up level-shifter output turned both gates and the detector sink on.
     - medium
     - The pulled-up state means off, with a VCC inverter after the pulled-up node.
     - project row power_order (VDD at 0 V)
   * - R7
     - A noise bench with the LO port at DC left the quad balanced, so the RF-to-IF gain was zero and the noise figure infinite.
     - medium
     - The quad's base nodes are ports of quad, so a noise deck can hold them at bias ± 0.25 V.
     - noise bench at tt, which prints nf_ssb_db with frozen_gain_db beside it (doc/noise.rst)
   * - R8
     - The quad sinks' noise was left out of the budget and added 1.6 to 2.0 dB.
     - medium
     - Each quad sink feeds its emitter node through an off-core RF choke with a cap_cmim bypass at the sink.
     - noise bench at tt, which prints the sinks' share of the RF output noise as sink_noise_pct

A second reading of the plan, also without simulation, added three cases, numbered S1 to S3 here. Each was then run or reasoned against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Rows that the specification sets on the extracted core (corner gain, compression, S11, peak Vce, model agreement) were judged on the schematic only, so 0.8 dB of layout capacitance at ss_hot could ship a macro under 12 dB unseen.
     - high
     - The drawn core is a listed leaf cell with its layout, so every bench of the whole macro simulates the extracted core. cg_typical is also read from a schematic run.
     - every row of signoff/noomix.toml; signoff/mixer_core.toml for the core alone
   * - S2
     - The tail monitor read I_tail x R_E on the same rppd that sets the PTAT tail, so a resistor spread left the reading still while the tail moved, and an open R_E strip moved it the wrong way.
     - high
     - The tail returns to ground through a separate rsil sense resistor, and DCMON reads its top end.
     - project rows tail_monitor, tail_monitor_changed and tail_monitor_moved; fault monitor_on_ground
   * - S3
     - No bench selected TM = 10, so a dead or misrouted tail gate passed every row.
     - medium
     - The tail_monitor bench runs TM = 10 at every corner with the DCMON load.
     - tail_monitor at every corner; fault monitor_on_ground

Review of the first landing
---------------------------

The first transistor-level landing was read and partly re-run. Each case below was seen in a simulation unless it says reasoned.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Every MOS of the bias block gave its junction area a million times too large (as=2u is 2 mm²). The bias nodes carried nanofarads, so after a supply ramp the PTAT core was still off at 3 µs and start_ratio read 0.0007.
     - high
     - Areas in square metres and perimeters in metres on every MOS.
     - startup at every corner; fault no_startup
   * - L2
     - With L1 mended, the start-up ramp at ss_cold stopped with 'timestep too small' in the detector follower.
     - medium
     - See the design note on the ss_cold start-up.
     - startup at ss_cold
   * - L3
     - The bias references xqv, xqp and xqz sat two Vbe from collector to emitter (up to 1.72 V) and saw 8.45 kΩ and 3.73 kΩ from a lifted base. The same loop had no DC solution with the base held, which stopped the breakdown command.
     - high
     - A resistor in each reference collector (20 kΩ, 1.8 kΩ and 1.5 kΩ) drops about 0.45 V, so each reference stays under 1.5 V Vce. An NMOS cascode was tried first and dropped (design note on the reference collector resistors).
     - vce_peak and base_resistance at 3.6 V, -40 and 125 C
   * - L4
     - The gm stage gave 19 mS against 13 mS, so each quad emitter node carried about as much RF current as bias at -10 dBm, the input 1 dB compression point was near -7 dBm and the quad peak Vce reached 1.945 V at ff_cold.
     - medium
     - The quad runs at 2.4 mA per pair with a 417 Ω load, which keeps the 1.0 V drop and trades 2.6 dB of surplus gain for headroom.
     - compression at every corner; make p1db at tt and ss_cold
   * - L5
     - The tail monitor read the rppd that sets the tail, and no bench selected TM = 10 (as S2 and S3).
     - high
     - rsil sense resistor and the tail_monitor bench.
     - tail_monitor at every corner
   * - L6
     - A 200 ns whole-macro transient took about 3 CPU-minutes, while the IF amplitude had settled by 50 ns.
     - medium
     - A least-squares fit at the known tones on a 50 ns window after 20 ns of settling.
     - doc/cpu_time.rst; the whole CI run
   * - L7
     - A one-square rsil sense resistor reads its own film, with ±14 % spread and 3100 ppm/K, and shared ground resistance moves a small reading (reasoned).
     - medium
     - The rsil carries a sixth of the tail's emitter drop, has its own ground return, and the tester's window is set from its spread (design note on the tail monitor).
     - tail_monitor rows with the tail changed on purpose
   * - L8
     - One diode-stack gate for the three reference cascodes would leave xqp with 0.17 V Vce at 125 C (reasoned).
     - medium
     - No cascode was kept: the collector resistors of L3 need no gate, so no shared gate exists.
     - startup, vce_peak and base_resistance at every corner; the crossings

Review of the built specification
---------------------------------

Once every row was met with the core drawn and extracted with capacitance only, the circuits, benches, layout script, model, measurement code and documents were read and parts re-run from the CI run's own decks. Each case was seen in a simulation or read in a file.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The core's wires carried milliamperes through single via cuts and 0.4 µm tracks. Extracted with wire resistance the tail fell from 5.92 to 2.91 mA at tt and the core's gm from 18.68 to 14.07 mS (13.07 mS at ss_hot).
     - critical
     - The core is redrawn on shared drawing procedures that size every via array and track from its current at 125 C against half the kit's limits, and its configuration extracts with wire resistance.
     - rows tail_loss (within 5 %) and gm (at least 16.2 mS) of signoff/mixer_core.toml on the rc extraction; fault tail_single_cut (one Via2 cut on the rsil's return), caught by tail_loss at 18.7 to 25.5 %
   * - D2
     - The tail monitor's sense point sat on the wire that carries the tail current, so with wire resistance DCMON read 47.2 mV against I x R = 12.8 mV.
     - high
     - A Kelvin wire from the rsil's own head to the mon port, apart from the current path.
     - row kelvin_sense of signoff/mixer_core.toml on the rc extraction (-6.5 to -10.9 %, the upper head's 0.45 Ω left out by design); tail_monitor in signoff/noomix.toml on the c extraction
   * - D3
     - Every figure labelled extracted left out wire resistance, so D1 and D2 passed every row.
     - high
     - Every figure called extracted in the README and the datasheet says whether its extraction holds wire resistance.
     - the README's and the datasheet's labels (read)
   * - D4
     - No substrate contact lay within 21.8 µm of any npn13G2, no ring parted the quad from the gm pair, and no npn dummy ended a row.
     - medium
     - A contacted substrate ring around each device row, and npn13G2 end dummies on the gm pair and quad rows.
     - DRC and LVS of the core in signoff/mixer_core.toml
   * - D5
     - The IF offset (-49.7 mV at 3 sigma) was put down to the quad alone, while a fit of the 20 samples gives the loads 39 %, the quad 46 % and the followers 15 % of its variance. The kit draws mismatch per instance, so Nx does nothing.
     - high for if_offset
     - Eight instances per quad device, three followers per side (two collector diodes), IF loads rppd 8.5 x 13.4 µm at the same 418 Ω. On the schematic the spread meets the 20 mV target (18.7 mV at 3 sigma with 6 x 9.4 µm loads). The extracted core adds a -22.4 mV mean from the LO's self-mixing through the base-track crossings, so the row is still unmet (design note on the IF offset).
     - if_offset; conversion, compression and breakdown at every corner
   * - D6
     - At ss_hot the PTAT mirror and the cascode of the bias were out of saturation, the core branches 7.8 % apart, the beta helpers near 0.1 to 0.3 V Vce, and with the LO off the quad sinks at 0.30 V Vce.
     - medium
     - PTAT mirror four times and cascodes four times wider, helper diodes six times wider, the vb_quad drop at 2.17 V, a 3.9 kΩ collector resistor on the Vbe/R follower xqvf, a follower clamp on the start-up sense device (design note on bias headroom).
     - the bias operating-point table at every corner (doc/bias.rst), startup at every corner, make bias-loops, make crossings
   * - D7
     - The noise figure was referred to the source at the corner's temperature, not 290 K (11.49 dB at ss_hot where the standard figure is 12.78 dB).
     - medium
     - The devices' noise is scaled by T / 290 K and the image band's source noise counted at 290 K, F = 1 + r + (F_sim - 1 - r) T / 290 K with r the image-to-RF gain ratio squared, in the noise bench and in the model. It reads 0.14 dB under the simpler 1 + (F_sim - 1) T / 290 K at ss_hot, which scales the image's source noise as well (doc/noise.rst).
     - nf_ssb; tests/test_noise.py with a source at another temperature
   * - D8
     - Half the RF output noise came from the gm pair, and ngspice's VBIC code adds an _rbp term across the emitter resistance nodes that the device does not make.
     - medium
     - Eight gm units per side at the same 6 mA. doc/noise.rst gives the figure with and without the misplaced term.
     - nf_ssb; s11 and compression at every corner
   * - D9
     - The detector's reading with the LO off at one corner overlaps the LO-on reading at another, so a dead LO can pass.
     - medium
     - Open. A replica reading (TM = 11) belongs to the power-down and detector-reference work, which is not built yet.
     - none yet: detector-reference rows come with the TM = 11 mode
   * - D10
     - The datasheet took minimum and maximum over the four corners only, and its absolute maximum RF input lay below its own P1dB figure.
     - medium
     - The characteristics take minimum and maximum over the locked corners and the crossings, each labelled with its run (make datasheet-data), and the ratings come from the breakdown command at RF -4 dBm and LO -4 and -10 dBm, 3.6 V, -40 and 125 C (make ratings).
     - the datasheet's tables; make ratings
   * - D11
     - The model's compression did not follow its own gm-path bench (-0.0007 dB at -10 dBm where the bench loses 0.146 dB).
     - medium
     - A soft knee (isoft) ahead of an overflow-free Rapp limiter, fitted to every gm-path point; the model bench prints its own compression at -10 dBm beside the whole macro's.
     - model_agreement; the model bench's compression beside the transistors'
   * - D12
     - The breakdown command keeping only its first LO level, or the model's LO port at the full source amplitude, passed every test.
     - medium
     - Known-answer tests for the model parameters, the gm path and the quad switching, and a known circuit whose peak Vce occurs at the low LO level.
     - tests/test_model.py (test_parameters_from_known_records) and tests/test_breakdown.py with tests/cases/breakdown_lo_low.spice (test_peak_at_the_low_lo_level); each slip, applied to a scratch copy, fails the suite
   * - D13
     - The review table gave NMOS cascodes as the fixes of L3 and L8 where the bias has collector resistors, and the model took the loaded IF level as its unloaded source.
     - low
     - L3 and L8 corrected above; the model takes the unloaded IF level.
     - reading; the model's IF DC against the if_load bench
   * - D14
     - The layout script held about 660 numeric literals, and make layout deleted the whole build/layout folder.
     - medium
     - One shared file of drawing procedures, named coordinates, and a build folder per block.
     - layout/draw.tcl serves layout/mixer_core.tcl, whose counts, sizes and currents are named variables; make layout builds in build/layout/mixer_core/

The plan change that followed was worked through by hand from the netlists and the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A power-down that only turns the bias off leaves each IF follower driving the 2 kΩ load from a base held at VCC by RL, about 2.5 mA per side.
     - critical
     - One sg13_hv PMOS header cuts VCC from every analog block but tm_switch. The power-down mode is not built yet.
     - none yet: a standby-current row comes with the power-down mode
   * - P2
     - With no current, npn stacks stand at 3.2 to 3.6 V Vce.
     - high
     - The same header, so that the internal supply falls to ground. Not built yet.
     - none yet: the breakdown command in the power-down state comes with the mode
   * - P3
     - About 40 more npn13G2 instances take a whole-macro transient from about 100 to 140 to 160 CPU-seconds, which with new rows puts CI near 38 minutes.
     - high
     - The counts were timed on the schematic before the redraw (157 s for the conversion bench at tt against 145 s). The start-up bench reads 0.2 µs after its ramp with an operating point as reference, so the start-up fault takes 114 s at ff_cold instead of 559 s, and the breakdown command lifts one unit per group of parallel units. The whole macro keeps the c extraction of the core, because rc took 2.8 times as long.
     - doc/cpu_time.rst; .ci/run within 30 minutes
   * - P4
     - A base route carries microamperes, so current alone allows single cuts and thin tracks, and three vias with 200 µm of Metal3 take the gm base past 1 kΩ at the kit's highest resistance.
     - medium
     - Base routes of every npn13G2 that can pass 1.5 V Vce are drawn wide with via arrays, at most 30 Ω of wire.
     - the base-route wire worked from the drawn geometry at the kit's highest values (25.3 Ω quad, 25.7 Ω gm, doc/layout.rst); base_resistance on the c extraction, because Magic extracts no resistance in the wires to an npn13G2

Review of the redrawn core
--------------------------

With the core redrawn on current-sized wiring and extracted with wire resistance, the circuits, benches, GDS, extracted netlists, model, measurement code and documents were read and parts re-run. The plan review that followed added P5 to P9. Each case was seen in a simulation, in the GDS or in a file, except where it says estimated.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The drawn core put 72 to 90 fF on each gm base, and S11 fell to -10.97 dB at ff_cold in CI.
     - high
     - A 1.3 nH series L-match coil (Q = 10) per arm between the balun's DC blocks and the core, and the gm base tracks drawn 1.4 µm wide and 1.6 µm apart, which leaves about 55 fF per base.
     - project rows s11_match_5725, s11_match_5800 and s11_match_5875 (at most -15 dB) at every corner; the crossings were run on the earlier bias only
   * - R2
     - Quad base and gm base tracks side by side gave a 22.5 fF differential LO-to-RF coupling and a -23 mV offset mean.
     - high
     - Quad bases rise inside the array to Cq in a band of their own over the quad, so no LO track runs beside an RF track; four followers per side.
     - ``make coupling`` (differential sum +0.13 fF); offset without mismatch +2.34 mV extracted against +0.84 mV schematic; if_offset
   * - R3
     - The quad base tracks kept one order in every row, so bp and bn loaded the two LO phases unequally.
     - medium
     - Base and collector track order alternates from row to row; every differential pair's total capacitance is matched within 5 %.
     - the coupling table of doc/layout.rst (``make coupling``)
   * - R4
     - The LO reached the quad bases at 0.105 to 0.143 V per side against 0.25 V.
     - medium
     - Each base node cut from about 290 to 161 fF; the buffer loads cut to 123 ohm and resonated against the extracted base load by 5.6 nH peaking coils.
     - project row lo_swing on the s11 bench at every corner
   * - R5
     - The tail monitor's sense shared metal with the force path, and a sense moved onto the current plate passed the old window.
     - high
     - A four-wire sense from the body's edge of a 20 x 11.28 µm rsil of the same value, apart from the force run-out.
     - kelvin_sense within 2 % at every corner; fault sense_on_force_plate
   * - R6
     - A via call with no current accepted a single cut on a quad sink return.
     - high
     - via, stack and topvia take their current with no default, and every DC branch has a row against a schematic copy.
     - branch_tail, branch_sink1, branch_sink2, branch_out1 and branch_out2 within 2 %; faults sink_single_cut and tail_single_cut
   * - R7
     - The extraction used typical wire resistance at every corner.
     - medium
     - One recorded run with Magic's high-resistance style at ss_hot and ff_cold.
     - ``make core-hires`` (every branch within 5 %, doc/layout.rst)
   * - R8
     - The supply current spread by 1.27 mA sigma under mismatch, because the delta-Vbe pair is one instance against one.
     - high
     - The mismatch split was run (design notes). The tail reference is four units, the quad sinks are back at 0.6 mA per unit and the bias followers at 0.2 mA, which brings the nominal to 19.3 mA. The pair is now 2 against 16 units (4 against 32 found no operating point at tt; 3 against 24 met the row but raised the bias currents at ff_cold), which takes the spread to 0.660 mA sigma and 21.18 mA at 3 sigma, still 0.18 mA over.
     - project row supply_current_3sigma, unmet after three attempts and listed in signoff/pending
   * - R9
     - The ss_cold operating point rested on a 1 TΩ node shunt.
     - medium
     - The shunt is removed. Every whole-macro deck that starts from an operating point reads a typical .nodeset (benches/operating_point.inc), and the start-up deck scales it by its ramp. Off npn13G2 devices (the core's end dummies among them) send a NaN into the self-heating model's temperature limiter in every operating point, so the core bench, the frozen noise deck and the start-up deck seed the nets inside the core as well (design notes, Off HBTs and the self-heating NaN).
     - every bench of the CI run at every corner; the core bench at 0 to 50 C on the four process corners
   * - R10
     - The noise estimate froze schematic sub-blocks at a base drive the drawn core does not reach.
     - medium
     - The noise bench runs the whole macro with the extracted core, measures the LO drive at the quad bases at each corner, and freezes the quad there; switching noise is left out and said so.
     - nf_ssb; doc/noise.rst
   * - R11
     - The datasheet and several documents described superseded circuits and cited scratch run folders.
     - high
     - Every datasheet figure sits in a table that ``make datasheet`` writes from the CI run and the longer runs, and the prose quotes none.
     - reading; the tables are regenerated once the longer runs are made on this core
   * - R12
     - Four slips of the model's glue passed every test.
     - medium
     - Known-answer tests of the noise factor, the reference gain and the steering near x = 3; the model bench prints nf_model_db beside nf_ssb_db.
     - tests/test_model.py
   * - R13
     - The layout picture drew outlines only; six readers of ngspice's printed values; the tones defined in four modules.
     - low
     - Filled layers at part opacity; one reader (noomix/ngspice.py, printed) and one home for the tones (noomix/tones.py).
     - tests/test_ngspice.py; reading
   * - R14
     - The datasheet labelled S11 extracted without saying the core carries capacitance only; wire resistance worsens it.
     - low
     - The datasheet names the c extraction behind every S11 figure and claims typical and minimum for it alone.
     - reading
   * - R15
     - Each emitter Via2 pad stood 0.23 µm from a wide Metal2 track (94 pairs) and a Metal3 riser (6), under the kit's 0.24 µm (M2.e, M3.e). The kit's deck, shielded, flags no such pair.
     - medium
     - Collector tracks start 1.05 µm over the row; noomix/spacing.py measures Mn.e and Mn.f on Metal2 to Metal5 unshielded.
     - tests/test_spacing.py on the drawn core and on known cases
   * - P5
     - Retuning the buffer cannot reach 0.2 V per side while each base node carries about 0.27 pF.
     - high
     - The base node was cut first, to 161 fF; then the buffer's load was retuned on the whole macro with the extracted core, and the model bench prints the block deck's base drive (lo_block_drive_v), whose quad carries the extracted base wiring.
     - lo_swing; model bench
   * - P6
     - Returning the quad current alone leaves the supply above 21 mA at mean plus 3 sigma.
     - high
     - The bias followers were cut to 0.2 mA as well, and the pair made of unit arrays (R8).
     - supply_current_3sigma; make p1db
   * - P7
     - Mirroring cannot cancel same-side coupling, and a coplanar shield leaks.
     - medium-high
     - No LO track runs beside an RF track, so the same-side coupling is gone rather than shielded.
     - offset without mismatch; if_offset
   * - P8
     - DCMON is read against the tester's ground through shared resistance.
     - medium-high
     - The 2 % row at the core's gnd port now; doc/layout.rst gives the reading's shift per mΩ of shared ground.
     - kelvin_sense; the macro's row once it is assembled
   * - P9
     - A 1 + 8 pair leaves the tail near 5.9 % sigma, and the pair explains only part of the 7.9 %.
     - medium
     - The split: each pair device gives about 3.8 % of tail per sigma, the single xqp 1.5 % and the resistors 1.3 to 1.7 %. xqp is now four units and the pair 2 against 16 units, which gives a tail sigma of 4.53 % (20 samples at tt).
     - supply_current_3sigma
