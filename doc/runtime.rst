Runtime of the sign-off
=======================

CI runs `.ci/run` on a machine of 2 cores or more within 60 minutes, and the plan keeps room in it for the extracted block. On the schematic gyrator we aim at no more than 65 CPU-minutes for the whole run, 35 CPU-minutes for the spec stage, 3 minutes for the longest single ngspice run and 40 minutes of wall time on 2 cores. Each fault must prove itself within 4 minutes of one core. The figures below are a benchmark, not a test: no test asserts a time.

Where the time went
-------------------

The spec stage of 353bcd3 spent most of its time in two ways, both in the benches and not in the block.

- Every operating point of the block starts in gmin stepping under the kit's ngspice settings, and so does every point of a DC sweep. The negative-mode source level of `zin`, `zin_tc` and `modes` was searched by 14 bisections and 2 secant steps, each a gmin-stepped op of every block in the deck.
- `modes` ran its four blocks in one transient of 4.9 ms, and `load` its three blocks in one transient of 127 µs at a 20 ns step, so each block took the time steps of all of them.

The repair keeps every row, corner, seed and fault, and changes the benches only.

- A bench-side servo finds the negative-mode level: a transient of 630 µs and one op, in place of about twenty ops (doc/gyrator.rst, section Benches).
- `modes` and `load` are command benches that run one block per ngspice run (`benches/modes_bench.py`, `benches/load_bench.py`). A loaded `load` block takes a largest step in proportion to its own ringing period.
- `swing` predicts its next amplitude from a power law and needs 3 transients an `ibias` end in place of 8 to 11. `dcrange` fits a quadratic and needs 4 ac runs a sense in place of 13.
- `c_error` fails an own row on `modes.return_mv` at tt alone (`mode_return_tt`), while the locked `mode_return` row keeps every corner in the spec stage.

Bench by bench
--------------

CPU seconds of the spec stage, summed over the five corners, with the longest single ngspice run. The figures before the repair are those of a clean clone of 353bcd3 taken when the repair was planned. The figures after it come from `signoff sim signoff/gyrator.toml BENCH --corner C -j 1` at commit 5598296, one bench and corner at a time under `/usr/bin/time` on cores of their own (the four mismatch benches and the two bias benches each in one `signoff sim` with `-j 4`), and for `modes` and `load` from the CPU time each run of the command prints. Together they come to 1 501 s, 25.0 CPU-minutes, for the spec stage.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a corner, before
     - CPU before
     - longest run before
     - runs a corner, after
     - CPU after
     - longest run after
   * - modes
     - 1
     - 2 599 s
     - 627 s (ff_hot)
     - 4
     - 351 s
     - 27.6 s (`modes_servo`, ss_cold)
   * - load
     - 1
     - 859 s
     - 185 s
     - 3
     - 238 s
     - 27.8 s (`load_open`, ss_cold)
   * - swing
     - 1
     - 766 s
     - 158 s
     - 1
     - 209 s
     - 43.7 s (ss_cold)
   * - zin_tc
     - 1
     - 751 s
     - 182 s
     - 1
     - 172 s
     - 37.2 s (ss_cold)
   * - zin
     - 1
     - 690 s
     - 187 s
     - 1
     - 166 s
     - 37.1 s (sf)
   * - dcrange
     - 1
     - 214 s
     - 57 s
     - 1
     - 67 s
     - 16.7 s (ss_cold)
   * - gm, gm_high, offset, offset_high
     - 30 each
     - 410 s
     - 2 s
     - 30 each
     - 270 s
     - decks not changed
   * - startup, supply
     - 1 each
     - 31 s
     - 6 s
     - 1 each
     - 30 s
     - decks not changed

Stages of one run
-----------------

Two runs of `.ci/run`, each on a fresh clone of commit 5598296 with a copy of the shared folder beside it, `CI=true` and an empty HOME, made on 2026-12-25: one on all 8 cores of this machine with nothing else running, and one under `taskset -c 0,1`. Both exited 0 with 412 tests passed, both sign-offs `SIGNOFF OPEN`, `faults` 4 of 4, "all budgets met" from the sizing and agreement from the gm comparison, and both wrote the same `values.csv`.

