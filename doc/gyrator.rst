Gyrator at schematic level
==========================

The block is two `ota` cells and one capacitor. OTA1 senses `in` against its own reference `vcm1` and charges C at `c`. OTA2 senses `c` against `vcm` and returns its current to `in`. The terminal then sees Zin = ±s·C/(gm1·gm2), as in the thesis (Design and Implementation of Immittance Circuits Using Active Building Blocks, sections 4.1 and 4.3). Four nfet_01v8_lvt switches swap the inputs of OTA1, so `mode` changes the sign of L and nothing else. The `bias` cell sets gm1 and gm2 together from `ibias`.

C sits behind the series resistor Rz, which cancels the lag of the two OTAs above 100 kHz. RD sets the loss as a ratio of passives and returns its current to `vrd`, which only its own buffer drives. A small capacitor `cin` sits at `in` behind the resistor Rin, which puts loss at the resonance of L with the open pin, so the open pin rings down, and adds almost none at 100 kHz. Every figure below comes from `make signoff-gyrator` (the sign-off on the schematic at the five lock corners) or from `make sizing`, whose whole output is kept in `doc/sizing_report.txt`.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - `in`
     - inductor terminal, near `vcm` in DC
   * - `ibias`
     - tuning current, 1 µA to 2.67 µA, sourced into the nmos diode of `bias`
   * - `mode`
     - 0 for +L, 1 for −L
   * - `vcm`
     - OTA2's reference, for observation only
   * - `vdd`, `vss`
     - 1.8 V and ground

The inner nets `c`, `cz` (between Rz and C), `cinz` (between Rin and `cin`), `vrd` and `vcm1` are reachable from a bench as `xdut.c` and so on.

Cells and passives
------------------

.. list-table::
   :header-rows: 1

   * - part
     - drawn as
     - value at tt
   * - C
     - 16 cap_mim_m3_1 plates of 12.35 × 12.35 µm, top plate on `cz`
     - 5.00 pF
   * - Rz
     - one res_xhigh_po bar, 0.35 × 2.7 µm
     - 19.6 kΩ
   * - RD
     - 8 bars of 0.35 × 69.5 µm from `c` to `vrd`
     - 4.10 MΩ
   * - `cin`
     - 3 plates of 12.35 × 12.35 µm from `cinz` to `vss`
     - 0.94 pF
   * - Rin
     - one res_xhigh_po bar, 0.35 × 9.8 µm, from `in` to `cinz`
     - 71.7 kΩ
   * - divider
     - 16 over 9 bars of 0.35 × 9.8 µm
     - 0.36·VDD, about 1 µA
   * - buffer reference
     - pfet_01v8_lvt 2/4 µm diode over 5 bars of 69.5 µm
     - 0.45 µA
   * - `buffer_vcm` (twice)
     - pmos-lvt pair 4/2 µm with an nmos mirror, nmos sink of 12 units of 1/4 µm against 6 pmos sources of 2/4 µm, two plates from the first-stage output to the output
     - Gm_b 299 µS at 100 kHz
   * - `buffer_vrd`
     - as `buffer_vcm` with 2 sources and 4 sink units
     -
   * - switches, inverter
     - nfet_01v8_lvt 4/0.15 µm; pfet_01v8 1/0.15 and nfet_01v8 0.5/0.15 µm
     -

C, Rz, RD and the divider are also laid out as array cells (`cap_c`, `res_rz`, `res_rd`, `res_divider`) from the same table entries and signed off in the primitives configuration (doc/arrays.rst). The schematic keeps them as plain instances until the top cell places the cells.

The reference buffers are two-stage Miller amplifiers in unity gain, biased from a fixed reference of their own, so their Gm_b does not follow `ibias`. Their closed-loop output impedance rises with frequency and is inductive at 100 kHz. On one shared `vcm` that mattered: OTA2's reference gate carries the swing of `c`, which is up to 11 times that of `in`, into its tail, and through the buffer it reached OTA1 as a real term, loss in one mode and gain in the other. Q then read 9.39 in positive and 7.39 in negative mode at tt and 2.67 µA, in a run of the schematic with both OTAs on `vcm` made outside the repository before the second buffer was added. With separate buffers the two agree within 2.1 %, and the own row `q_modes` holds them within 10 %.

