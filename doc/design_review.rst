Design review findings
======================

The plan of the grounded inductor had three reviews, the first with findings R1 to R12, the second with cases 1 to 5 and the third with R13 to R16. The gyrator schematic had a review of its own (C1 to C5), and so had its mode changes (D1 to D7), the replica bias of the `ota` and `bias` cells (B1 to B5) and the plan for the whole-block layout and the runtime budget (L1 to L8, last section). The first table keeps each finding with its severity, what the project did about it, and the test or run that covers it now. A finding whose cover belongs to a later part stays open and names that part. The parts follow the delivery order of the plan: part 1 is the `ota` cell, part 2 the gyrator at schematic level (the loop and its Zin rows first, the mode changes as part 2b), part 3 the capacitor and resistor arrays, part 4 the laid-out gyrator and part 5 the crossings and datasheet.

First review (R1 to R12)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - RD returned its signal current into the shared `vcm`, so positive-mode Q halved and negative mode lost its damping.
     - high
     - RD returns to `vrd` with a buffer of its own. OTA1's reference has a second buffer (`vcm1`), because on one shared `vcm` the swing of `c` at OTA2's reference gate reached OTA1 through the inductive output impedance of the buffer: a run of the schematic with both OTAs on `vcm`, made outside the repository before the second buffer was added, gave Q 9.39 in positive and 7.39 in negative mode at tt and 2.67 µA. The second buffer first served OTA2 and moved to OTA1 with the mode-change part (finding C4).
     - `make sizing` measures gm1·|Z_shared| for a current into `vrd` seen at `vcm` and `vcm1` (worst 8.3e-5 at `vcm` against 0.02, ss_cold, 2.67 µA); `tests/test_reference.py` (0.0201 fails, 0.0199 passes). The own row `q_modes` holds Q in negative over positive mode between 0.9 and 1.1 at every corner and `ibias` point: 1.007 to 1.055 on the schematic (`make signoff-gyrator`). The spread left comes mostly from `cin`, which adds to L in one mode and takes from it in the other.
   * - R2
     - Matched mirrors in the signal path put poles at 2 to 4 MHz and more lag than the loss angle.
     - high
     - The `ota` takes its output from one pair drain through a folded cascode. No mirror carries signal; the replica side ends in a diode load. The excess phase is computed in the sizing code from simulated gm and capacitances at 125 °C and the lowest `ibias`, and fails above 0.015 rad per OTA.
     - `tests/test_sizing.py` (a lag just past the budget fails), `make sizing`, and the `zin` rows on the schematic at ff_hot (Q at least 7.77).
   * - R3
     - ngspice drops the temperature coefficient of `res_xhigh_po`.
     - medium
     - Sizing carries tc1 and tc2; the `zin_tc` bench restores the drift. See R14 for what ngspice-45 really does.
     - As R14.
   * - R4
     - Negative mode is stable only for source impedance below Rs, and a fixed servo fails one direction of the mode change.
     - high
     - The datasheet gives |Zsrc| below Rs per corner and `ibias` end, and a servo on the current into `in` whose sign follows `mode`.
     - The locked rows `mode_stability` and `mode_return` on the schematic at every corner (`make signoff-gyrator`), the own row `mode_held`, and `tests/test_modes.py`.
   * - R5
     - The total current counted `ibias` twice.
     - medium
     - `ibias` is sourced into an NMOS diode, so VDD current plus `ibias` counts each current once. The `bias` cell of part 1 already takes `ibias` into the diode `diode`.
     - For two `ota` cells and the `bias` cell: the own row `supply` (at most 40 µA at the highest `ibias`, every corner). For the block: `make sizing` sums the branch currents from the unit counts and the unit currents of an operating point and compares the sum with `zin.itotal_ua` of the sign-off at tt and 1.835 µA, within 5 %: 33.89 µA against 33.92 µA. `tests/test_loop.py` fails a factor of 2.
   * - R6
     - PMOS diodes of the regular device and an NMOS feeding one ran out of headroom at ss_cold.
     - medium
     - Every PMOS diode is `pfet_01v8_lvt`. The headroom table covers every device of `ota` and `bias` and the `ibias` pin, at every corner and the two supply crossings (ff 125 °C 1.62 V, ss −40 °C 1.98 V), at both `ibias` ends, and fails below 50 mV.
     - `tests/test_sizing.py` (49 mV fails, 51 mV passes), `make sizing`. The `zin` bench at ss_cold with a cascoded PMOS source on `ibias` is in the note Crossings of the lock corners.
   * - R7
     - The offset and area budgets were low.
     - medium
     - The matching budget uses the kit's coefficients per device and is evaluated at both `ibias` ends. The pair has 32 fingers of 7.5/2 µm, 480 µm² per side, and the mirror units were lengthened to 20 µm. The area row stays a stretch row for part 4.
     - `spec:offset` and `spec:offset_high` over 30 seeds after extraction (`make signoff-gyrator`), and `tests/test_sizing.py`. Since the replica bias the budget with the largest corner mean meets the 3.9 mV target (3.64 mV at 1 µA). The figures are in the sizing note.
   * - R8
     - The rebuilt check compared a file with itself.
     - medium
     - Generators write to `build/netlists/`; `make commit-netlists` copies the block netlists into `netlists/`; `[[rebuilt]]` compares the two folders.
     - The `rebuilt` check of `signoff/gyrator.toml`, and the fault `stale_netlist`, which edits the committed `ota` netlist in a copy and must fail `rebuilt`.
   * - R9
     - A telescopic cascode on the pair drain had no headroom at ff_hot.
     - high
     - Folded-cascode output. The folding sinks were left without their own cascode, because the stack of sink, sink cascode and fold cascode under `vcm` = 0.58 V did not fit at the 1.62 V crossings with the sinks in strong inversion. The fold cascode alone sets the output resistance.
     - Headroom table with the output held at `vcm`, `make sizing`, and the `zin` rows on the schematic at ff_hot.
   * - R10
     - `vcm` carries signal through the reference gates.
     - high
     - Two-stage buffers, one for each OTA reference, with Gm_b of 131 µS (ss_cold) to 606 µS (ff_hot) at 100 kHz with each corner's passives and the full drift of the bars, and 0.71 pF of compensation at the high cap corner. The lag ω·Cgt/(2·Gm_b) has a share of 3 mrad in the per-OTA budget and enters the loop model of the sizing.
     - `make sizing`, reference table: worst lag 2.34 mrad (ss_cold, 2.67 µA, Cgt 0.98 pF). `tests/test_reference.py` (Gm_b of 99 µS and a lag just past the share fail). The `q_modes` row at ss_cold.
   * - R11
     - The drain difference and the current terms were missing from the offset budget.
     - medium
     - The other side folds through a cascode of the same density into a diode load, so both pair drains sit at the same voltage. The sinks take their gate line from a replica of the output half in the `bias` cell, so the translation branch sets only the current level. The budget counts the sink error double and includes the replica devices.
     - `spec:offset` over 30 seeds, and the offset budget test in `tests/test_sizing.py`.
   * - R12
     - `modes.return_mv` measured the bench's own servo.
     - medium
     - The `modes` bench freezes the servo and switches `in` to the AC-coupled drive 200 µs before the figure is taken. The servo nulls the current into `in`, not `c`, so a servo left closed would not hide an offset of `c` either (finding D1).
     - `mode_return` at every corner, and the fault `c_error`, which puts 0.5 V between `c` and OTA2's sensing input in a copy and must fail `mode_return`.