Wall times come from the time stamp of each line of the run's output. CPU times come from the kernel's process accounting (`accton`, read back with `dump-acct` and summed by `tools/stage_cpu.py`): every process below the run counts in the stage in which it started. A stage starts at the first line of its first command: install at the start of `.ci/run`, pytest at the netlist build of `make test`, primitives at the gyrator layouts (with the own layout check), gyrator at `signoff run signoff/gyrator.toml`, faults at the first `patch` process after that, sizing at `make sizing`, which includes the gm comparison. The gyrator stage holds DRC, LVS and extraction too, which ran beside the spec and took 7.6 s of CPU (klayout and Magic); the rest is the spec stage.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
   * - install, two virtual environments
     - 27 s
     - 22 s
     - 27 s
     - 27 s
   * - netlists and pytest
     - 25 s
     - 36 s
     - 26 s
     - 26 s
   * - layouts, own layout check, primitives sign-off
     - 6 s
     - 10 s
     - 6 s
     - 12 s
   * - gyrator DRC, LVS, extraction and spec
     - 206 s
     - 1 493 s
     - 758 s
     - 1 477 s
   * - faults
     - 103 s
     - 203 s
     - 132 s
     - 187 s
   * - sizing and gm comparison
     - 66 s
     - 149 s
     - 98 s
     - 164 s
   * - total
     - 7 min 13 s
     - 31.9 min
     - 17 min 27 s
     - 31.5 min

The longest ngspice run was 43.5 s of CPU on 8 cores and 43.1 s on 2 cores in the spec stage, and 47.4 s and 46.9 s in the faults stage, where `modes_servo` runs with `c_error` planted. Before the repair, a clean clone of 353bcd3 took 50 min 12 s of wall time on 8 cores shared with other simulations and 175 CPU-minutes, and 95 min 53 s under `taskset -c 0,1`, of which 2 453 s went to the spec stage and 52 minutes to the faults.

Faults
------

The sign-off runs each fault in a sub-run of its own with the cores divided among them, so on 2 cores each has one core (`-j 1`) and the four share two lanes. Lanes of the run under `taskset -c 0,1`, from the time stamps of each fault's files:

.. list-table::
   :header-rows: 1

   * - lane
     - fault
     - fails
     - time on one core
   * - 1
     - `pair_half_fingers`
     - locked row `offset`, 30 seeds at five corners
     - 62 s
   * - 1
     - `stale_netlist`
     - `rebuilt`
     - below 1 s
   * - 2
     - `start_loop`
     - own row `startup`
     - 29 s
   * - 2
     - `c_error`
     - own row `mode_return_tt`, `return_mv` 70.9 mV at 1 µA and −1 564 mV at 2.67 µA
     - 101 s

Before the repair `c_error` ran `modes` at all five corners, about 2 600 s of one core.

The array cells
---------------

The array part added five cells to the primitives sign-off with 17 own rows and the two layout faults, the own layout checks of every laid-out cell, and 232 tests. We ran `.ci/run` twice more in the same way: on a fresh clone of a2b1825 on all 8 cores, and on a fresh clone of 0fd2545, which differs from it in documents and tests only, under `taskset -c 0,1`. Both exited 0 with both sign-offs `SIGNOFF OPEN`, `faults` 2 of 2 in the primitives sign-off and 4 of 4 in the gyrator's, and both wrote the same `values.csv` for each sign-off. The stages are those above, and the primitives stage now holds the layouts, `make check-layout` and the primitives sign-off with its two faults.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
   * - install, two virtual environments
     - 31 s
     - 31 s
     - 27 s
     - 27 s
   * - netlists and pytest
     - 38 s
     - 50 s
     - 39 s
     - 39 s
   * - layouts, own layout checks, primitives sign-off
     - 29 s
     - 100 s
     - 62 s
     - 105 s
   * - gyrator DRC, LVS, extraction and spec
     - 221 s
     - 1 609 s
     - 786 s
     - 1 528 s
   * - faults of the gyrator
     - 109 s
     - 223 s
     - 138 s
     - 197 s
   * - sizing and gm comparison
     - 70 s
     - 150 s
     - 104 s
     - 178 s
   * - total
     - 8 min 17 s
     - 36.0 min
     - 19 min 16 s
     - 34.6 min

