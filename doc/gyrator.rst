Gyrator at schematic level
==========================

The block is two `ota` cells and one capacitor. OTA1 senses `in` against `vcm` and charges C at `c`; OTA2 senses `c` against its own reference `vcm2` and returns its current to `in`. The terminal then sees Zin = ±s·C/(gm1·gm2), as in the thesis (Design and Implementation of Immittance Circuits Using Active Building Blocks, sections 4.1 and 4.3). Four nfet_01v8_lvt switches swap the inputs of OTA1, so `mode` changes the sign of L and nothing else. The `bias` cell sets gm1 and gm2 together from `ibias`.

C sits behind the series resistor Rz, which cancels the lag of the two OTAs above 100 kHz. RD sets the loss as a ratio of passives and returns its current to `vrd`, which only its own buffer drives. Every figure below comes from `make signoff-gyrator` (the sign-off on the schematic at the five lock corners) or from `make sizing`, whose whole output is kept in `doc/sizing_report.txt`.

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
     - OTA1's reference, for observation only
   * - `vdd`, `vss`
     - 1.8 V and ground

The inner nets `c`, `cz` (between Rz and C), `vrd` and `vcm2` are reachable from a bench as `xdut.c` and so on.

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
   * - divider
     - 16 over 9 bars of 0.35 × 9.8 µm
     - 0.36·VDD, about 1 µA
   * - buffer reference
     - pfet_01v8_lvt 2/4 µm diode over 5 bars of 69.5 µm
     - 0.45 µA
   * - `buffer_vcm` (twice)
     - pmos-lvt pair 2/4 µm with an nmos mirror, nmos sink of 12 units of 1/4 µm against 6 pmos sources, two plates from the first-stage output to the output
     - Gm_b 213 µS at 100 kHz
   * - `buffer_vrd`
     - as `buffer_vcm` with 2 sources and 4 sink units
     -
   * - switches, inverter
     - nfet_01v8_lvt 4/0.15 µm; pfet_01v8 1/0.15 and nfet_01v8 0.5/0.15 µm
     -

The reference buffers are two-stage Miller amplifiers in unity gain, biased from a fixed reference of their own, so their Gm_b does not follow `ibias`. Their closed-loop output impedance rises with frequency and is inductive at 100 kHz. On one shared `vcm` that mattered: OTA2's reference gate carries the swing of `c`, which is up to 11 times that of `in`, into its tail, and through the buffer it reached OTA1 as a real term, loss in one mode and gain in the other. Q then read 9.39 in positive and 7.39 in negative mode at tt and 2.67 µA. With a second buffer for OTA2 the two agree within 2.1 %, and the own row `q_modes` holds them within 10 %.

Rz was sized in code, as described in the sizing report. A first sizing that counted 1.5 pF of wiring at `in` chose a bar of 2.2 µm, and the `load` bench showed the open pin oscillating at ff_hot and 1 µA (11.6 times the kick after 100 µs). Without wiring the open-pin resonance is 1.08 MHz there, and the drawn 2.7 µm bar puts the first negative loss 1.5 times above it with the full drift of the resistors.

Benches
-------

The three decks are written by `benches/gyrator_decks.py` (`make decks`). Each block in a deck has its own VDD source and its own `ibias` supply, so `itotal_ua` is the VDD current plus the `ibias` current, each counted once.

- `zin` runs one block per mode at `ibias` of 1, 1.835 and 2.67 µA. Positive mode is driven through 1 µF and sets its own DC point. Negative mode is driven from a stiff source whose DC level is found by a secant search on the operating point, at most 8 steps and down to 10 pA into `in`, which needs no sign and only the block's pins. The deck prints Q (Im/Re of Zin, so a loss of the wrong sign reads negative), both phases, L, `l_ratio` per mode, `q_modes` and `itotal_ua`.
- `zin_tc` is the same with a conductance across RD of each block that restores the drift ngspice leaves out. With ngspice-45 the body of a kit res_xhigh_po bar gets no drift at all (512.4 kΩ at −40, 27 and 125 °C for a 69.5 µm bar), so the correction restores the kit's whole coefficient, tc1 = −1.47e-3 − 5e-7·Rsheet and tc2 = 2.7e-6 from 25 °C. A replica of RD in the deck gives its simulated value.
- `load` kicks `in` in positive mode with a 50 ns current pulse of about 1 mV, with `in` open, with 10 pF and with 100 pF, at both `ibias` ends, and prints the peak-to-peak of `in` from 100 to 120 µs after the kick over that of the first 20 µs. Trapezoidal integration keeps numerical damping out.

Results on the schematic
------------------------

Every locked row of the three benches holds at every corner on the schematic. The rows after extraction wait for the layout and stay in `signoff/pending`.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
     - corner
     - margin
   * - `tuning_range`
     - at least 4
     - 6.17
     - sf
     - 2.17
   * - `q`
     - at least 5
     - 7.79
     - ff_hot
     - 2.79
   * - `phase_positive`
     - 80° to 100°
     - 82.69°
     - ff_hot
     - 2.69°
   * - `phase_negative`
     - −100° to −80°
     - −97.28°
     - ff_hot
     - 2.72°
   * - `current`
     - at most 60 µA
     - 51.46 µA
     - ff_hot
     - 8.54 µA
   * - `q_tc`
     - at least 5
     - 6.59
     - ff_hot
     - 1.59
   * - `phase_positive_tc`
     - 80° to 100°
     - 81.37°
     - ff_hot
     - 1.37°
   * - `phase_negative_tc`
     - −100° to −80°
     - −98.59°
     - ff_hot
     - 1.41°
   * - `load_stability`
     - at most 0.5
     - 0.040
     - fs
     - 0.46
   * - `q_modes` (own)
     - 0.9 to 1.1
     - 1.021
     - ff_hot
     - 0.079

The rows with the drift restored hold the least margin, at ff_hot and the highest `ibias`, where the over-compensation by Rz costs the most Q.

Hand calculation against simulation
-----------------------------------

The sizing computes Zin from the thesis's non-ideal admittance (equations 4.12 and 4.13) with the simulated transfer and terminal admittances of one `ota` against frequency in place of gm and the parasitic terms, with Rz, the passives of each corner and the reference-coupling lag. At tt and 1.835 µA it agrees with the `zin` bench as listed in the sizing report under "HAND AGAINST SIMULATION": L within 10 %, Q within 20 %, the branch-current sum within 5 % of `itotal_ua`, and the first negative loss with Rz shorted within 30 % of a run of the schematic with Rz shorted. With Rz in place neither the model nor that run shows a negative loss near the open-pin resonance.

Known weaknesses
----------------

- The `load` bench sees the simulator's flat resistor body, so Rz does not drift in it. Only the sizing covers Rz at 125 °C with the full coefficient.
- The block draws 51.5 µA at ff_hot and the highest `ibias`, against the plan's 48 µA target; the two reference buffers take about 3.5 µA each at tt.
- The area estimate of the sizing is 30 600 µm² before routing, above the stretch row of 30 000 µm².
- Negative mode in `zin` is held by a search, not by a servo in time. The servo, the mode changes and the crossings come with the mode-change part.