Second review (cases 1 to 5)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - case
     - what it claims
     - state
     - what was done
   * - 1
     - Positive mode can oscillate with `in` open or lightly loaded.
     - holds on the schematic
     - Rz in series with C, sized as in R13. The locked row `load_stability` kicks the block with `in` open, with 10 pF and with 100 pF at both `ibias` ends: at most 0.039 of the kick is left after 100 µs at every corner on the schematic (`make signoff-gyrator`). The row after extraction waits for the layout.
   * - 2
     - Negative mode needs a servo on `c`, which has no pin.
     - built
     - The servo of the datasheet integrates the current into `in`, which needs only the block's pins, with its sign following `mode`. The `zin` bench sets the same DC point by two DC sweeps of a stiff source. The `modes` bench runs + → − → + on the servoed drive, and the own row `mode_held` holds `c` within 10 mV of `vcm` at the end of the negative phase.
   * - 3
     - `modes.stable` can print 1 for a latched block.
     - built
     - `stable` is 1 only when, in each mode at Rs/2, the operating point lies within 50 mV of `vcm`, a step of 150 µs moves `c` by at least 20 mV in the sense of that mode, and `c` comes back within 10 mV, and when the 2·Rs run in negative mode does not come back. `tests/test_modes.py` covers traces that latch at a rail, return to 11 mV and to 9 mV, move too little, or move in the sense of the other mode, in both orders of the modes.
   * - 4
     - The offset row left out the NMOS-to-PMOS translation error.
     - fixed
     - The case held for the first cells: 1 % more current pulled from the PMOS diode moved the buffer offset from −0.26 mV to +1.81 mV, against 2.2 mV estimated. With the replica bias the translation sets only the current level: `ngspice -b doc/runs/translation_error.sp`, run from the repository root after `make netlists`, now gives +0.0818 mV before and +0.0821 mV after 1 % more pull (5 nA of 0.5 µA). The offset and gm benches bias the `ota` from the `bias` cell with its mismatch, so only `ibias` comes from outside.
   * - 5
     - Offset and gm mismatch had no set `ibias` point.
     - fixed
     - The locked rows run at the lowest `ibias` (1 µA), and the own rows `offset_high` and `gm_mismatch_high` run at the highest (2.67 µA). Each point is judged on its own. The matching budget is evaluated at both ends.

