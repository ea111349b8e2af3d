# noomix

noomix is a 5.8 GHz mixer-first downconverter hard macro for a short-range ISM receiver on IHP SG13G2. A single-ended RF input is split by an LC balun into an inductively degenerated npn13G2 transconductor, whose collector current is AC-coupled through cap_cmim capacitors into the emitters of a switch quad. The quad runs on its own, smaller current, is switched by a buffered LO from its own balun, and drives an rppd/cap_cmim load with a 200 MHz corner and emitter followers. Static TM pins route an LO detector or the transconductor's tail monitor to the DCMON pin for production screening.

```
            coils (Q = 10, off-core)                 core: mixer_core
RF ──[rf_balun]──Cs──┬─ gm_pair ─┬─ D ── Lc ── VCC
  50 Ω → 200 Ω diff  │  Le   Le  └─Cc─┐
                     │   tail ─R_E ───┼──────────────┐ tail monitor
LO ──[lo_balun]──┬─[lo_buffer]─Cq─┬─ quad ────┴─ if_load ─ EF ─┬─ IFP/IFN
     50 Ω → 400 Ω│                │                            │  2 kΩ ‖ 1 pF
                 └─[lo_detector]  │                            │
                        │      [bias]  PTAT and zero-TC currents, VCC-referenced levels
TM[1:0] ─[tm_decode]─[tm_switch: level shifters + sg13_hv gates]── DCMON
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VDD | supply | 1.08 to 1.32 V | test-mode logic supply |
| GND | supply | 0 V | ground |
| RF | in | 50 Ω | RF input, 5.725 to 5.875 GHz |
| LO | in | 50 Ω, -4 dBm | LO input |
| IFP, IFN | out | about VCC - 1.9 V | differential IF |
| TM1, TM0 | in | VDD logic | test mode: 00 normal, 01 LO detector, 10 tail monitor, 11 reserved |
| DCMON | out | 0 to VCC | DC monitor, high impedance in modes 00 and 11 and with VDD absent |

## Results

Every figure below is from the schematic unless it says extracted, at the typical corner (tt, 3.3 V, 27 C) unless stated. The run that produced each one is named beside it. The whole table of every corner is left by `make signoff` in build/signoff/noomix/spec/table.md.

| Figure | Value | Specification's limit | Run |
|---|---|---|---|
| conversion gain, RF -30 dBm | 21.76 dB | at least 15 dB (tt), 12 dB (corners) | `signoff sim signoff/noomix.toml conversion --corner tt`, schematic |
| gain at -10 dBm less small-signal gain | -0.24 dB | within 1 dB | same run, schematic |
| supply current, TM = 00 | 18.0 mA | at most 21 mA | same run, schematic (transient average) |
| detector step, LO -4 to -10 dBm | 120 mV | at least 50 mV | `signoff sim signoff/noomix.toml detector --corner tt`, schematic |
| DCMON leakage, VDD at 0 V | 0.0037 uA | under 1 uA (project row power_order) | `signoff sim signoff/noomix.toml power_order --corner tt`, schematic |
| detector sink current, VDD at 0 V | 6e-9 uA | off (project row power_order_sink) | same run, schematic |
| logic bench failures, unknown outputs | 0, 0 | 0, 0 | `make -s logic` (Icarus, RTL) |
| start-up ratio | 0.0007 | 0.95 to 1.05 | block-level run of benches/startup.sp with bias and its loads, schematic; unmet |
| S11 at 5.725, 5.8, 5.875 GHz | -25.0, -24.1, -23.3 dB (worst corner ss_hot: -20.4 dB) | at most -10 dB | `signoff run signoff/noomix.toml`, every corner, schematic |
| conversion gain, worst corner | 21.29 dB (ss_hot) | at least 12 dB | same run, schematic |
| compression, worst corner | -0.33 dB (ss_cold) | within 1 dB | same run, schematic |
| detector step, worst corner | 118.5 mV | at least 50 mV | same run, schematic |
| conversion gain, compression, with the drawn core | 18.75 dB, -0.158 dB | as above | `signoff sim signoff/noomix.toml conversion --corner tt`, extracted core |
| core DRC errors, LVS | 0, match | zero, match | `signoff run signoff/mixer_core.toml`, see doc/layout.rst |
| peak Vce, base resistance | not measured | at most 2.2 V, 1 kΩ | breakdown command stops on a failed operating point |
| peak Vce, base resistance | 1.976 V (quad, 3.6 V, -40 C); 774 Ω at 125 C, while bias references xqp and xqv fail at -40 C | at most 2.2 V, 1 kΩ | `signoff sim signoff/noomix.toml breakdown --corner tt`, schematic, see doc/breakdown.rst; unmet |

## Blocks

| Block | File | Note |
|---|---|---|
| coil | circuits/coil.spice | lumped inductor with Q = 10 at 5.8 GHz, off-core |
| rf_balun | circuits/rf_balun.spice | LC lattice balun, 50 Ω to 200 Ω differential, series DC blocks |
| gm_pair | circuits/gm_pair.spice | degenerated npn pair, PTAT tail sink, collector level-shift diodes |
| quad | circuits/quad.spice | switch quad and its two zero-TC sinks behind RF chokes |
| if_load | circuits/if_load.spice | 560 Ω ‖ 1.4 pF loads and emitter followers |
| mixer_core | circuits/mixer_core.spice | gm_pair, Cc, quad, Cq, quad base resistors and if_load |
| lo_balun, lo_buffer, lo_detector | circuits/lo_*.spice | LO path, see doc/lo_path.rst |
| bias | circuits/bias.spice | PTAT core, zero-TC current, levels, see doc/bias.rst |
| tm_decode | rtl/tm_decode.sv | synthesised onto sg13g2 cells by `make rtl` |
| tm_switch | circuits/tm_switch.spice | level shifters and sg13_hv transmission gates |
| noomix | circuits/noomix.spice | top level with the off-core coils |

## Tools

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, KLayout's Python module ($PYTHON_EXE), Python 3 with numpy and pytest, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending, which holds every unmet figure and every part not yet built.

On a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the logic netlist and runs the conversion bench at tt, printing its figures |
| `make layout` | draws the core in Magic to build/layout/mixer_core.gds |
| `make layout-png` | redraws doc/mixer_core.png from that GDS |
| `make check` | builds from source, runs the pytest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending (the command that .ci/run calls) |

## Documents

- doc/design_review.rst: faults found in the plan and the test that covers each.
- doc/design_notes.rst: design decisions and failures met while designing.
- doc/layout.rst: the drawn core, its floorplan, matching and results.
- doc/breakdown.rst: the breakdown bench, its base lift and its settling window.
- doc/bias.rst, doc/lo_path.rst: block notes.
