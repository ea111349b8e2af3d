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

A second reading of the plan, also without simulation, added three cases. Each was then run or reasoned against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Rows that the specification sets on the extracted core (corner gain, compression, S11, peak Vce, model agreement) were judged on the schematic only, so 0.8 dB of layout capacitance at ss_hot could ship a macro under 12 dB unseen.
     - high
     - The drawn core is a listed leaf cell with its layout, so every bench of the whole macro simulates the extracted core. cg_typical is also read from a schematic run.
     - every row of signoff/noomix.toml; signoff/mixer_core.toml for the core alone
   * - P2
     - The tail monitor read I_tail x R_E on the same rppd that sets the PTAT tail, so a resistor spread left the reading still while the tail moved, and an open R_E strip moved it the wrong way.
     - high
     - The tail returns to ground through a separate rsil sense resistor, and DCMON reads its top end.
     - project rows tail_monitor, tail_monitor_changed and tail_monitor_moved; fault monitor_on_ground
   * - P3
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
     - An sg13_hv NMOS cascode in each reference collector.
     - vce_peak and base_resistance at 3.6 V, -40 and 125 C
   * - L4
     - The gm stage gave 19 mS against 13 mS, so each quad emitter node carried about as much RF current as bias at -10 dBm, the input 1 dB compression point was near -7 dBm and the quad peak Vce reached 1.945 V at ff_cold.
     - medium
     - The quad runs at 2.4 mA per pair with a 417 Ω load, which keeps the 1.0 V drop and trades 2.6 dB of surplus gain for headroom.
     - compression at every corner; make p1db at tt and ss_cold
   * - L5
     - The tail monitor read the rppd that sets the tail, and no bench selected TM = 10 (as P2 and P3).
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
     - Each cascode gate tracks its own reference.
     - startup, vce_peak and base_resistance at every corner; the crossings
