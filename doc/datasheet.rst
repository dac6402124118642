Gyrator datasheet
=================

The `gyrator` is a grounded synthetic inductor between `in` and `vss`, L = C/(gm1·gm2), with C of 5 pF and gm set by `ibias`. `mode` selects +L or −L. The block is a schematic of kit devices only and is not laid out yet, so every figure below is a simulation of the schematic. Unless a line says otherwise, a figure comes from `make signoff-gyrator` at the five lock corners (tt; ss at 1.62 V and −40 °C with high passives; ff at 1.98 V and 125 °C with low passives; sf; fs), with the simulator's flat res_xhigh_po bodies. Figures marked "full drift" come from `make sizing`, which carries the whole temperature coefficient of the bars (the sizing report). Figures from `zin_tc` restore the drift of RD alone.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - `in`
     - inout
     - inductor terminal, DC level within a few tens of millivolts of `vcm`
   * - `ibias`
     - input
     - tuning current, sourced into the pin
   * - `mode`
     - input
     - 0 for +L, 1 for −L, CMOS levels
   * - `vcm`
     - output
     - reference of OTA2, for observation only, no load
   * - `vdd`, `vss`
     - supply
     - 1.8 V and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - max
     - note
   * - VDD
     - 1.62 V
     - 1.98 V
     -
   * - temperature
     - −40 °C
     - 125 °C
     -
   * - `ibias`
     - 1 µA
     - 2.67 µA
     - every figure is given at both ends
   * - `ibias` pin voltage
     - 0.66 V
     - 0.85 V
     - headroom table of `make sizing`, lock corners and supply crossings
   * - DC current into `in`
     - −0.22 µA
     - 0.07 µA
     - at 1 µA, where L moves by 1 % (see below); −0.59 µA to 0.20 µA at 2.67 µA

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - at 1 µA
     - at 2.67 µA
     - note
   * - L in positive mode
     - 31.8 mH (sf) to 38.4 mH (ff_hot)
     - 4.91 mH (ss_cold) to 5.90 mH (ff_hot)
     - at 100 kHz; 10.2 mH to 12.0 mH at 1.835 µA
   * - L in negative mode
     - 30.6 mH (sf) to 36.8 mH (ff_hot)
     - 4.86 mH (ss_cold) to 5.86 mH (ff_hot)
     - `cin` adds to L in one mode and takes from it in the other
   * - tuning ratio, L at 1 µA over L at 2.67 µA
     - 6.10 (sf) to 6.88 (ss_cold)
     -
     - each mode
   * - Q at 100 kHz
     - 8.09 (ss_cold) to 8.96 (fs)
     - 7.76 (ff_hot) to 8.22 (fs)
     - both modes; 6.57 at ff_hot and 2.67 µA with RD's drift restored (`zin_tc`, which restores RD's drift alone)
   * - phase at 100 kHz
     - 82.66° to 83.29° and −97.28° to −96.37° over every point
     -
     - 81.34° and −98.59° at ff_hot with RD's drift restored (`zin_tc`)
   * - VDD current plus `ibias`
     - 18.8 µA (ss_cold) to 28.0 µA (ff_hot)
     - 40.8 µA (ss_cold) to 51.5 µA (ff_hot)
     -
   * - Rs, the series loss of +L and the gain of −L
     - 1176 Ω (ss_cold) to 2212 Ω (ff_hot)
     - 180 Ω (ss_cold) to 356 Ω (ff_hot)
     - from Zin at 100 Hz in negative mode (`modes`); 960 Ω and 142 Ω at ss_cold with the full drift
   * - L/Rs = C·RD
     - 17.0 µs (ff_hot) to 28.2 µs (ss_cold)
     - 16.6 µs to 27.3 µs
     - 31.5 µs at ss_cold with the full drift
   * - conductance of `in` at its open-pin resonance
     - 481 nS (ff_hot) to 4.37 µS (ss_cold) at 0.68 MHz to 0.84 MHz
     - 4.54 µS (ff_hot) to 10.8 µS (ss_cold) at 2.0 MHz to 3.8 MHz
     - positive mode, `in` open, extracted `ota` and `bias`, flat and drifting bars (`open_pin`); above zero the pin rings down
   * - DC current into `in` for 1 % of L
     - 0.0712 µA (ff_hot) to 0.0759 µA (sf)
     - 0.201 µA (ff_hot) to 0.211 µA (tt, fs)
     - positive mode (`dcrange`)
   * - DC current out of `in` for 1 % of L
     - 0.227 µA (ss_cold) to 0.263 µA (ff_hot)
     - 0.594 µA (ss_cold) to 0.708 µA (ff_hot)
     - L is not even in the current
   * - amplitude at `in` for 1 % of L
     - 5.19 mV (ss_cold) to 6.26 mV (ff_hot)
     - 2.16 mV (ss_cold) to 2.80 mV (ff_hot)
     - 100 kHz, positive mode (`swing`)
   * - `c` − `vcm`, positive mode, 300 samples at tt
     - mean 0.13 mV, σ 1.08 mV
     - mean 0.11 mV, σ 0.87 mV
     - `signoff sim signoff/gyrator.toml dcpoint --corner tt --schematic --samples 300`
   * - `in` − `vcm`, positive mode, 300 samples at tt
     - mean 0.65 mV, σ 8.30 mV
     - mean 0.65 mV, σ 8.29 mV
     - the same run; mostly the offset between the two reference buffers

