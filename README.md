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

Each figure is the worst over the corners of its row (tt; ss_hot, ss at 3.0 V and 125 C; ss_cold, ss at 3.0 V and -40 C; ff_cold, ff at 3.6 V and -40 C), from the CI run: a .ci/run (`make check`) in a fresh clone with an empty HOME on 8 cores, on the whole macro with the drawn core extracted with capacitance only (c), mixer_core SIGNOFF PASS and noomix SIGNOFF OPEN (one row listed in signoff/pending). The whole table of a run is left in build/signoff/noomix/spec/table.md. signoff labels the noomix rows "on the schematic" although mixer_core is simulated from its extraction.

| Row | Figure | Where | Specification's limit | Bench |
|---|---|---|---|---|
| cg_typical | 19.41 dB | tt | at least 15 dB | conversion |
| cg_corners | 18.95 dB (18.95 to 19.71) | ss_hot | at least 12 dB | conversion |
| compression | -0.33 dB | ss_cold | within 1 dB | conversion |
| supply_current | 19.16 mA | tt | at most 21 mA | conversion |
| s11_5725, s11_5800, s11_5875 | -19.96, -19.77, -19.90 dB | ff_cold | at most -10 dB | s11 |
| vce_peak | 1.817 V | ss_cold at 3.6 V, -40 C | at most 2.2 V | breakdown |
| base_resistance | 879.3 Ω | ss_cold at 3.6 V, 125 C | at most 1 kΩ | breakdown |
| detector_step | 118.9 mV | ss_hot | at least 50 mV | detector |
| startup | 1.000 | every corner | 0.95 to 1.05 | startup |
| logic_bench, logic_reset | 0, 0 | Icarus, RTL | 0, 0 | logic |
| model_agreement | +0.106 dB | ff_cold | within 1 dB | model |
| flow_routing, flow_setup, flow_hold | 0, 1.432 ns, 0.160 ns | routed, slow and fast corners, 5 % derate | 0, at least 0 ns | flow |
| nf_ssb (stretch) | 9.31 dB at 290 K, estimate from .noise with the extracted quad frozen at its measured drive | tt | at most 12 dB | noise |
| if_offset (stretch) | 10.85 mV at 3 sigma (mean 1.89 mV, sigma 2.99 mV, samples from -5.7 to 6.8 mV) | tt, 20 samples | 3 sigma within 30 mV | offset |

Rows of the project's own:

| Row | Figure | Where | Limit | Bench |
|---|---|---|---|---|
| power_order (DCMON leakage, VDD at 0 V) | 0.00036 µA | ss_hot | under 1 µA | power_order |
| power_order_sink | 2.0e-6 µA | ss_hot | under 1 µA | power_order |
| tail_monitor | 0.43 % | ss_hot | within 5 % | tail_monitor |
| tail_monitor_changed | 0.41 % | ss_hot | within 5 % | tail_monitor |
| tail_monitor_moved | 19.3 % | ff_cold | at least 10 % | tail_monitor |
| s11_match_5725, _5800, _5875 | -19.96, -19.77, -19.90 dB | ff_cold | at most -15 dB | s11 |
| lo_swing | 0.215 V per side (0.215 to 0.320 V) | ss_cold | at least 0.2 V | s11 |
| supply_current_3sigma | 21.18 mA mean plus 3 sigma (mean 19.20 mA, sigma 0.660 mA), unmet, listed in signoff/pending | tt, 20 samples | at most 21 mA | supply |
| core branch_tail (mixer_core alone, extracted rc) | +1.24 % | ss_hot | within 2 % | core_gm, signoff/mixer_core.toml |
| core branch_sink1, branch_sink2 | -1.13 %, -0.94 % | ff_cold, ss_hot | within 2 % | core_gm |
| core branch_out1, branch_out2 | -1.41 %, -1.41 % | ff_cold | within 2 % | core_gm |
| core kelvin_sense (extracted rc) | +1.13 % | ff_cold | within 2 % | core_gm |
| core gm (extracted rc) | 16.87 mS | ss_hot | at least 16.2 mS | core_gm |

The core's rows come from `signoff run signoff/mixer_core.toml` in the same CI run, where the core passes DRC and LVS with its extracted wiring. The wide-line spaces Mn.e and Mn.f on Metal2 to Metal5, which the kit's deck does not flag, are measured by `python3 -m noomix.spacing` in tests/test_spacing.py (doc/layout.rst). Every planted fault is caught in that run: no_startup, balun_arm_reversed, monitor_on_ground and selects_swapped in signoff/noomix.toml, quad_bases_swapped, tail_single_cut, sink_single_cut and sense_on_force_plate in signoff/mixer_core.toml. `make coupling` prints the coupling table of the core's RF, LO and IF nets (doc/layout.rst). The crossings, the input compression point and the S11 sweep are in doc/crossings.rst and the datasheet, each with the run that made it.

