Crossings of the lock corners
=============================

The gyrator schematic is signed off at the five lock corners. Two of them move everything at once: ss_cold is ss at 1.62 V and −40 °C with high passives, and ff_hot is ff at 1.98 V and 125 °C with low passives. A block can hold at both and still miss a row where only one of supply, temperature or passives is moved back. The crossings below move one of them, and we ran the `zin` bench once at each, on the schematic, outside CI. One more run is ss_cold with `ibias` delivered by a cascoded PMOS source of kit devices instead of the ideal current source. Of the lock corners, ss_cold leaves the least room between the supply and the pin (sizing report, `ibias` pin in the headroom table), and a real source needs part of it.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD
     - temperature
     - resistors and capacitors
     - moved from
   * - ss_cold_nominal
     - ss
     - 1.62 V
     - −40 °C
     - nominal
     - ss_cold, passives
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - −40 °C
     - high
     - ss_cold, supply
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 °C
     - low
     - ff_hot, supply
   * - ss_cold_low
     - ss
     - 1.62 V
     - −40 °C
     - low
     - ss_cold, passives
   * - ff_hot_high
     - ff
     - 1.98 V
     - 125 °C
     - high
     - ff_hot, passives

The plan (jerboa-cells architecture, section Specification) names ss at −40 °C and 1.62 V as a crossing. Read literally, that is ss_cold with nominal passives (ss_cold_nominal), because ss_cold already has that process, supply and temperature. Read as the supply crossing of the cold corner, the counterpart of ff 125 °C 1.62 V on the hot side, it is ss −40 °C 1.98 V with high passives (ss_cold_1v98). We ran both.

The corners are added in a configuration of their own, which includes the gyrator configuration and through it the locked limits, and adds no row or limit. It also holds the `zin_source` bench. No make target and no CI step reads it.

Transistor source on `ibias`
----------------------------

The `zin_source` deck is the `zin` deck with the ideal `ibias` supply of each block replaced by a wide-swing cascoded mirror. It is generated from the `zin` deck, so the drive, the search of the negative-mode DC level and every printed figure stay those of `zin`.

.. list-table::
   :header-rows: 1

   * - device
     - W/L
     - drain, gate, source
     - function
   * - `xmain`
     - 4/2 µm
     - `mid`, `gate`, supply
     - output device
   * - `xcascode`
     - 4/1 µm
     - `out`, `cgate`, `mid`
     - output cascode, drain to the pin through the 0 V source `vpin`
   * - `xreference`
     - 4/2 µm
     - `rmid`, `gate`, supply
     - reference device
   * - `xrcascode`
     - 4/1 µm
     - `gate`, `cgate`, `rmid`
     - reference cascode, closes the diode loop
   * - `xcbias`
     - 2/8 µm
     - `cgate`, `cgate`, supply
     - diode of the cascode gate line

All five are sky130_fd_pr__pfet_01v8_lvt in one n-well on the supply. An ideal current of the block's value (1, 1.835 and 2.67 µA) is drawn from `gate`, and a second one of the same value from `cgate`. Because the reference cascode sits inside the diode loop, the reference device works at the drain voltage of the output device and the two carry the same current.

The source has a VDD source of its own at the corner's supply, so its reference branches never enter `itotal_ua`. In `zin_source`, `itotal_ua` is the VDD current of the block plus the current through `vpin`, the current actually delivered into the pin. The deck also prints that current (`ibias_ua`), the pin voltage (`ibias_mv`) and Vds − Vdsat of `xmain` and `xcascode` (`main_margin_mv`, `cascode_margin_mv`).

Note that the ideal sink on `gate` admits a second operating point, with the reference cascode off and `gate` far below ground. The deck sets an initial guess on `gate` and `cgate` (`.nodeset`) to avoid it. A run that lands there shows it in `ibias_ua`.

The source alone was run with its pin swept from 0 V to 1.62 V at ss and −40 °C (`ngspice -b doc/runs/source_compliance.sp`, a deck written by the same script as `zin_source`). The compliance is the pin voltage at which the current has fallen by 1 % from its value at 0.8 V.

.. list-table::
   :header-rows: 1

   * - `ibias`
     - delivered at 0.8 V
     - output resistance at 0.8 V
     - compliance
   * - 1 µA
     - 1.0003 µA
     - 166 MΩ
     - 1.31 V
   * - 1.835 µA
     - 1.8350 µA
     - 134 MΩ
     - 1.27 V
   * - 2.67 µA
     - 2.6697 µA
     - 112 MΩ
     - 1.23 V

At 2.67 µA the compliance lies 0.38 V above the pin voltage that the block sets at ss_cold (849 mV, table below).

Runs
----

The results below come from these commands, run from the root of the repository on 2026-12-26 with signoff 1.6c and ngspice-45, one thread per run, on the schematic with `cin` behind Rin. The exceptions are the ss_cold run with the ideal source, which is the `zin` run of `make signoff-gyrator`, and the lock-corner figures quoted from the note Gyrator at schematic level. The source compliance and the comparison with and without `noopiter` below were run on 2026-12-25 on the schematic before Rin, which carries no DC.

