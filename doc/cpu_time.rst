CPU time
========

Each bench was run alone at tt with one worker (`signoff sim signoff/noomix.toml BENCH --corner tt -j 1`) on the whole macro with the extracted core, on an otherwise idle 8-core machine of this project. The figure is the user CPU time of the whole command, ngspice and the post script included. The plan's budget is 2 CPU-minutes for each whole-macro transient at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - What one corner runs
     - CPU at tt (s)
     - Per transient (s)
   * - conversion
     - operating point, two 70 ns transients at 5 ps
     - 189
     - about 95
   * - s11
     - operating point, one 70 ns transient at 5 ps
     - 105
     - about 105
   * - detector
     - two 50 ns transients at 5 ps, each from its own operating point
     - 163
     - about 81
   * - power_order
     - one 40 ns transient at 5 ps
     - 76
     - 76
   * - startup
     - two 2 µs transients at 5 ns, one from a supply ramp
     - 51 (with 3 µs transients)
     - about 25
   * - tail_monitor
     - two 1.5 µs transients from a supply ramp, LO off
     - 23
     - about 11
   * - offset
     - one 1.03 µs transient from a supply ramp, LO on for the last 30 ns
     - 57 per sample (20 samples, 1140 s, with other runs sharing the cores)
     - 57
   * - breakdown
     - operating point and listing, two 70 ns transients at 4 ps, one AC run for each lifted base (10 to 17 of them)
     - 210 per corner and temperature (21 min for three corners at two temperatures, with other runs sharing the cores)
     -
   * - model
     - the small-signal conversion transient (70 ns) on the whole macro beside the block benches (quad switching 70 ns, quad frozen and gm path 20 ns each at four powers, if load .ac, noise), then the model in the conversion bench, two ngspice at a time
     - 198 of ngspice (190 to 210 over the four corners, run together in `make model-curve`)
     - about 100 for the whole-macro transient
   * - noise
     - three .noise and three .ac runs in each of two frozen states, on the front end from sub-blocks
     - 5
     -
   * - logic
     - Icarus testbench
     - 1
     -
   * - flow
     - the stock ORFS flow of tm_decode from synthesis to the finish report, from an empty build/flow on 2 cores (no corner, 4 s with an up-to-date build)
     - 37
     -

The s11_sweep bench of `make s11-sweep` (one 70 ns transient at 5 ps with nine tones) took 364 s of user CPU time for its four corners, run two at a time, so about 91 s per corner.

The same conversion bench at tt on the schematic took 145 s, so the extracted core costs about 30 % more. Before the least-squares fit the conversion bench ran two 200 ns transients (about 5 CPU-minutes at tt on the schematic) and the S11 bench one of 300 ns. A 120 ns S11 transient on the extracted core took 158 s, over the budget, which set its 50 ns window.

With the start-up device removed (the fault no_startup) the bias core stays off, and at ff_cold the transient step then falls to about 6 ps from the end of the ramp: the startup bench took about 17 CPU-minutes there when it read at 3 µs, and 9.3 minutes (559 s) once it read at 2 µs. It now reads at 1.2 µs and takes its reference from an operating point, and the fault run at ff_cold takes 114 s against 4.9 s for the normal run (design notes, Start-up fault CPU time). The start-up itself is complete well before 2 µs at every corner (start_ratio 0.99998 to 1 at both times). The whole .ci/run took 28.4 minutes on 8 cores with the 3 µs reading, 10.7 of them in the spec runs and 17.1 in the faults, most of that in this one run. With the 2 µs reading it took 18.8 minutes, 10.0 in the spec runs and 8.2 in the faults.

With the model, noise and flow benches and the faults balun_arm_reversed and selects_swapped added, a .ci/run in a fresh clone with an empty HOME took 21.4 minutes on 8 cores (106 CPU-minutes), 11.9 of them (713 s) in the spec runs and 8.8 (529 s) in the four faults of signoff/noomix.toml.

A second .ci/run, after the review mends (which left every figure of values.csv unchanged), took 28.4 minutes (143 CPU-minutes), 16.1 of them (968 s) in the spec runs and 11.4 (682 s) in the faults. Every bench's own CPU time rose by about the same third, the unchanged breakdown command included (235 to 621 s per corner and temperature against 144 to 442 s), so the machine ran slower in that run rather than the benches doing more. That run still met the 30 minutes, but with 1.6 minutes to spare, and the start-up fault at ff_cold remains the longest single run.

The model bench now runs the conversion bench's first transient twice on the whole macro, at -30 and at -10 dBm, so that it prints the macro's compression beside the model's. On the schematic of the core with eight gm units per side it took 279 to 315 s of ngspice per corner (`signoff sim signoff/noomix.toml model --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 1`), against 190 to 210 s for one transient on the extracted core with two. The breakdown command lifts one unit of each group of units in parallel, 10 to 13 lifts per corner and temperature on that schematic where one lift per unit made 41 to 57, and took 141 to 450 s of ngspice per corner and temperature at RF -4 dBm (`make ratings RATINGS_FLAGS=--schematic`), the 125 C runs being the longest.

Redrawn core's counts
---------------------

With eight gm units per side, eight instances per quad device and three followers per side, each bench was timed on the schematic with one worker at tt (`signoff sim signoff/noomix.toml BENCH --corner tt --schematic -j 1`), except where the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
     - Against the first core on the schematic
   * - conversion, two 70 ns transients
     - 157
     - 145 s
   * - offset, 20 samples
     - 1048 (52 per sample)
     - 57 per sample, extracted
   * - startup at ff_cold, normal and with no_startup
     - 4.9 and 114
     - about 25 per transient, and 559 with no_startup
   * - noise
     - 5
     - 5
   * - bias_op (`make bias-table`), four corners
     - 6
     -

Each whole-macro transient stays near 80 s, under the plan's 2 CPU-minutes, so the counts need no change for the CPU time of CI.

Relaxed tolerance
-----------------

With reltol = 1e-3 on the macro's runs (1e-4 kept in the offset and start-up decks, design notes, Simulator tolerance and CI time), a .ci/run in a fresh clone with an empty HOME took 18.9 minutes on 8 cores (117 CPU-minutes): 51 s of pytest, 2.6 minutes for signoff/mixer_core.toml, 799 s in the noomix spec runs and 144 s in its four faults. The run before it, with 1e-4 everywhere, took 33.8 minutes, 1510 s of them in the spec runs. The table gives the wall time of each bench's runs in that CI run, added over its corners or samples, read from the times of the files in each run folder; the runs shared the 8 cores, so a run's wall time is longer than its CPU time alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time, all runs (s)
   * - conversion
     - 4
     - 851
   * - s11
     - 4
     - 342
   * - breakdown (two ngspice a run)
     - 6
     - 1032
   * - detector
     - 4
     - 686
   * - model (two ngspice at a time)
     - 4
     - 1110
   * - noise
     - 1
     - 101
   * - offset
     - 20
     - 1766
   * - power_order
     - 4
     - 185
   * - startup
     - 4
     - 53
   * - tail_monitor
     - 4
     - 33
   * - supply
     - 20
     - 69
   * - flow
     - 1
     - 77