## Blocks

| Block | File | Note |
|---|---|---|
| coil | circuits/coil.spice | lumped inductor with Q = 10 at 5.8 GHz, off-core |
| rf_balun | circuits/rf_balun.spice | LC lattice balun, 50 Ω to 200 Ω differential, series DC blocks |
| gm_pair | circuits/gm_pair.spice | degenerated npn pair, PTAT tail sink with its rsil monitor resistor, collector level-shift diodes |
| quad | circuits/quad.spice | switch quad and its two zero-TC sinks behind RF chokes |
| if_load | circuits/if_load.spice | 418 Ω ‖ 1.9 pF loads and emitter followers |
| mixer_core | circuits/mixer_core.spice, layout/mixer_core.tcl, layout/draw.tcl | gm_pair, Cc, quad, Cq, quad base resistors and if_load; drawn, see doc/layout.rst |
| lo_balun, lo_buffer, lo_detector | circuits/lo_*.spice | LO path, see doc/lo_path.rst |
| bias | circuits/bias.spice | PTAT core, zero-TC current, levels, see doc/bias.rst |
| tm_decode | rtl/tm_decode.sv | synthesised onto sg13g2 cells by `make rtl`, placed and routed by `make flow` (doc/flow.rst) |
| tm_switch | circuits/tm_switch.spice | level shifters and sg13_hv transmission gates |
| noomix | circuits/noomix.spice | top level with the off-core coils |
| model | model/noomix.va | Verilog-A model of gain, compression and noise, compiled by `make model` (doc/model.rst) |

## Tools

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, OpenVAF, Magic, Netgen, KLayout's Python module (python3 or $PYTHON_EXE), Python 3 with numpy and pytest (and matplotlib for `make plots`, which installs it when missing), and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending, which holds every unmet figure and every part not yet built.

On a fresh machine these two commands set up what they use (numpy, pytest and the klayout module, when missing) and build from source:

| Command | What it does |
|---|---|
| `make sim` | builds the logic netlist and the core layout, and runs the conversion bench at tt, printing its figures |
| `make check` | runs the pytest suite and `signoff run` on each configuration in signoff/, and prints signoff/pending (the command that .ci/run calls) |

Longer runs, outside CI, whose results are recorded in doc/:

| Command | What it does |
|---|---|
| `make layout`, `make layout-png` | draws the core in Magic to build/layout/mixer_core/mixer_core.gds, and redraws doc/mixer_core.png |
| `make flow`, `make flow-png` | places and routes tm_decode with the stock ORFS flow in build/flow, prints its routing violations and slack, and redraws doc/tm_decode.png; the flow bench runs `make flow` in CI |
| `make p1db` | conversion gain from -30 to 0 dBm and the input 1 dB compression point at tt and ss_cold |
| `make ratings` | the breakdown command at RF -4 dBm and LO -4 and -10 dBm, 3.6 V, -40 and 125 C, at tt, ss_cold and ff_cold, for the absolute maximum ratings (doc/breakdown.rst) |
| `make s11-sweep` | S11 from 5.6 to 6.0 GHz in 50 MHz steps at the four corners, LO on |
| `make plot-data`, `make plots` | writes doc/data/*.csv from the run folders of those runs, and draws the datasheet's plots from them |
| `make datasheet-data` | writes the datasheet's characteristics, doc/data/characteristics.csv, from the values.csv of the CI run and of the crossings run |
| `make crossings` | the shortest benches at the crossings of the ranges (doc/crossings.rst) |
| `make monitor-window` | the tail monitor reading at 27 C over the corners and under mismatch |
| `make bias-loops` | loop gain and phase margin of the bias loops |
| `make model-curve` | the model bench at the four corners, then the model's gain from -40 to 0 dBm and its noise figure, into doc/data/model_compression.csv |
| `make noise-check` | thermal noise of the kit's rppd and sg13_hv NMOS in .noise against 4kT/R, within 10 % (doc/noise.rst) |

## Documents

- doc/datasheet.rst: the datasheet, with pins, ratings, characteristics over the corners, test modes and plots.
- doc/design_review.rst: faults found in the plan and the test that covers each.
- doc/design_notes.rst: design decisions and failures met while designing.
- doc/layout.rst: the drawn core, its floorplan, matching and results.
- doc/flow.rst: the stock place-and-route flow of tm_decode, its constraints, corners and results.
- doc/breakdown.rst: the breakdown bench, its base lift and its settling window.
- doc/noise.rst: the noise bench, its frozen quad states and the SSB noise estimate.
- doc/model.rst: the Verilog-A model, its equations, the block benches behind its parameters, and its agreement with the transistors.
- doc/crossings.rst: the crossings of the ranges.
- doc/cpu_time.rst: CPU time of each bench.
- doc/bias.rst, doc/lo_path.rst: block notes.