.. code-block:: sh

   signoff sim signoff/crossings.toml zin --corner ss_cold_nominal --schematic -j 1 --out build/crossings/zin_ss_cold_nominal
   signoff sim signoff/crossings.toml zin --corner ss_cold_1v98 --schematic -j 1 --out build/crossings/zin_ss_cold_1v98
   signoff sim signoff/crossings.toml zin --corner ff_hot_1v62 --schematic -j 1 --out build/crossings/zin_ff_hot_1v62
   signoff sim signoff/crossings.toml zin --corner ss_cold_low --schematic -j 1 --out build/crossings/zin_ss_cold_low
   signoff sim signoff/crossings.toml zin --corner ff_hot_high --schematic -j 1 --out build/crossings/zin_ff_hot_high
   signoff sim signoff/crossings.toml zin_source --corner ss_cold --schematic -j 1 --out build/crossings/zin_source_ss_cold
   ngspice -b doc/runs/source_compliance.sp

The gyrator has no layout yet, so `--schematic` changes nothing today. It keeps the runs on the schematic once a layout exists.

The crossings configuration sets the ngspice option `noopiter`, and the `zin` deck now sets it as well. At ss_cold_1v98 the first Newton pass of several operating points overflows in the body expression of the kit's res_xhigh_po model (`1.02087e+169, 2 out of range for ^`, 12 lines). ngspice then converges by gmin stepping and prints every figure, but signoff voids any run whose log holds an ngspice error. The option starts every operating point with gmin stepping. The other four crossings ran clean without it, and there their judged figures agree with the runs with the option within 0.013 %, and `settled_mv` within 0.04 mV (the same commands with the `[spice]` table of the configuration removed). At ss_cold_1v98 the voided run printed the same judged figures, with `settled_mv` within 0.001 mV.

Results
-------

The rows judge these figures. The own rows `q_modes` and `zin_settled` come from the gyrator configuration, the others from the locked limits.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - `q`
     - `zin.q`
     - at least 5
   * - `phase_positive`
     - `zin.phase_pos_deg`
     - 80° to 100°
   * - `phase_negative`
     - `zin.phase_neg_deg`
     - −100° to −80°
   * - `current`
     - `zin.itotal_ua`
     - at most 60 µA
   * - `tuning_range`
     - `zin.l_ratio`
     - at least 4
   * - `q_modes` (own)
     - `zin.q_modes`
     - 0.9 to 1.1
   * - `zin_settled` (own)
     - `zin.settled_mv`
     - −2 mV to 2 mV

The table gives the worst value of each row at each crossing, with the `ibias` point and the mode where it falls. `l_ratio` is taken between the two `ibias` ends, and `q_modes` is a ratio of both modes. The `zin_source` figures are held against the same limits in this note only, because the locked rows name the `zin` bench only. Its `ibias` points are given at their nominal values. The currents delivered into the pin were 1.0006, 1.8349 and 2.6692 µA. The run with the ideal source at ss_cold is listed for comparison.

