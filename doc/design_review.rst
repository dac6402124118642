Design review findings
======================

The plan of the grounded inductor had two reviews, the first with findings R1 to R12 and the second with cases 1 to 5. The first table keeps each finding with its severity, what the project did about it, and the test or run that covers it now. A finding whose cover belongs to a later part stays open and names that part. The parts follow the delivery order of the plan: part 1 is the `ota` cell, part 2 the gyrator at schematic level, part 3 the capacitor and resistor arrays, part 4 the laid-out gyrator and part 5 the crossings and datasheet.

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
     - RD returns to `vrd` with a buffer of its own; the OTA references see `vcm` only.
     - Open, part 2: sizing test on gm1·|Z_shared| ≤ 0.02 and the `zin` rows with both modes' Q within 10 %.
   * - R2
     - Matched mirrors in the signal path put poles at 2 to 4 MHz and more lag than the loss angle.
     - high
     - The `ota` takes its output from one pair drain through a folded cascode. No mirror carries signal; the replica side ends in a diode load. The excess phase is computed in the sizing code from simulated gm and capacitances at 125 °C and the lowest `ibias`, and fails above 0.015 rad per OTA.
     - `tests/test_sizing.py` (a lag just past the budget fails), `make sizing`. The `zin` rows at ff_hot remain for part 2.
   * - R3
     - ngspice drops the temperature coefficient of `res_xhigh_po`.
     - medium
     - Sizing carries tc1 and tc2; the `zin_tc` bench restores the drift.
     - Open, part 2.
   * - R4
     - Negative mode is stable only for source impedance below Rs, and a fixed servo fails one direction of the mode change.
     - high
     - Datasheet limit on the source impedance and a servo whose sign follows `mode`.
     - Open, part 2 (`modes` rows).
   * - R5
     - The total current counted `ibias` twice.
     - medium
     - `ibias` is sourced into an NMOS diode, so VDD current plus `ibias` counts each current once. The `bias` cell of part 1 already takes `ibias` into the diode `diode`.
     - For two `ota` cells and the `bias` cell: the own row `supply` (at most 40 µA at the highest `ibias`, every corner), compared at tt in `make sizing` with the hand sum of the branch currents (fails beyond 15 %). The comparison with `zin.itotal_ua` stays open for part 2.
   * - R6
     - PMOS diodes of the regular device and an NMOS feeding one ran out of headroom at ss_cold.
     - medium
     - Every PMOS diode is `pfet_01v8_lvt`. The headroom table covers every device of `ota` and `bias` and the `ibias` pin, at every corner and the two supply crossings (ff 125 °C 1.62 V, ss −40 °C 1.98 V), at both `ibias` ends, and fails below 50 mV.
     - `tests/test_sizing.py` (49 mV fails, 51 mV passes), `make sizing`. The ss_cold crossing with a transistor source on `ibias` remains for part 2.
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
     - Headroom table with the output held at `vcm`, `make sizing`. The `zin` rows at ff_hot remain for part 2.
   * - R10
     - `vcm` carries signal through the reference gates.
     - high
     - Low-impedance `vcm` buffer and the reference-coupling lag in the per-OTA budget.
     - Open, part 2.
   * - R11
     - The drain difference and the current terms were missing from the offset budget.
     - medium
     - The other side folds through a cascode of the same density into a diode load, so both pair drains sit at the same voltage. The sinks take their gate line from a replica of the output half in the `bias` cell, so the translation branch sets only the current level. The budget counts the sink error double and includes the replica devices.
     - `spec:offset` over 30 seeds, and the offset budget test in `tests/test_sizing.py`.
   * - R12
     - `modes.return_mv` measured the bench's own servo.
     - medium
     - Freeze the servo and switch to the AC-coupled drive before the figure is taken.
     - Open, part 2 (`mode_return` with a planted 0.5 V error).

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
     - not built yet
     - The gyrator is part 2. The rule is kept for it: the datasheet gives the positive-mode load range, and `stable` tests it at both `ibias` ends. Listed in `signoff/pending`.
   * - 2
     - Negative mode needs a servo on `c`, which has no pin.
     - not built yet
     - Part 2 defines the servo on the mean current into `in` or adds a buffered sense pin, and benches and datasheet use the same servo. Listed in `signoff/pending`.
   * - 3
     - `modes.stable` can print 1 for a latched block.
     - not built yet
     - Part 2 prints 1 only when `c` returns near `vcm` after a step lasting several C·RD in both modes, and requires the 2·Rs run to show the instability. Listed in `signoff/pending`.
   * - 4
     - The offset row left out the NMOS-to-PMOS translation error.
     - fixed
     - The case held for the first cells: 1 % more current pulled from the PMOS diode moved the buffer offset from −0.26 mV to +1.81 mV, against 2.2 mV estimated. With the replica bias the translation sets only the current level: `ngspice -b doc/runs/translation_error.sp`, run from the repository root after `make netlists`, now gives +0.0818 mV before and +0.0821 mV after 1 % more pull (5 nA of 0.5 µA). The offset and gm benches bias the `ota` from the `bias` cell with its mismatch, so only `ibias` comes from outside.
   * - 5
     - Offset and gm mismatch had no set `ibias` point.
     - fixed
     - The locked rows run at the lowest `ibias` (1 µA), and the own rows `offset_high` and `gm_mismatch_high` run at the highest (2.67 µA). Each point is judged on its own. The matching budget is evaluated at both ends.