The second buffer first served OTA2. `c` then settled on the second reference, which differs from `vcm` by the offset between two buffers, and a 30-seed run at tt and 1 µA of the schematic of commit 33203a6 put `c` − `vcm` at σ = 8.2 mV (from −18.0 to +14.8 mV), against the ±10 mV of `mode_return`. OTA2 now takes `vcm` and OTA1 takes `vcm1` through its switches, so `c` follows `vcm` within OTA2's own offset and only the DC level of `in` carries the offset between the buffers.

Open pin
--------

With `in` open, L resonates with what `in` carries of its own, at 0.56 MHz to 0.96 MHz at 1 µA and 1.7 MHz to 4.5 MHz at 2.67 µA over the grid below. The pin rings down when the conductance of `in` at that resonance is positive. Rz sets most of it: its lead, ω²·C²·Rz at `c`, cancels the lag of the two OTAs, ω²·C·(τ1 + τ2). The loop model of the sizing gives the shortest Rz whose first negative loss lies 1.5 times above the open-pin resonance, 2.0 µm with `cin` as drawn, and the drawn 2.7 µm bar is longer than that. The model carries the reference lag at 100 kHz only, so it is a lower bound.

On the extracted `ota` and `bias` that margin is gone at two kinds of crossing. Before Rin was added, 47 of the 540 points of the grid below were at or below zero.

- At 1 µA, 125 °C and low passives, Rz falls by about 20 % with the kit's drift while the extracted `ota` lags more than its schematic. At ff_hot the conductance read −46.3 nS with every bar drifting and +210 nS with the simulator's flat bars, and a 10 ns kick of 1 µA grew 6.77 times in 180 µs.
- At 2.67 µA, 1.62 V and low passives the resonance lies near 2 MHz, where the output impedance of the reference buffers is largest. The reference gates couple the swing of their tails into `vcm` and `vcm1`, and the buffers turn it into negative loss. The least point, sf at 125 °C with flat bars, read −2401 nS, and +6186 nS with ideal sources in place of both buffers.

A longer Rz covers the first kind but not the second. A 4.5 µm bar still left −453 nS at that sf point, while Q at 100 kHz fell from 8.33 to 5.91 at ss, −40 °C, 1.62 V and 2.67 µA with high passives, because Rz then over-compensates where the lag is least. A buffer with twice the first-stage current moved its peak closer to the resonance and made the sf point worse (−2510 nS).

Rin in series with `cin` adds ω²·Cin²·Rin/(1 + (ω·Cin·Rin)²) to the conductance of `in`. By hand at tt that is 25 nS at 100 kHz, 1.06 µS at 0.68 MHz and 5.8 µS at 2 MHz, so it damps both resonances and barely touches the rows at 100 kHz. The bar's loss at 100 kHz lowers Q in positive mode and raises it in negative mode, which widens `q_modes`. With four plates the same bar raised `q_modes` to 1.077 at ss_cold, so one plate was taken off, which lowers the share of L that `cin` adds in one mode and takes in the other. The variants and their figures come from runs of the `openpin` deck on copies of the schematic outside the repository.

With three plates behind one 9.8 µm bar the least conductance over the grid is +222.7 nS, at fs, 125 °C, 1.62 V, low passives, 1 µA and every bar drifting. The same kick at ff_hot and 1 µA then leaves nothing measurable after 180 µs. The grid, whose configuration `benches/openpin_grid.py --config` writes, is every process crossed with low, nominal and high passives, 1.62 V, 1.8 V and 1.98 V, and −40 °C, 27 °C and 125 °C, at both `ibias` ends with flat and with drifting bars:

.. code-block:: sh

   signoff sim signoff/openpin_grid.toml openpin -j 8 --out build/openpin_grid \
       --corner $(python3 benches/openpin_grid.py --corners) --at temp=-40,27,125 --at vdd=1.62,1.8,1.98
   python3 benches/openpin_grid.py

The least conductance of each passive level and temperature, over the five processes, the three supplies, both `ibias` ends and both bar models, from that run:

.. list-table::
   :header-rows: 1

   * - passives
     - temperature
     - least conductance
     - where
     - resonance
   * - low
     - −40 °C
     - 1814 nS
     - ss, 1.62 V, 1 µA, flat
     - 0.889 MHz
   * - low
     - 27 °C
     - 1283 nS
     - ss, 1.62 V, 1 µA, drifting
     - 0.813 MHz
   * - low
     - 125 °C
     - 222.7 nS
     - fs, 1.62 V, 1 µA, drifting
     - 0.654 MHz
   * - nominal
     - −40 °C
     - 2699 nS
     - ss, 1.62 V, 1 µA, flat
     - 0.831 MHz
   * - nominal
     - 27 °C
     - 2068 nS
     - ss, 1.62 V, 1 µA, drifting
     - 0.759 MHz
   * - nominal
     - 125 °C
     - 707.0 nS
     - fs, 1.62 V, 1 µA, drifting
     - 0.603 MHz
   * - high
     - −40 °C
     - 3636 nS
     - ss, 1.62 V, 1 µA, flat
     - 0.786 MHz
   * - high
     - 27 °C
     - 2882 nS
     - ss, 1.62 V, 1 µA, drifting
     - 0.714 MHz
   * - high
     - 125 °C
     - 1188 nS
     - fs, 1.62 V, 1 µA, drifting
     - 0.558 MHz

Benches
-------

The decks are written by `benches/gyrator_decks.py` and `benches/range_decks.py` (`make decks`). Each block in a deck has its own VDD source and its own `ibias` supply, so `itotal_ua` is the VDD current plus the `ibias` current, each counted once.