================  ================  ======  ============  ========  ======
crossing          row               worst   ibias         mode      margin
================  ================  ======  ============  ========  ======
ss_cold_nominal   `q`               7.95    2.67 µA       positive  2.95
ss_cold_nominal   `phase_positive`  82.83   2.67 µA       positive  2.83
ss_cold_nominal   `phase_negative`  −97.13  2.67 µA       negative  2.87
ss_cold_nominal   `current`         41.62   2.67 µA       positive  18.38
ss_cold_nominal   `tuning_range`    6.65    1 to 2.67 µA  negative  2.65
ss_cold_nominal   `q_modes`         1.044   1 µA          both      0.056
ss_cold_nominal   `zin_settled`     0.144   2.67 µA       negative  1.856
ss_cold_1v98      `q`               7.85    2.67 µA       positive  2.85
ss_cold_1v98      `phase_positive`  82.74   2.67 µA       positive  2.74
ss_cold_1v98      `phase_negative`  −97.20  2.67 µA       negative  2.80
ss_cold_1v98      `current`         43.19   2.67 µA       positive  16.81
ss_cold_1v98      `tuning_range`    6.59    1 to 2.67 µA  negative  2.59
ss_cold_1v98      `q_modes`         1.057   1 µA          both      0.043
ss_cold_1v98      `zin_settled`     0.129   2.67 µA       negative  1.871
ff_hot_1v62       `q`               7.52    2.67 µA       positive  2.52
ff_hot_1v62       `phase_positive`  82.42   2.67 µA       positive  2.42
ff_hot_1v62       `phase_negative`  −97.50  2.67 µA       negative  2.50
ff_hot_1v62       `current`         48.31   2.67 µA       negative  11.69
ff_hot_1v62       `tuning_range`    6.25    1 to 2.67 µA  negative  2.25
ff_hot_1v62       `q_modes`         1.055   1 µA          both      0.045
ff_hot_1v62       `zin_settled`     0.199   2.67 µA       negative  1.801
ss_cold_low       `q`               7.45    2.67 µA       positive  2.45
ss_cold_low       `phase_positive`  82.35   2.67 µA       positive  2.35
ss_cold_low       `phase_negative`  −97.62  2.67 µA       negative  2.38
ss_cold_low       `current`         42.71   2.67 µA       negative  17.29
ss_cold_low       `tuning_range`    6.67    1 to 2.67 µA  negative  2.67
ss_cold_low       `q_modes`         1.033   1 µA          both      0.067
ss_cold_low       `zin_settled`     0.095   1 µA          negative  1.905
ff_hot_high       `q`               8.16    2.67 µA       positive  3.16
ff_hot_high       `phase_positive`  83.02   2.67 µA       positive  3.02
ff_hot_high       `phase_negative`  −96.89  2.67 µA       negative  3.11
ff_hot_high       `current`         48.11   2.67 µA       negative  11.89
ff_hot_high       `tuning_range`    6.24    1 to 2.67 µA  negative  2.24
ff_hot_high       `q_modes`         1.089   1 µA          both      0.011
ff_hot_high       `zin_settled`     0.102   2.67 µA       positive  1.898
ss_cold (ideal)   `q`               7.85    2.67 µA       positive  2.85
ss_cold (ideal)   `phase_positive`  82.74   2.67 µA       positive  2.74
ss_cold (ideal)   `phase_negative`  −97.20  2.67 µA       negative  2.80
ss_cold (ideal)   `current`         40.81   2.67 µA       negative  19.19
ss_cold (ideal)   `tuning_range`    6.63    1 to 2.67 µA  negative  2.63
ss_cold (ideal)   `q_modes`         1.057   1 µA          both      0.043
ss_cold (ideal)   `zin_settled`     0.109   1 µA          negative  1.891
ss_cold (source)  `q`               7.85    2.67 µA       positive  2.85
ss_cold (source)  `phase_positive`  82.74   2.67 µA       positive  2.74
ss_cold (source)  `phase_negative`  −97.20  2.67 µA       negative  2.80
ss_cold (source)  `current`         40.80   2.67 µA       negative  19.20
ss_cold (source)  `tuning_range`    6.62    1 to 2.67 µA  negative  2.62
ss_cold (source)  `q_modes`         1.057   1 µA          both      0.043
ss_cold (source)  `zin_settled`     0.109   1 µA          negative  1.891
================  ================  ======  ============  ========  ======

No crossing misses a row, and neither does the run with the transistor source. Some rows are worse at a crossing than at any lock corner (Gyrator at schematic level, section Results on the schematic).

- At ss_cold_low and 2.67 µA, Q is 7.45 against 7.76 at ff_hot, and the phases are 82.35° and −97.62° against 82.66° and −97.28°. The ff_hot_1v62 crossing lies between the two, with Q of 7.52. Low passives lower both C and RD, and with them Qs = ω·C·RD.
- At ff_hot_high and 1 µA, `q_modes` is 1.089 against 1.057 at ss_cold. That is 0.011 inside its limit and the least margin of all runs. The row follows `cin`, which adds to L in positive mode and takes from it in negative mode, and the loss of Rin at 100 kHz, which lowers Q in positive mode and raises it in negative mode (same note, section Open pin). High capacitors make `cin` larger.
- At ff_hot_1v62, `settled_mv` reaches 0.199 mV against 0.140 mV at ff_hot, far inside its limit.

The highest current is 48.31 µA at ff_hot_1v62, below the 51.47 µA of ff_hot.

With the transistor source at ss_cold, every judged figure stays within 0.2 % of the run with the ideal source, and `settled_mv` within 0.001 mV. The largest change is −0.17 % in `l_ratio` in both modes, which follows the delivered current. `itotal_ua` is 40.80 µA against 40.81 µA. Both devices of the output branch stay in saturation with more than 120 mV of margin.

.. list-table::
   :header-rows: 1

   * - `ibias`
     - delivered
     - pin
     - `xmain` Vds − Vdsat
     - `xcascode` Vds − Vdsat
   * - 1 µA
     - 1.0006 µA
     - 750 mV
     - 125 mV
     - 552 mV
   * - 1.835 µA
     - 1.8349 µA
     - 806 mV
     - 152 mV
     - 414 mV
   * - 2.67 µA
     - 2.6692 µA
     - 849 mV
     - 175 mV
     - 305 mV

Not run
-------

We did not run the `zin_tc` and `load` benches at the crossings, nor the transistor source at any corner other than ss_cold. The open pin at every crossing of process, supply, temperature and passives is the grid of the note Gyrator at schematic level, section Open pin. No mismatch samples were run at the crossings. Every run is on the schematic, because the gyrator is not laid out yet.
