LO path and test switch
=======================

Design
------

The LO enters at 50 ohm into ``lo_balun``, a lumped lattice balun that turns
it into a 400 ohm differential drive at 5.79 GHz. Each lattice arm is a
3.89 nH coil or a 0.194 pF cap_cmim, the reactance of sqrt(50 x 400) = 141 ohm.
The secondary is DC-blocked by 1.95 pF per side, so the buffer bases can sit at
vb_lo. The 700 ohm base resistors to vb_lo load the secondary with 1.4 kohm
differential, so a 600 ohm rppd across the secondary brings the load to
400 ohm. At -4 dBm this gives about 0.28 V amplitude per side at the buffer
bases.

``lo_buffer`` is an emitter-coupled npn13G2 pair (Nx = 2 each) on a 2.5 mA
npn tail (Nx = 3, 60 ohm rppd emitter resistor, driven from vb_ptat).
The bases sit at VCC - 1.1 V through 700 ohm rppd resistors. The 123 ohm rppd
loads hang from the lp and ln pins, and the shunt-peaking coils between lp,
ln and ls are placed at the top level. A shared 160 ohm rppd from VCC to ls
drops 0.4 V, which keeps the off device below 2.0 V at 3.6 V and -40 C.
The outputs drive the quad bases through Cq.

``lo_detector`` contains two npn13G2 emitter followers whose bases are the
buffer bases. Their emitters share a 1.95 pF hold capacitor and a 20 uA
sg13_hv_nmos sink (w = 0.68 um, l = 1 um, ratioed from the 0.25 mA vg_sink
unit). A diode-connected npn13G2 in each collector keeps the follower Vce
near 1 V. The hold node carries the LO peak less one Vbe.

``tm_switch`` translates sel_det and sel_tail from the VDD domain with two
ratioed level shifters. An sg13_hv NMOS input pulls an internal node down
against a weak sg13_hv PMOS (0.5 um / 10 um) and two VCC inverters give the
true and complement gate drives. The pulled-up state is off, so with sel_*
at 0 V, or with VDD absent, both transmission gates are open and det_gate is
held at ground. When sel_det is asserted, an sg13_hv NMOS passes vg_sink to
det_gate and the hold node reaches DCMON through an sg13_hv transmission gate.
sel_tail connects mon to DCMON the same way.

Top-level coils
---------------

The buffer needs 5.6 nH coils between lp and ls and between ln and ls. With
the 123 ohm loads they resonate the buffer output against Cq in series with
the quad base node (about 0.21 pF in all at each output, read from the
swings), which gives the largest load impedance that the loads allow.

Measured figures
----------------

On the whole macro with the extracted core, the CI run's s11 bench reads 0.215 V (ss_cold) to 0.320 V
(ff_cold) per side at the quad bases at LO -4 dBm (row lo_swing). The model bench prints the LO's fundamental
at the quad bases from its LO block deck, whose quad carries the extracted wiring of the base nodes, as half
of the differential base drive (lo_block_drive_v); the row reads peak to peak over two, harmonics included.

The table below is from the block testbench with the earlier buffer (200 ohm loads, 2.7 nH coils) and
has not been rerun with the present one. Block testbench ``benches/blocks/lo.sp`` (schematic, tt models) loads each
buffer output with 0.5 pF Cq into 700 ohm to 1.75 V and 80 fF to ground.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Value
     - Source
   * - Quad base amplitude per side
     - 3.3 V, 27 C, LO -4 dBm
     - 0.25 V
     - schematic, block testbench
   * - Quad base amplitude per side
     - 3.3 V, 27 C, LO -10 dBm
     - 0.235 V
     - schematic, block testbench
   * - Hold voltage
     - 3.3 V, 27 C, LO -4 / -10 dBm
     - 1.640 / 1.524 V
     - schematic, block testbench
   * - Highest npn13G2 peak Vce
     - 3.6 V, -40 C, LO -4 dBm
     - 1.71 V (buffer tail)
     - schematic, block testbench
   * - Highest npn13G2 peak Vce
     - 3.6 V, -40 C, LO -10 dBm
     - 1.58 V (buffer tail)
     - schematic, block testbench
   * - DCMON step, LO -4 to -10 dBm
     - 3.3 V, 27 C, TM = 01, whole macro
     - 120 mV
     - schematic, detector testbench
   * - DCMON leakage, VDD at 0 V
     - 3.3 V, 27 C, LO -4 dBm
     - 0.0037 uA
     - schematic, power_order testbench
   * - Detector sink current, VDD at 0 V
     - 3.3 V, 27 C, LO -4 dBm
     - 6e-9 uA
     - schematic, power_order testbench

The buffer tail device reaches 1.71 V, above 1.5 V, so its base must see at
most 0.9 kohm. It takes vb_ptat directly, and the bias block's follower output
resistance is the whole of it.

Changes from the plan
---------------------

A 600 ohm rppd across the balun secondary was added, because the base
resistors alone present 1.4 kohm rather than 400 ohm. The shunt-peaking coils
were 2.7 nH on 200 ohm loads, found by a sweep on the lumped base load of the
block bench. Against the extracted base network they gave 0.152 V per side at
ss_cold, and the loads and coils were retuned on the whole macro (see the
design notes, LO swing on the extracted base network).

Failures met
------------

With 8 um transmission-gate PMOS devices, DCMON still lay 33 mV under the hold
node 30 ns into the run, because the 10 pF DCMON load settled slowly through
the gate. The PMOS devices were widened to 20 um, which leaves a 4 mV gap.

In the block testbench the 3.6 V, -40 C operating point fails to converge
when it follows the 27 C runs in the same deck. The peak Vce figures above
come from the same deck with the 27 C runs left out.