- `zin` runs one block per mode at `ibias` of 1, 1.835 and 2.67 µA. Positive mode is driven through 1 µF and sets its own DC point. Negative mode is driven from a stiff source whose DC level is found so that no DC current flows into `in`. The level is `vcm1`, where OTA1 senses `in`, plus the output of a bench-side servo that integrates the current into `in` with the sign of the mode, as the datasheet's drive does without its source resistor. A transient of 630 µs (20 C·RD at ss_cold) lets it settle at four times the datasheet's gain, and an op at the level reached checks it. At the datasheet's gain alone the level did not settle within the transient with −5 mV planted in series with OTA1's input at 2.67 µA; at four times it settled with ±5 mV at ss_cold and ff_hot and every `ibias` point (own runs of the `zin` deck outside the repository). A level more than 30 mV from `vcm1`, or more than 10 nA left flowing, ends the run before the figures of that point are printed, so every row of the deck fails there. Every op starts in gmin stepping (`noopiter`), because under the kit's ngspice settings a plain Newton start of the block ended there in every op seen, and once threw the res_xhigh_po body expressions out of range. Every point of a DC sweep starts in gmin stepping too, so the transient is cheaper than any search by ops or sweeps. The deck prints Q (Im/Re of Zin, so a loss of the wrong sign reads negative), both phases, L, `l_ratio` per mode, `q_modes`, `itotal_ua`, and `settled_mv`, which is `c` against `vcm` in both modes.
- `zin_tc` is the same with a conductance across RD of each block that restores the drift ngspice leaves out. With ngspice-45 the body of a kit res_xhigh_po bar gets no drift at all (512.4 kΩ at −40, 27 and 125 °C for a 69.5 µm bar), so the correction restores the kit's whole coefficient, tc1 = −1.47e-3 − 5e-7·Rsheet and tc2 = 2.7e-6 from 25 °C. A replica of RD in the deck gives its simulated value.
- `load` kicks `in` in positive mode with a 50 ns current pulse of about 1 mV, with `in` open, with 10 pF and with 100 pF, at both `ibias` ends, and prints the peak-to-peak of `in` from 100 to 120 µs after the kick over that of the first 20 µs. Each load is a block in an ngspice run of its own (`benches/load_bench.py` runs the decks `load_open`, `load_c10p` and `load_c100p`), and its largest time step is 20 ns times the square root of the capacitance on `in` over the pin's own 2 pF, so each run keeps about 50 points in a period of its ringing. Trapezoidal integration keeps numerical damping out.
- `modes` runs four blocks at each `ibias` end, each in an ngspice run of its own (`benches/modes_bench.py` runs the decks `modes_pos_half`, `modes_neg_half`, `modes_neg_double` and `modes_servo` and judges their traces). Three are driven from a stiff source through a source resistor of Rs/2 (positive and negative mode) and 2·Rs (negative mode), with Rs read from Zin at 100 Hz after the DC search of `zin`. The resistors stay at 1 mΩ through the search and the ac run, because ngspice takes the switch that shorts them until the tran as open in an ac run. A step of the source that moves `c` by about 40 mV lasts 150 µs, more than five times C·RD, and `c` is read 250 µs after it ends. The fourth block runs + → − → + on the servoed drive of the datasheet, from the DC point that positive mode sets behind 1 TΩ, and at the end of the last positive phase its servo is frozen and `in` is switched to a 1 µF coupling capacitor on the frozen level. It prints `return_mv` (`c` − `vcm` 200 µs later), `held_mv` (`c` − `vcm` at the end of the negative phase) and `servo_mv` (the DC correction of the negative phase).
- `openpin` (`benches/openpin_bench.py`) places the sign-off's extraction of `ota` and `bias` in the gyrator schematic. It runs `signoff extract` into its own run folder, so corners running side by side never share a file. `in` is held in positive mode only in ac, through 1 µF, and its admittance is swept from 100 kHz to 30 MHz at 100 points a decade at both `ibias` ends, once with the simulator's flat bar bodies and once with a resistor across every res_xhigh_po bar that restores the kit's whole coefficient (tc1 = −1.47e-3 − 5e-7·Rsheet and tc2 = 2.7e-6 from 25 °C). The bench prints the conductance where the admittance first turns capacitive (`conductance_ns`) and that frequency (`resonance_mhz`). Each operating point starts from node sets at `vcm` with source stepping, because gmin stepping ended some points of the grid in a latched state with `in` and `c` beyond the rails. A point whose `in` lies more than 30 mV from `vcm1`, or `c` from `vcm`, ends the run without a figure.
- `dcpoint` is a single op in positive mode at each `ibias` end, for runs with mismatch, and prints `c` − `vcm`, `in` − `vcm` and `vcm1` − `vcm`. Negative mode is left out, because its search takes a transient and two ops a sample. No row reads it, so only `signoff sim` runs it.
- `dcrange` drives positive mode as `zin` does and adds a DC current source into `in`. At each `ibias` end it searches, from zero to half of `ibias`, for the current into `in` and separately for the current out of `in` at which L at 100 kHz has moved by 1 %, and prints `dc_in_ua` and `dc_out_ua`. Each step takes the root of a quadratic in the current through zero and the last two points, of either sign, because past the 1 % point L can turn over (at tt, 0.5 µA into `in` leaves it negative). Bisection takes over where that root leaves the bracket or its step is more than half the step before the last. A search ends once |L/L0 − 1| is within 1e-4 of 1 %, or at the width of 12 bisections; at every lock corner that takes 4 ac runs a sense, the one at the end of the bracket included. A bracket that does not hold the 1 % point, or a search that has not ended after 12 steps, prints a line without a figure.
- `swing` drives positive mode through the same 1 µF with a 100 kHz cosine. L is taken from the fundamentals of v(in) and of the current into `in` over three periods after 30 µs. A transient at 0.25 mV gives the reference, one at 2 mV a first point, and each further amplitude is the one that the power law through the last two points (the square law after the first) puts 3 % past 1 % on the side not yet bracketed, at most 4 times the last and within 0.35 to 22.6 mV. `swing_mv` is the amplitude of v(in) at which L has moved by 1 %, interpolated log-log between the closest points either side. That takes 3 transients at every lock corner; a search that has not bracketed 1 % after 8, or that needs an amplitude outside the range, prints a line without a figure. A pulse in series with the drive cancels the cosine in the operating point, because the coupling capacitor would otherwise keep the peak as an offset, which the inductor turns into a DC current that saturates OTA2.
- `dcrange` and `swing` run with `reltol=1e-5`, because the default leaves `c` 0.5 mV off its DC point and the transient turns that into enough DC current to move L by about 1 %. They also run with `noopiter`, because a plain Newton start at ff_hot can throw the body expressions of res_xhigh_po out of range, which ngspice reports as an error.