The primitives stage went from about 10 s to about 100 s of CPU, within the plan's 3 minutes for the primitives sign-off with the array cells and their rows. Its longest ngspice run took 0.2 s. A run of `signoff run signoff/primitives.toml` alone, timed with `/usr/bin/time` on 8 cores in a tree equal to f520857, took 94 s of user time, 8 s of system time and 27 s of wall time, 15 s of it in the two faults, each of which builds every layout again and runs `make check-layout`. The gyrator stages did not change: the gyrator netlist and benches are the same, and the spec's CPU time moved by 5 % between the two runs.

The open-pin bench
------------------

The `openpin` bench added 20 figures at the five lock corners. Run alone with `signoff sim signoff/gyrator.toml openpin -j 1`, timed with `/usr/bin/time` on this machine, it took 76 s of user and 5 s of system time, the five extractions of `ota` and `bias` included. Each corner runs two ngspice runs, and the longest, ss_cold with drifting bars, took 5.4 s of CPU. The open-pin table of `make sizing` now runs 22 such runs on the extracted cells in place of 18 on the schematic. A fresh clone of 78de1d8 on all 8 cores, `CI=true` and an empty HOME, ran `.ci/run` to exit 0 in 12 min 35 s with 665 tests passed, the gyrator sign-off `SIGNOFF OPEN` with `faults` 4 of 4 and the same `values.csv` as the working tree. Other simulations shared the machine during that run, and no shared folder lay beside the clone, so `lock` was not applicable there.

Agreement
---------

For every row and corner we compare the worst value, the one with the least margin to the row's limits, before and after the repair. Before is a run of 353bcd3: `signoff sim signoff/gyrator.toml zin zin_tc load modes dcrange swing supply startup offset offset_high gm gm_high` on the clean tree, with `modes` run again from a worktree of 353bcd3, because its post script had been renamed while the first run went on. After is the `values.csv` of the clean-clone runs above. The tolerances are those set for the repair, and every row whose bench did not change must be identical. `mode_return_tt` is new and has no earlier figure; its worst value is −1.01 mV at tt. The table is the output of `python3 tools/agreement.py BEFORE AFTER --new mode_return_tt`, and all 115 lines agree. The sign-off takes the figures of the `modes` and `load` commands as printed, so this comparison with the single-deck benches of 353bcd3, at every corner, is also their check against a second simulation.

