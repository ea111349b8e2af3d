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
     - not built yet (model_agreement is pending)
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
     - not built yet (noise bench is pending)
   * - R8
     - The quad sinks' noise was left out of the budget and added 1.6 to 2.0 dB.
     - medium
     - Each quad sink feeds its emitter node through an off-core RF choke with a cap_cmim bypass at the sink.
     - not built yet (noise bench is pending)