Results on the schematic
------------------------

Every locked and own row of the gyrator holds at every corner on the schematic (`make signoff-gyrator`), `open_pin` with the extracted `ota` and `bias` in it. The rows after extraction of the whole block wait for the layout and stay in `signoff/pending`.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
     - corner
     - margin
   * - `tuning_range`
     - at least 4
     - 6.12
     - sf
     - 2.12
   * - `q`
     - at least 5
     - 7.76
     - ff_hot
     - 2.76
   * - `phase_positive`
     - 80° to 100°
     - 82.66°
     - ff_hot
     - 2.66°
   * - `phase_negative`
     - −100° to −80°
     - −97.28°
     - ff_hot
     - 2.72°
   * - `current`
     - at most 60 µA
     - 51.47 µA
     - ff_hot
     - 8.53 µA
   * - `q_tc`
     - at least 5
     - 6.57
     - ff_hot
     - 1.57
   * - `phase_positive_tc`
     - 80° to 100°
     - 81.34°
     - ff_hot
     - 1.34°
   * - `phase_negative_tc`
     - −100° to −80°
     - −98.59°
     - ff_hot
     - 1.41°
   * - `load_stability`
     - at most 0.5
     - 0.039
     - fs
     - 0.46
   * - `q_modes` (own)
     - 0.9 to 1.1
     - 1.057
     - ss_cold
     - 0.043
   * - `zin_settled` (own)
     - ±2 mV
     - 0.14 mV
     - ff_hot
     - 1.86 mV
   * - `mode_stability`
     - 1
     - 1
     - every corner
     -
   * - `mode_return`
     - ±10 mV
     - −1.20 mV
     - ff_hot
     - 8.80 mV
   * - `mode_held` (own)
     - ±10 mV
     - −1.25 mV
     - ff_hot
     - 8.75 mV
   * - `dc_range_in` (own)
     - at least 0.06 µA
     - 0.0712 µA
     - ff_hot
     - 0.011 µA
   * - `dc_range_out` (own)
     - at least 0.2 µA
     - 0.227 µA
     - ss_cold
     - 0.027 µA
   * - `swing` (own)
     - at least 2 mV
     - 2.16 mV
     - ss_cold
     - 0.16 mV
   * - `open_pin` (own)
     - above 0 nS
     - 480.8 nS
     - ff_hot
     - 480.8 nS

The `zin_tc` rows, which restore the drift of RD alone, hold the least margin, at ff_hot and the highest `ibias`, where the over-compensation by Rz costs the most Q.

Mode changes
------------

Negative mode is stable only with a source impedance below Rs at `in`, so the `modes` bench drives each step run from a stiff source through Rs/2 or 2·Rs. At Rs/2 each step moved `c` by 35 mV to 41 mV and `c` came back within 0.45 mV of its operating point in both modes at every corner, while at 2·Rs negative mode left `c` 73 mV to 90 mV away, on another equilibrium, so `stable` read 1 everywhere. The source level in negative mode must follow a servo on the mean current into `in` whose sign follows `mode`, which the datasheet gives with fixed values per `ibias` end. A change of mode asks that servo for a step of about twice OTA1's offset, 0.15 mV to 0.26 mV on the schematic. Until it is taken up `c` sits at a rail, so the bench allows 2.5 ms in negative mode and 2 ms back in positive mode, enough for ±5 mV planted at OTA1's input, the offset row's limit. `c` ends within 1.25 mV of `vcm` at the end of the negative phase, and within 1.20 mV once the servo is frozen and `in` is coupled through 1 µF. Both are the 15 nA sense offset of the servo seen through OTA2, about 1 mV at 1 µA.

The fault `c_error` puts 0.5 V between `c` and OTA2's sensing input in a copy, and the sign-off's `faults` check requires `mode_return` to fail with it.

DC range and swing
------------------