The sign-off's own rows hold the DC range at 0.06 µA into and 0.2 µA out of `in`, and the amplitude at 2 mV, at every corner and both `ibias` ends.

In the 300-sample run one op, sample 262 at 2.67 µA, converged to a point with `c` at −0.92 V, `vrd` at 3.12 V and the VDD source taking in 2.1 mA. No circuit of these devices can hold such a point, and a transient of the same sample with `ibias` ramped from 1 µA to 2.67 µA stays near `vcm`, so we read it as a spurious solution of the op (own run outside the repository). Sample 41 printed its figures but was voided by the sign-off for an ngspice error, an overflow in the body expression of a res_xhigh_po bar during the op.

Driving the block
-----------------

Positive mode is self-biased. `in` settles at `vcm1` less OTA1's offset with no DC current, and any source that passes no DC current into `in`, such as the coupling capacitor of the `zin` bench, keeps it there. A DC current moves L by 1 % at the currents given above, so the circuit around the block must keep DC out of `in`.

Negative mode is stable only while the source impedance at `in` stays below Rs at every frequency, because a source resistance Rsrc puts a pole at (Rsrc − Rs)/L. An AC-coupled `in` latches. The source must be stiff, and its DC level must be servoed so that no mean current flows into `in`, because the gain from the source level to `c` is gm1·RD (40 to 170) for a stiff source, and an open-loop level cannot hold the operating point.

The bound Rs per corner and `ibias` end is below. The simulator's figure is Re Zin at 100 Hz in negative mode from `make signoff-gyrator`. The full-drift figure is 1/(gm1·gm2·RD) from `make sizing` with RD at the kit's whole temperature coefficient, and it is the one to design to.

.. list-table::
   :header-rows: 1

   * - corner
     - Rs at 1 µA, simulator
     - full drift
     - Rs at 2.67 µA, simulator
     - full drift
   * - tt
     - 1483 Ω
     - 1452 Ω
     - 242 Ω
     - 229 Ω
   * - ss_cold
     - 1176 Ω
     - 960 Ω
     - 180 Ω
     - 142 Ω
   * - ff_hot
     - 2212 Ω
     - 2720 Ω
     - 356 Ω
     - 423 Ω
   * - sf
     - 1415 Ω
     - 1382 Ω
     - 235 Ω
     - 222 Ω
   * - fs
     - 1558 Ω
     - 1527 Ω
     - 250 Ω
     - 239 Ω

The servoed drive that the `modes` bench uses, and that we give a user, is a stiff source behind a resistance R whose level x follows dx/dt = −k·σ·I, where I is the current into `in` and σ is +1 in positive and −1 in negative mode. In negative mode the loop is s²·L + s·(Rs − R) + k, which is stable for every k above zero while R stays below Rs. R and k are fixed per `ibias` end from the least Rs and the largest C·RD over the lock corners at the full drift of the bars, so the damping is at least 0.45 at every corner.

.. list-table::
   :header-rows: 1

   * - `ibias`
     - R at most
     - k
     - current error of the servo
   * - 1 µA
     - 96 Ω
     - 3.05e7 V/(A·s)
     - 15 nA
   * - 2.67 µA
     - 14.2 Ω
     - 4.5e6 V/(A·s)
     - 15 nA

A change of `mode` asks the servo for a step of its level of about twice the offset of OTA1, because OTA1's inputs swap. The step is 0.15 mV to 0.26 mV without mismatch (`servo_mv`), and the offset rows of the sign-off bound it at about ±10 mV. Until the servo has taken it up, `c` sits at a rail and OTA2 delivers its largest current. With +5 mV planted at OTA1's input at tt that took about 1 ms at 1 µA and 1.2 ms at 2.67 µA in each direction. With +5 mV and with −5 mV, `c` ended within 1.1 mV of `vcm` at the end of the negative phase and within 1.1 mV after the return (own runs of the `modes` deck outside the repository, without the kit's ngspice settings, the +5 mV run with its last positive phase 0.5 ms shorter). The `modes` bench allows 2.5 ms in negative mode and 2 ms back in positive mode, and at every lock corner `c` ends within 1.25 mV of `vcm` at the end of the negative phase and within 1.2 mV after the servo is frozen and `in` is coupled through 1 µF (`make signoff-gyrator`, rows `mode_held` and `mode_return`).

Limits of these figures
-----------------------

- The block is not laid out. Only the open-pin figures place the extracted `ota` and `bias` in the schematic.
- The simulator keeps the body of a res_xhigh_po bar at its 27 °C value. The `zin_tc` figures restore RD's drift alone, and the `open_pin` row and the rows marked "full drift" restore that of every bar. Rs and C·RD at the full drift come from the sizing, not from a bench.
- Negative mode was run with mismatch only through the planted offsets above, and the 300-sample run covers positive mode only. A negative-mode sample needs the search transient and two ops, and no such run has been made.
