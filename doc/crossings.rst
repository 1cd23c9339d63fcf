Corner crossings
================

The locked corners move the passives and the supply with the transistors: slow
transistors at 1.08 V and -20 C with slow passives, and fast transistors at
1.32 V and 85 C with fast passives. The specification's ranges also allow the
crossings below, and we run the shortest bench of each block there once before
the corners count as closed. No CI run covers them.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - vdd
     - temperature
     - res and cap
   * - ff_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_1p08V_m20C_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_1p32V_85C_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The configuration is bench/crossings.toml. It lies outside signoff/, so CI does
not run it, and `make crossings` runs it with two cores. It writes its own
corners and includes no locked file, but every row keeps the limit of the
locked file or of the project's own row of the same name.

Results
-------

Each cell gives the schematic figure, then the figure with the drawn core
extracted. The schematic figures were made by `make crossings` on commit
58b6c85, before the core was drawn (the comparator and integrator without
wire loads). The extracted figures were made by `make crossings JOBS=5` on
commit 766bf2c, with the core simulated from its extracted netlist and the
DAC, bootstrap and boosters from their schematics. Both runs ended in SIGNOFF
PASS.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_85C_wcs
     - limit
   * - comp_noise
     - vn_uv (uV rms)
     - 213.4, 197.2
     - 125.7, 118.5
     - 208.1, 192.4
     - at most 250
   * - comp_noise
     - g
     - 3.995, 3.995
     - 3.994, 3.994
     - 3.995, 3.995
     - 1.334 to 6.666
   * - comp_delay
     - t_ns (ns)
     - 4.17, 5.09
     - 6.18, 7.81
     - 3.85, 4.64
     - at most 10
   * - ntf_zero
     - zero
     - 0.7531, 0.7519
     - 0.7529, 0.7518
     - 0.7525, 0.7516
     - 0.705 to 0.795
   * - ntf_zero
     - c3_drift_lsb (LSB)
     - 0.0009, 0.0001
     - 0.00003, 0.0001
     - 0.0014, 0.0006
     - at most 0.1
   * - cdac_dc
     - offset_lsb (LSB)
     - 0.1256, 0.1265
     - 0.1255, 0.1264
     - 0.1244, 0.1249
     - 0 to 0.25
   * - cdac_dc
     - gain
     - 1.0000, 1.0000
     - 1.0000, 1.0000
     - 1.0000, 1.0000
     - 0.99 to 1.01
   * - cdac_dc
     - mid_step_lsb (LSB)
     - 0.9999, 1.0000
     - 1.0000, 1.0000
     - 0.9999, 0.9999
     - 0.548 to 1.452
   * - stress
     - vmax_v at vin 0.2 V and 1.0 V (V)
     - 1.411, 1.409 and 1.411, 1.409
     - 1.555, 1.552 and 1.555, 1.552
     - 1.513, 1.518 and 1.513, 1.513
     - at most 1.65

Every block works and meets every row at the three crossings, on the
schematic and with the core extracted. The extracted core decides about 1 to
1.6 ns later, because its preamplifier outputs carry about 42 fF of wiring
each.

Notes
-----

- The highest device stress is not at the fast corner. When sampling ends,
  the bootstrap's pull-down takes the source of the cascode xgbc (node gbm)
  low faster than the slow cascode discharges the boosted node above it
  (gb). At the locked ss_1p08V_m20C corner with the input at 1.0 V, gb is
  still at 1.84 V when gbm reaches 0.27 V, so xgbc sees 1.575 V from drain
  to source, against 1.38 V at ff_1p32V_85C. The crossing
  ss_1p08V_m20C_bcs reads 1.555 V. The device_stress row now holds at the
  three corners of the locked limits, not at the fast corner alone. Slow and
  typical devices at 1.32 V exceed it (1.762 V and 1.685 V), which the design
  review keeps open as V5.
- A first run of comp_noise at ss_1p08V_m20C_bcs reached its operating point
  only through ngspice's transient fallback, because C2 floated with rst low.
  The bench now keeps rst high, so the preset divider holds C2 and C3, and the
  operating point converges directly. The noise figure moved from 126.2 to
  125.7 uV rms.
- The comparator decision is slowest at ss_1p08V_m20C_bcs (6.18 ns), close to
  the 7.11 ns of the locked slow corner, so the passives barely change it.