Review of the revision after the first cells (R13 to R16)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R13
     - Rz sized from a run with ideal passives under-compensates at ff_hot.
     - high
     - `make sizing` sizes Rz from the thesis admittance with the simulated OTA data (transfer and terminal admittances against frequency), the passives of each lock corner, the full drift of RD and Rz and the reference-coupling lag: the shortest bar whose first negative loss in positive mode, without Rin, lies 1.5 times above the resonance of L with the open pin at every corner and tuning point (2.0 µm). The model carries the reference lag at 100 kHz only and is a lower bound (finding C2). The drawn bar of 2.7 µm (19.6 kΩ at tt, about the plan's 19 kΩ) is set by runs of the schematic with every bar at its full drift, in which a 2.2 µm bar left −295 nS at ff 125 °C 1.62 V and 2.67 µA (run outside the repository). `cin`, three plates behind Rin at `in`, sets the open-pin resonance and its loss (findings C1 and L3).
     - `make sizing` (Rz section, which fails if the drawn bar is shorter than the model's, and the open-pin table on the extracted `ota` and `bias`, least 329 nS against 50 nS at sf 125 °C 1.62 V and 1 µA); `open_pin`; `tests/test_loop.py`; `load_stability` (at most 0.039) and the `q` row at the highest `ibias` on the schematic.
   * - R14
     - ngspice applies only the constant part of the drift of `res_xhigh_po`.
     - medium
     - The claim did not reproduce here. With ngspice-45 a kit bar of 69.5 µm reads 512.4 kΩ at 27 °C, 125 °C and −40 °C, so the body, whose value depends on the voltage across it, gets no drift at all and only the heads drift. A plain resistor with the kit's whole coefficient reads 399.7 kΩ at 125 °C (−22 %), and one with the constant part only 450.9 kΩ. The `zin_tc` bench therefore restores the whole drift of RD, by a conductance across RD of (1/f − 1)/R, with f the kit's body factor and R a replica of RD bar for bar. The sizing carries the full coefficient.
     - `make sizing` drift table from one ngspice run per temperature; `tests/test_passives.py`, which fails when the kit bar starts to follow a plain resistor with either coefficient; `tests/test_gyrator.py`, which evaluates the correction written in the deck against the sizing's figure at 125 °C, −40 °C and 27 °C. The locked `zin_tc` rows hold on the schematic at every corner (worst Q 6.57 and phase 81.34°, ff_hot).
   * - R15
     - The inductor carries little DC current and a small input swing.
     - medium
     - The `dcrange` and `swing` benches find the DC current and the amplitude at which L moves by 1 %, and the datasheet states both per `ibias` end. L is not even in the current: current into `in` reaches 1 % about three times sooner than current out of it.
     - The own rows `dc_range_in`, `dc_range_out` and `swing`; `make sizing`, which compares the tanh estimates with the benches at tt and 1 µA within 30 %; `tests/test_ranges.py`. The headroom table is not run with `c` or `in` displaced (D6).
   * - R16
     - The C array cannot sit over the OTAs as they are routed.
     - medium
     - The sizing's area estimate, from the gate areas times the footprint of the drawn `ota` (2.44), the plates and the bars, is 31 300 µm² before routing and 43 800 µm² with 40 % for it, against the stretch row of 30 000 µm². The unit-cap array draws nothing below met3, so it can sit over cells routed in met1 and met2 only, and the resistor arrays are routed in met1 and met2. The drawn `cap_c` takes 7 454 µm² (doc/arrays.rst).
     - `tests/test_cap_array.py` (no layer below met3 in the array) and `tests/test_resistor_array.py`. Open, part 4: the placement and the area of the laid-out gyrator.

Review of the gyrator schematic (C1 to C5)
------------------------------------------

The gyrator schematic departed from the plan in four ways: a second reference buffer for OTA2, two-stage buffers on a fixed reference of their own, Rz sized in code, and a `zin_tc` correction that restores the whole drift of RD alone. One reviewer who had no part in it checked it against the requirements and the plan, with about 140 one-thread ngspice runs of copies of the schematic, some with every res_xhigh_po body scaled by the kit's full coefficient. The reviewer ran no sign-off, no Monte Carlo of the offset rows and no negative-mode stability case. The review started on the schematic with a 2.2 µm Rz, which the sign-off had already failed in `load_stability`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - C1
     - With `in` open the block oscillated at ff_hot and 1 µA (kick 11.6 times larger after 100 µs with the 2.2 µm Rz), and with the 2.7 µm Rz it still oscillated at ff 125 °C 1.62 V and 1 µA once every bar carried the kit's full drift (Re Yin −80 nS at the 1.06 MHz open-pin resonance, kick 3.16).
     - high
     - `cin` at `in` lowers the open-pin resonance. Four plates held the schematic transconductors; on the extracted ones `cin` is three plates behind Rin, which puts loss at the resonance (L3). The least loss at the open-pin resonance is 329 nS over the lock corners and six crossings (sf 125 °C 1.62 V, 1 µA, every bar drifting).
     - `make sizing`, open-pin table: the schematic with the extracted `ota` and `bias` per lock corner, per crossing and per `ibias` end, with flat bars and with a resistor across every bar that restores its whole drift; fails below 50 nS. The own row `open_pin`. `load_stability` on the schematic at the lock corners. `tests/test_loop.py` and `tests/test_openpin.py` for the resonance reading and the limit.
   * - C2
     - The Rz rule assumed 1.5 pF of wiring at `in` and a reference lag taken from Gm_b at 100 kHz. The buffer impedance rises to 24 kΩ at 1 MHz, so the model put the first negative loss at twice the frequency the schematic showed.
     - high
     - The wiring allowance is gone, and `cin` is counted as part of the block. The model's Rz (2.0 µm with `cin` as drawn, loop without Rin) is kept as a lower bound only; the drawn 2.7 µm bar is set by the open-pin runs of C1.
     - `make sizing`: the model's open-pin resonance against the run with the extracted `ota` and `bias` at tt and 1 µA, within 20 % (719 kHz against 761 kHz), and the open-pin table.
   * - C3
     - The secant search of the `zin` bench found false roots with a 3.6 mV offset planted in OTA1's reference: `c` 491 mV from `vcm` with Q 21.9 printed, or a source driven to −172 V.
     - medium
     - The search first bracketed the root by bisection before a few secant steps. Since the runtime repair a bench-side servo finds the level instead: a transient of 630 µs in which the source level, from `vcm1`, integrates the current into `in` with the sign of the mode. With a stiff source the loop has one stable point, so the servo cannot settle on a false root, and an op at the level reached must leave at most 10 nA flowing with the level within 30 mV of `vcm1`, or the run ends before the point's figures are printed. The deck prints `settled_mv`, `c` against OTA2's reference, in both modes.
     - The own row `zin_settled` (within ±2 mV) at every corner. With the bisection, the `modes` bench with ±5 mV planted at OTA1's input at tt found the DC point of every block in both modes. With the servo, the `zin` deck with ±5 mV planted in series with OTA1's input found it at ss_cold and ff_hot at every `ibias` point (both own runs outside the repository). `tests/test_subruns.py` runs the search on a stand-in block: a target out of reach and a servo too slow to settle in its transient each end the run with no figure. A DC sweep in place of the bisection was tried twice and dropped, because under the kit's ngspice settings every point of the sweep falls back to gmin stepping.
   * - C4
     - `vcm2` against `vcm` has σ of 7.8 mV over 15 seeds, and `c` follows `vcm2`. At ff 125 °C 1.62 V and 2.67 µA a 3σ shift of `c` takes the headroom of `fold_out` from 80 mV to about 56 mV.
     - low
     - A 30-seed run at tt and 1 µA of a DC-point deck on this schematic gave `c` − `vcm` σ = 8.2 mV, from −18.0 to +14.8 mV, against the ±10 mV of `mode_return`. OTA2 now senses `c` against `vcm` and OTA1 senses `in` against the second buffer, renamed `vcm1`, so `c` follows `vcm` within OTA2's own offset. The buffer offset moves `in` instead (D6).
     - `dcpoint` with 300 samples at tt (the datasheet), `mode_return` at every corner.
   * - C5
     - The buffer reference follows the resistor drift. With the corner's passives and the full drift, Gm_b at ss_cold was 106 µS against 100 µS, and the block draws 54.4 µA at ff_hot and 2.67 µA.
     - low
     - The buffer pair is 4/2 µm in place of 2/4 µm (same area), which raises Gm_b at ss_cold to 131 µS. The reference measurement of the sizing now runs with each corner's passives and the full drift.
     - `make sizing`, reference table; `tests/test_reference.py`. The current row on the schematic sees only the simulator's flat bodies.

Cases that held in the reviewer's runs: the kit bar of 69.5 µm reads 512.4 kΩ at −40, 25, 27 and 125 °C and a plain resistor with the kit's whole coefficient 399.7 kΩ at 125 °C, so R14's claim that ngspice applies the constant part does not hold for ngspice-45 and the shared plan still states it; the buffer loops had 77° to 80° of phase margin at every corner and crossing; Q of the two modes agreed within 2 %; the RD current in the `vrd` buffer and the coupling of `vcm2` to `vcm` through the divider were negligible.

Review of the mode changes (D1 to D7)
-------------------------------------

The mode-change part added the `modes` bench with its servoed drive and post script, the `c_error` fault, and moved the second reference buffer from OTA2 to OTA1. One reviewer who had no part in it checked the change against the requirements and the plan, by hand and with one-thread ngspice runs at tt only: the `modes` bench through `signoff sim`, copies of it with an offset planted at OTA1's input, a diagnostic of the step gain, and `zin` with 100 pF on `vcm`. The reviewer ran no other corner, no Monte Carlo and not the corrected fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D1
     - The `c_error` patch had been written against the wiring before the buffers were swapped and did not apply, so the fault could only crash.
     - high
     - The patch was made again on the current tree. The servo nulls the current into `in` and never corrects `c`, so the fault fails `mode_return` with the servo frozen or not. Freezing still matters, because the AC-coupled drive is what the block meets in use.
     - `tests/test_gyrator.py` applies every `[[fault]]` patch with `git apply --check` and checks its first line; the fault `c_error` in the sign-off's `faults`.
   * - D2
     - The negative phase of the servoed drive was not judged. With +4 mV at OTA1's input and 1 µA, `c` ran 430 mV from `vcm` after the + → − edge and OTA2 delivered about 0.52 µA, so the servo, whose gain followed the die, slewed at 2.2 mV/ms and `c` was still 367 mV off at the end of the 700 µs phase, while `return_mv` read 0.083 mV.
     - high
     - The own row `mode_held` holds `c` within 10 mV of `vcm` at the end of the negative phase. The drive is the fixed one of the datasheet (D5), whose gain at tt is 6.5 to 7.3 times higher. The negative phase lasts 2.5 ms and the last positive phase 2 ms. With ±5 mV planted at OTA1's input, the offset row's limit, the servo took up the correction of about 10 mV in about 1 ms at 1 µA and 1.2 ms at 2.67 µA (tt, own runs outside the repository).
     - `mode_held` at every corner.
   * - D3
     - ngspice takes a voltage-controlled switch as open in an ac run, so the step gain was read with the 1 kΩ default source resistor in series. The steps moved `c` by 6.3 mV to 110 mV instead of 20 mV, and at 1 µA the negative-mode step moved `c` less than the 10 mV return window.
     - medium
     - Each source resistor stays at 1 mΩ through the DC search and the ac run and takes its value only before the tran. The step is set from v(c)/v(in) for 40 mV at `c`, and a step run counts as returned only if `c` moved by at least 20 mV in the sense of its mode.
     - `tests/test_modes.py` (19 mV and 6 mV excursions fail, 21 mV passes); the `step_*_mv` figures printed by the post script.
   * - D4
     - `mode_stability` and `mode_return` were still on the pending list as not built, so a failing row would have read as open.
     - medium
     - The rows are listed only as waiting for the layout, like the other rows on the schematic, and the cases 2 and 3 are off the list.
     - `signoff/pending`.
   * - D5
     - The drive read Rs and C·RD from each simulated die and sensed the current with an ideal ammeter. A user knows neither, and with 71 Ω of source resistance a 10 µV error in sensing is 0.14 µA, a third of the current that moves L by 1 % at 2.67 µA.
     - medium
     - The drive has fixed values per `ibias` end from the datasheet, a source resistance of Rs/10 and an integrator gain of Rs/(C·RD), with the least Rs and the largest C·RD over the lock corners at the full resistor drift (96 Ω and 3.05e7 V/(A·s) at 1 µA, 14.2 Ω and 4.5e6 V/(A·s) at 2.67 µA). The servo reads the current with 15 nA added, a tenth of the DC range. The linear loop s²·L + s·(Rs − R) + k stays stable for every k above zero, and its damping is at least 0.45 with these values.
     - `mode_held` and `mode_return` at every corner.
   * - D6
     - `in` now follows `vcm1` less OTA1's offset, so the buffer offset (3σ about 23 mV) moves the output of OTA2. By hand, the margin of `fold_out` at ff 125 °C 1.62 V and 2.67 µA falls from 80 mV to about 56 mV, and negative mode adds twice OTA1's offset.
     - low
     - None yet. The rule of 50 mV still holds by the hand figure.
     - Listed as `plan:sizing:headroom_displaced`.
   * - D7
     - `stable` did not check the sense of Zin, so a block stuck in negative mode passed the three step runs.
     - low
     - `c` moves against a rising step in positive mode and with it in negative mode, and each step run must show the sense of its mode.
     - `tests/test_modes.py` (each mode's trace given to the other fails).

Cases that held in the reviewer's runs: at tt, Q in positive and negative mode of 8.46/8.88, 8.22/8.35 and 8.09/8.15 at the three `ibias` points with the buffers swapped, as the sizing model gives; 100 pF on the `vcm` pin changed Q by less than 0.1 %; by hand, the ripple of `c` on `vcm` reaches RD through `vrd` only in quadrature, and `rpair`, a follower on a current source, does not pass it to the bias lines; the tail and pair of OTA1 keep more than 180 mV with its input common mode on `vcm1` (±23 mV at 3σ); RD's DC current now depends only on the offsets of OTA2 and the `vrd` buffer; any passive source with |Zsrc| below Rs at every frequency keeps negative mode stable, a shunt capacitor is stable, a series capacitor latches and a series inductance is fine below L.

Review of the replica bias
--------------------------

The `ota` and `bias` cells were changed so that the output balances by construction: a replica of the output half in the `bias` cell sets the gate line of every sink, and `ibias` sets only the current level. One reviewer who had no part in the change worked cases through it, given the requirements of the change and the plan. The reviewer used schematic netlists and one-thread ngspice runs, with an ideal source on `vcm`, and extracted nothing. Its check of the old cells reproduced −1.94 mV at ss_cold and +1.73 mV at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - B1
     - The bias lines carry about half of each OTA's input-referred noise (129.6 against 92.1 nV/√Hz with ideal lines at 100 kHz, tt, 1 µA), mostly from `rsink`, and both OTAs share it. The replica also cancels the noise of `vbp`: with only `vbn` ideal the noise rises to 459 nV/√Hz at 1 kHz.
     - low
     - None yet, since the specification has no noise row. Any filter must act on `vbp` and `vbn` together.
     - Open: a noise figure with real against ideal lines when a noise row is set.
   * - B2
     - The OTA output resistance at 2.67 µA is 58.6 MΩ to 75.8 MΩ at the lock corners and 29.3 MΩ at ff 125 °C 1.62 V, below the plan's 20·RD (82 MΩ). The first cells gave 55.6 MΩ to 63.8 MΩ and 20.7 MΩ. The extra loss at `c` is RD/Rout, about 6 % at tt and 12 % at the crossing.
     - medium
     - None in this part. Longer `fold_out` or `srcc_out` units are the lever, and the loop sizing decides between them and a Q allowance.
     - Listed as `plan:sizing:ota_output_resistance`; the `q` row at 2.67 µA in part 2.
   * - B3
     - At ff 125 °C 1.62 V and 2.67 µA the margins are 66 mV (`trans`) to 79 mV (`sink_out`), and the buffer offset stays within ±0.5 mV only for out − vcm ≥ −90 mV, against −210 mV to −300 mV elsewhere.
     - low
     - None; the rule holds. The DC current and swing of R15 are stated against this point.
     - The headroom table of `make sizing`; the DC-range bench of part 2.
   * - B4
     - 1 nA drawn from `vbn`, `rt` or `rf` moves the buffer offset by 0.086 mV to 0.088 mV at ff 125 °C, against 0.0001 mV from `vbp`, so about 4 nA of unmatched leakage fits beside the 0.12 mV systematic offset. The `rpair` well holds 32 fingers in a row of its own, the ota pair well 64.
     - low
     - None yet; a watch item for the extracted offset with well diodes.
     - The offset rows after extraction at ff_hot.
   * - B5
     - The supply stays under 40 µA with more margin than the sum shows, because `trans` copies about 8 % less than its width ratio (35.44 µA to 37.82 µA simulated, 39.41 µA nominal).
     - low
     - Kept as a budget item: the nominal sum itself is below 40 µA, and the sizing note names the shortfall.
     - The `supply` row at every corner, and the sum against the bench at tt in `make sizing`.

Cases that held in the reviewer's runs:

* Systematic buffer offset of +0.053 mV to +0.192 mV at the five corners and the two supply crossings, both `ibias` ends.
* 300 samples at 1 µA with two buffers on one `bias` cell: mean ± 3σ inside ±3.55 mV at every corner. The two OTAs' offsets correlate by 0.30 to 0.38, which puts the shared replica at σ of 0.57 mV to 0.69 mV.
* No zero-current or latched state. Ramps of 100 ns, 10 µs and 1 ms, `ibias` switched on after VDD, and transients from forced states (`vbn` at 0 or VDD, `vbp` at VDD, all lines off) end within 1.1 µV at the output and 5 mV on every bias line, after about 30 µs.
* The `vbn` loop, broken at the `rsink` gates with its load kept, crosses unity gain at 0.51 MHz to 1.16 MHz with about 85° of phase margin at all fourteen points.
* The ac transconductance lags by 8.73 mrad (1.98 V) and 8.83 mrad (1.62 V) at 125 °C and 1 µA, without the switch and the `vcm` buffer.
* `rpair` loads `vcm` with 0.015 pF to 0.021 pF.

Review of the layout and runtime plan (L1 to L8)
------------------------------------------------

The plan for the whole-block layout and the runtime budget was read by one reviewer who had no part in it, and L3 came from a run that placed the extracted `ota` and `bias` in the schematic gyrator. The runtime repair took L1, L2, L4 and L6. L3 and L5 are answered by the `open_pin` row on the extracted transconductors. L7 and L8 belong to the top cell and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - L1
     - `c_error` renamed OTA2's sensing input and added an ideal 0.5 V source in the netlist generator. Once the gyrator is laid out its benches simulate the extraction, which the patch does not change, so the fault would no longer be caught.
     - high
     - The patch now moves OTA2's reference gate from `vcm` to the divider tap one bar above `vdiv` in the device table, which the netlist draws now and the gyrator layout will draw, and the fault is built with `make netlists layouts`. It has no ideal element.
     - The sign-off's `faults`: `c_error` fails the own row `mode_return_tt`, with `return_mv` of 70.9 mV at 1 µA and −1564 mV at 2.67 µA at tt (`signoff run signoff/gyrator.toml --only faults`, doc/runtime.rst).
   * - L2
     - The faults stage lasts as long as its slowest fault on one core, and `c_error` ran `modes` at five corners, about 2 600 s of one core.
     - high
     - `c_error` fails the own row `mode_return_tt`, `modes.return_mv` at tt alone with its reason, while the locked `mode_return` row keeps every corner in the spec stage. `modes` runs one block per ngspice run and costs 63 s to 76 s of CPU a corner (doc/runtime.rst, section Bench by bench). `pair_half_fingers` stays on the locked offset row.
     - The lane of each fault in doc/runtime.rst, from the clean-clone run under `taskset -c 0,1`.
   * - L3
     - The extracted `ota` cuts the open pin's margin (first negative Re(Zin) over the self-resonance, 1.2 to 1.4 at ff_hot against 1.5), and no row measures it.
     - high
     - The own row `open_pin` runs the gyrator schematic with the sign-off's extraction of `ota` and `bias` and holds the conductance of `in` at its open-pin resonance above zero, with flat and with drifting bars, at both `ibias` ends. It replaces the ratio of 1.5, because the sign of that conductance decides whether the pin rings down. `cin` now sits behind Rin (one 9.8 µm bar, 72 kΩ), which puts loss at the resonance and almost none at 100 kHz (doc/gyrator.rst, section Open pin).
     - `open_pin` at the lock corners (`make signoff-gyrator`); the open-pin table of `make sizing` on the extracted cells at the lock corners and six crossings, which fails below 50 nS; the grid of 540 points in doc/gyrator.rst (least +222.7 nS); `tests/test_openpin.py`.
   * - L4
     - The runtime table could not hold for 2 cores and left nothing for the extracted block.
     - high
     - The repair aims at 35 CPU-minutes for the spec stage, 65 for the whole run, 3 minutes for the longest ngspice run and 40 minutes on 2 cores, on the schematic block.
     - doc/runtime.rst: one clean-clone run on 8 cores and one under `taskset -c 0,1`, each stage with its wall and CPU time.
   * - L5
     - The open-pin margin row cannot fail on the schematic.
     - medium
     - The row `open_pin` places the extracted `ota` and `bias` in the schematic, so it can fail before the top cell exists. It failed at ff_hot (−46.3 nS, 1 µA, every bar drifting) before Rin was added.
     - `open_pin`; the row after extraction of the whole block comes with the top cell.
   * - L6
     - The agreement table of the runtime repair had no bound for `kick_left`, `swing_mv` or the DC-range currents, and a transient in counts of C·RD would move the `load` row's window.
     - medium
     - A tolerance for every row in `tools/agreement.py`, as the repair asked: 10 % for `kick_left`, 5 % for `swing_mv` and both DC-range currents, 0.01 for `q_modes`, identical for the benches not changed. The `load` decks still read 100 to 120 µs after the kick at every corner.
     - The agreement table in doc/runtime.rst, and `tests/test_agreement.py` (a case just inside and just past each kind of tolerance, the worst value picked in both orders).
   * - L7
     - The lever rule of the top cell was undefined on one-sided rows and pulled against the open-pin margin.
     - medium
     - Open: it belongs to the top cell.
     - Open.
   * - L8
     - A factor of 2 in the parasitic capacitance cannot be seen at 100 kHz.
     - medium
     - Open: it belongs to the top cell.
     - Open.


Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - O1
     - With the extracted `ota` and `bias` and the bars' whole drift, the open pin oscillated at ff_hot and 1 µA (−46.3 nS) and at 47 of 540 grid points.
     - high
     - Rin, 72 kΩ, behind three `cin` plates.
     - `open_pin`; grid least +222.7 nS.