=================  =======  ============  ============  ============  =========  ======
row                corner   before        after         difference    tolerance  agrees
=================  =======  ============  ============  ============  =========  ======
offset             tt       -3.405 mV     -3.405 mV     0 mV          identical  yes
offset             ss_cold  -3.757 mV     -3.757 mV     0 mV          identical  yes
offset             ff_hot   -3.31 mV      -3.31 mV      0 mV          identical  yes
offset             sf       -3.525 mV     -3.525 mV     0 mV          identical  yes
offset             fs       -3.303 mV     -3.303 mV     0 mV          identical  yes
gm_mismatch        tt       0.2526 %      0.2526 %      0 %           identical  yes
gm_mismatch        ss_cold  0.3368 %      0.3368 %      0 %           identical  yes
gm_mismatch        ff_hot   0.205 %       0.205 %       0 %           identical  yes
gm_mismatch        sf       0.2776 %      0.2776 %      0 %           identical  yes
gm_mismatch        fs       0.2289 %      0.2289 %      0 %           identical  yes
tuning_range       tt       6.177         6.178         +0.005828 %   2 %        yes
tuning_range       ss_cold  6.608         6.609         +0.02149 %    2 %        yes
tuning_range       ff_hot   6.253         6.253         -0.009755 %   2 %        yes
tuning_range       sf       6.096         6.096         0 %           2 %        yes
tuning_range       fs       6.233         6.233         0 %           2 %        yes
q                  tt       8.088         8.088         0 %           2 %        yes
q                  ss_cold  7.856         7.856         0 %           2 %        yes
q                  ff_hot   7.761         7.761         0 %           2 %        yes
q                  sf       8.038         8.038         0 %           2 %        yes
q                  fs       8.147         8.147         0 %           2 %        yes
phase_positive     tt       82.95 deg     82.95 deg     0 deg         0.3 deg    yes
phase_positive     ss_cold  82.75 deg     82.75 deg     0 deg         0.3 deg    yes
phase_positive     ff_hot   82.66 deg     82.66 deg     0 deg         0.3 deg    yes
phase_positive     sf       82.91 deg     82.91 deg     0 deg         0.3 deg    yes
phase_positive     fs       83 deg        83 deg        0 deg         0.3 deg    yes
phase_negative     tt       -96.99 deg    -96.99 deg    0 deg         0.3 deg    yes
phase_negative     ss_cold  -97.2 deg     -97.21 deg    -0.0016 deg   0.3 deg    yes
phase_negative     ff_hot   -97.28 deg    -97.27 deg    +0.001 deg    0.3 deg    yes
phase_negative     sf       -97.04 deg    -97.04 deg    0 deg         0.3 deg    yes
phase_negative     fs       -96.94 deg    -96.94 deg    0 deg         0.3 deg    yes
current            tt       45.36 uA      45.36 uA      0 uA          0.5 uA     yes
current            ss_cold  40.81 uA      40.81 uA      +0.0027 uA    0.5 uA     yes
current            ff_hot   51.47 uA      51.47 uA      -0.0027 uA    0.5 uA     yes
current            sf       44.73 uA      44.73 uA      0 uA          0.5 uA     yes
current            fs       46 uA         46 uA         0 uA          0.5 uA     yes
q_tc               tt       8.066         8.066         0 %           2 %        yes
q_tc               ss_cold  8.413         8.413         0 %           2 %        yes
q_tc               ff_hot   6.564         6.564         0 %           2 %        yes
q_tc               sf       8.016         8.016         0 %           2 %        yes
q_tc               fs       8.124         8.124         0 %           2 %        yes
phase_positive_tc  tt       82.93 deg     82.93 deg     0 deg         0.3 deg    yes
phase_positive_tc  ss_cold  83.22 deg     83.22 deg     0 deg         0.3 deg    yes
phase_positive_tc  ff_hot   81.34 deg     81.34 deg     0 deg         0.3 deg    yes
phase_positive_tc  sf       82.89 deg     82.89 deg     0 deg         0.3 deg    yes
phase_positive_tc  fs       82.98 deg     82.98 deg     0 deg         0.3 deg    yes
phase_negative_tc  tt       -97.01 deg    -97.01 deg    0 deg         0.3 deg    yes
phase_negative_tc  ss_cold  -96.73 deg    -96.73 deg    -0.0018 deg   0.3 deg    yes
phase_negative_tc  ff_hot   -98.58 deg    -98.58 deg    0 deg         0.3 deg    yes
phase_negative_tc  sf       -97.06 deg    -97.06 deg    0 deg         0.3 deg    yes
phase_negative_tc  fs       -96.96 deg    -96.96 deg    0 deg         0.3 deg    yes
mode_stability     tt       1             1             0             identical  yes
mode_stability     ss_cold  1             1             0             identical  yes
mode_stability     ff_hot   1             1             0             identical  yes
mode_stability     sf       1             1             0             identical  yes
mode_stability     fs       1             1             0             identical  yes
mode_return        tt       -1.01 mV      -1.01 mV      +0.0001 mV    1 mV       yes
mode_return        ss_cold  -0.9329 mV    -0.9328 mV    +0.0001 mV    1 mV       yes
mode_return        ff_hot   -1.195 mV     -1.195 mV     0 mV          1 mV       yes
mode_return        sf       -1.006 mV     -1.006 mV     0 mV          1 mV       yes
mode_return        fs       -1.016 mV     -1.016 mV     +0.0001 mV    1 mV       yes
load_stability     tt       0.03286       0.03297       +0.336 %      10 %       yes
load_stability     ss_cold  0.03293       0.03304       +0.3408 %     10 %       yes
load_stability     ff_hot   0.02961       0.02988       +0.916 %      10 %       yes
load_stability     sf       0.03326       0.03337       +0.3319 %     10 %       yes
load_stability     fs       0.03924       0.03935       +0.278 %      10 %       yes
offset_high        tt       2.685 mV      2.685 mV      0 mV          identical  yes
offset_high        ss_cold  -2.876 mV     -2.876 mV     0 mV          identical  yes
offset_high        ff_hot   2.607 mV      2.607 mV      0 mV          identical  yes
offset_high        sf       -2.783 mV     -2.783 mV     0 mV          identical  yes
offset_high        fs       2.668 mV      2.668 mV      0 mV          identical  yes
gm_mismatch_high   tt       0.1664 %      0.1664 %      0 %           identical  yes
gm_mismatch_high   ss_cold  0.2306 %      0.2306 %      0 %           identical  yes
gm_mismatch_high   ff_hot   0.131 %       0.131 %       0 %           identical  yes
gm_mismatch_high   sf       0.1878 %      0.1878 %      0 %           identical  yes
gm_mismatch_high   fs       0.1462 %      0.1462 %      0 %           identical  yes
q_modes            tt       1.05          1.05          +0.00013      0.01       yes
q_modes            ss_cold  1.053         1.053         +1e-05        0.01       yes
q_modes            ff_hot   1.055         1.055         0             0.01       yes
q_modes            sf       1.046         1.046         0             0.01       yes
q_modes            fs       1.054         1.054         0             0.01       yes
zin_settled        tt       0.09051 mV    0.103 mV      +0.01247 mV   1 mV       yes
zin_settled        ss_cold  0.1816 mV     0.1086 mV     -0.07291 mV   1 mV       yes
zin_settled        ff_hot   0.1016 mV     0.1401 mV     +0.03852 mV   1 mV       yes
zin_settled        sf       0.07535 mV    0.07536 mV    +4.1e-06 mV   1 mV       yes
zin_settled        fs       0.1318 mV     0.1318 mV     -1.1e-05 mV   1 mV       yes
mode_held          tt       -1.073 mV     -1.073 mV     0 mV          1 mV       yes
mode_held          ss_cold  -1.003 mV     -1.003 mV     0 mV          1 mV       yes
mode_held          ff_hot   -1.245 mV     -1.245 mV     0 mV          1 mV       yes
mode_held          sf       -1.07 mV      -1.07 mV      0 mV          1 mV       yes
mode_held          fs       -1.077 mV     -1.077 mV     0 mV          1 mV       yes
dc_range_in        tt       0.07508 uA    0.07508 uA    -0.000666 %   5 %        yes
dc_range_in        ss_cold  0.07407 uA    0.07407 uA    -0.001215 %   5 %        yes
dc_range_in        ff_hot   0.07099 uA    0.07099 uA    0 %           5 %        yes
dc_range_in        sf       0.07563 uA    0.07563 uA    -0.00119 %    5 %        yes
dc_range_in        fs       0.07426 uA    0.07426 uA    -0.0001347 %  5 %        yes
dc_range_out       tt       0.2433 uA     0.2433 uA     0 %           5 %        yes
dc_range_out       ss_cold  0.2263 uA     0.2263 uA     0 %           5 %        yes
dc_range_out       ff_hot   0.263 uA      0.263 uA      0 %           5 %        yes
dc_range_out       sf       0.2474 uA     0.2474 uA     0 %           5 %        yes
dc_range_out       fs       0.2393 uA     0.2393 uA     0 %           5 %        yes
swing              tt       2.441 mV      2.442 mV      +0.02622 %    5 %        yes
swing              ss_cold  2.159 mV      2.16 mV       +0.01945 %    5 %        yes
swing              ff_hot   2.797 mV      2.797 mV      -0.001787 %   5 %        yes
swing              sf       2.373 mV      2.374 mV      +0.03203 %    5 %        yes
swing              fs       2.529 mV      2.53 mV       +0.02016 %    5 %        yes
supply             tt       36.11 uA      36.11 uA      0 uA          0.5 uA     yes
supply             ss_cold  34.88 uA      34.88 uA      0 uA          0.5 uA     yes
supply             ff_hot   37.25 uA      37.25 uA      0 uA          0.5 uA     yes
supply             sf       36.34 uA      36.34 uA      0 uA          0.5 uA     yes
supply             fs       35.87 uA      35.87 uA      0 uA          0.5 uA     yes
startup            tt       0.003579 mV   0.003579 mV   0 mV          identical  yes
startup            ss_cold  0.0005004 mV  0.0005004 mV  0 mV          identical  yes
startup            ff_hot   0.001967 mV   0.001967 mV   0 mV          identical  yes
startup            sf       0.0007829 mV  0.0007829 mV  0 mV          identical  yes
startup            fs       0.004717 mV   0.004717 mV   0 mV          identical  yes
=================  =======  ============  ============  ============  =========  ======