The inductor carries little DC current, because gm2 falls as its pair is steered. Current into `in` reaches 1 % of L about three times sooner than current out of it: 0.071 µA against 0.226 µA at the worst corners at 1 µA, 0.201 µA against 0.594 µA at 2.67 µA. OTA2's tail node follows `c` by the share of its sensing half in the pair's gm, and a DC current shifts that share, so L gains a part linear in the current (+0.46 % per 50 nA into `in` at tt and 1 µA, in a run outside the repository). The steered pair gives the even part. The amplitude at `in` for 1 % of L is 5.2 mV to 6.2 mV at 1 µA and 2.2 mV to 2.8 mV at 2.67 µA.

The sizing estimates both from the tail current and ac gm of one `ota`. The DC current is 0.0995·Imax with Imax half the tail, where sech² of a pair in weak inversion has fallen by 1 %. The swing is 0.2·(Imax/gm)/√(1 + (gm/ωC)²), the describing function of the tanh summed over OTA1 at `in` and OTA2 at `c`. At tt and 1 µA the estimates are 0.134 µA and 4.88 mV against 0.135 µA (the geometric mean of both senses, which removes the linear part) and 5.41 mV, and the sizing fails beyond 30 %. The swing estimate is low because `c` carries more than C: in a run outside the repository `c` swung 3.70 times `in`, not 4.14 times.

Hand calculation against simulation
-----------------------------------

The sizing computes Zin from the thesis's non-ideal admittance (equations 4.12 and 4.13) with the simulated transfer and terminal admittances of one `ota` against frequency in place of gm and the parasitic terms, with Rz, the passives of each corner and the reference-coupling lag. At tt and 1.835 µA it agrees with the `zin` bench as listed in the sizing report under "HAND AGAINST SIMULATION": L within 10 %, Q within 20 %, the branch-current sum within 5 % of `itotal_ua`, and the first negative loss with Rz shorted within 30 % of a run of the schematic with Rz shorted. With Rz in place neither the model nor that run shows a negative loss near the open-pin resonance.

Known weaknesses
----------------

- The `load` bench sees the simulator's flat resistor bodies and the schematic `ota` and `bias`. The `open_pin` row and the open-pin runs of the sizing cover the extracted transconductors and the whole drift, in the frequency domain only.
- Besides its working point the block has a latched DC state in positive mode. At tt, 125 °C and 1.98 V with every bar drifting, an op of the schematic with the extracted `ota` and `bias` found `in` at 1.979 V and `c` at 0.15 V, and a transient started from there stayed at it for 2 ms. A transient with every node at 0 V and the supply on from the start ended with `in` at 8 mV and `c` at 0.17 V after 2 ms. With VDD ramped over 10 µs the schematic with its own `ota` and `bias` came up at its working point at tt, ss_cold and ff_hot, with bars flat. These runs were made outside the repository before Rin was added, which carries no DC. No bench covers recovery from an overload at `in`.
- The block draws 51.5 µA at ff_hot and the highest `ibias`, against the plan's 48 µA target. At tt and 2.67 µA the sizing's sum of 45.35 µA (simulated 45.36 µA) splits into 24.37 µA for the two OTAs, 9.15 µA for `bias`, 6.34 µA for the two reference buffers, 1.36 µA for the `vrd` buffer, 0.45 µA for the buffer reference, 1.0 µA for the divider and 2.67 µA of `ibias`.
- The area estimate of the sizing is 31 300 µm² before routing, above the stretch row of 30 000 µm².
- `q_modes` reaches 1.057 at ss_cold and 1.089 at ff 125 °C 1.98 V with high passives, because `cin` adds to L in positive mode and takes from it in negative mode, and the loss of Rin lowers Q in positive mode and raises it in negative mode.
- `in` carries the offset between the two reference buffers (σ 8.3 mV over 300 samples at tt). The headroom table holds the OTA outputs at `vcm` and is not run with `in` displaced by it (review finding D6).
- 71 nA of DC current into `in` at 1 µA moves L by 1 %, so the bandpass modulator must keep DC out of `in`.
- Negative mode was run with mismatch only through offsets planted at OTA1. A sample of it needs the search transient and two ops, and no such run has been made.
- The `zin` bench at the crossings of the lock corners, and once with a transistor source on `ibias`, is described in the note Crossings of the lock corners.
