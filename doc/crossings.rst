Corner crossings
================

The five sign-off corners move process, supply, temperature and the passive
and HBT corners mostly together: ss_cold is slow in everything, ff_hot fast in
everything, and lowf_hot and highf_cold pair each MOS corner with the opposite
passives for the frequency extremes. A block can still fail where the ranges
cross in other ways, for example slow MOS at 85 C, or typical MOS with the
wcs MIMs and resistors. We run each block's short benches at ten such
crossings before the corners count as closed. The long benches (main, tune,
match) are not run there.

The configuration is ``crossings/waltz_tank_crossings.toml``. It sits outside
``signoff/``, so CI never runs it, and it is run with ``make crossings``::

    signoff run crossings/waltz_tank_crossings.toml -j 3 --out build/crossings

Its benches, cells and SPICE options are those of ``signoff/waltz_tank.toml``,
and every row carries the sign-off limit unchanged. The report is
``build/crossings/report.json``, with the table in
``build/crossings/spec/table.md`` and each run's deck and log under
``build/crossings/spec/BENCH/CORNER``. Because no pending list covers this
configuration, the target ends with an error whenever a row misses.

Corners
-------

Supply is the core's vcc, with vpre and vddd moved with it (1.425 V with
2.375 V and 1.08 V, 1.5 V with 2.5 V and 1.2 V, 1.575 V with 2.625 V and
1.32 V). Passives are res and cap; typ means the kit's typical sections.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vcc (V)
     - Temp (C)
     - res, cap
     - hbt
     - Why it is run
   * - ss_hot_low
     - ss
     - 1.425
     - 85
     - wcs
     - wcs
     - Slow MOS hot at low supply, where the lv switches and the tail's MOS are weakest and the tank is hot. CI runs slow MOS only cold.
   * - ss_cold_high
     - ss
     - 1.575
     - 0
     - wcs
     - wcs
     - Slow and cold at high supply with slow passives, the most Vce on cold HBTs; highf_cold has the same MOS point with bcs passives.
   * - ss_cold_bcs
     - ss
     - 1.425
     - 0
     - bcs
     - bcs
     - Slow cold MOS at low supply against fast passives and HBTs, the other passive corner from ss_cold.
   * - ff_hot_low
     - ff
     - 1.425
     - 85
     - bcs
     - bcs
     - Fast and hot at low supply with bcs passives, as the specification names it; lowf_hot has wcs.
   * - ff_cold_high
     - ff
     - 1.575
     - 0
     - bcs
     - bcs
     - Fast and cold at high supply, the most current and swing with the largest Vbe.
   * - ff_hot_wcs
     - ff
     - 1.575
     - 85
     - wcs
     - wcs
     - Fast MOS hot at high supply against slow passives, the other passive corner from ff_hot.
   * - tt_wcs
     - tt
     - 1.5
     - 27
     - wcs
     - wcs
     - Typical MOS, supply and temperature with slow passives and HBTs, to show the passive corner alone.
   * - tt_bcs
     - tt
     - 1.5
     - 27
     - bcs
     - bcs
     - Typical MOS with fast passives and HBTs.
   * - hbt_wcs_rc_bcs
     - tt
     - 1.5
     - 27
     - bcs
     - wcs
     - Slow HBTs (cje up 17 %, is down 26 %) against low-sheet rppd and small MIMs.
   * - hbt_bcs_rc_wcs
     - tt
     - 1.5
     - 27
     - wcs
     - bcs
     - Fast HBTs against high-sheet rppd and large MIMs.

Rows
----

The core bench gives core_margin, core_common_mode and core_current, the bias
bench the tail rows, startup the start-up time and the prescaler bench its
division ratios, hold and safe operating area. The pnoise bench is short enough
(0.6 to 0.9 minutes a corner) to be included. The varbias bench has no row in
sign-off, so it is given two record rows without a limit (varactor_centre,
varactor_gate_peak); signoff runs only the benches that some row uses.

Results
-------

The figures below are from the run of ``make crossings`` on 2026-12-23 at
about 10:03 UTC, on the cells of this commit: the tail segments pulled down
to their park complement, div64 serving as the residue's top bit, and the
keep-alive in pre_input that the first run called for (see Misses). Every figure
comes from the schematic netlists with estimated wire loads, and phase noise is
a Leeson estimate from the AC tank Q, .noise and the transient amplitude, not a
periodic noise analysis. The verdict was SIGNOFF FAIL, with 11 of 12 binding
rows met at every crossing.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - ss_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_low
     - ff_cold_high
     - ff_hot_wcs
     - tt_wcs
     - tt_bcs
     - hbt_wcs_rc_bcs
     - hbt_bcs_rc_wcs
   * - core_margin
     - at least 2
     - 1.08
     - 1.87
     - 2.82
     - 2.29
     - 3.40
     - 1.38
     - 1.62
     - 2.97
     - 2.36
     - 2.08
   * - core_common_mode
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - core_current (mA)
     - 25.3 to 35.7
     - 26.0
     - 27.4
     - 32.8
     - 32.4
     - 34.0
     - 27.4
     - 27.1
     - 33.4
     - 31.4
     - 28.7
   * - tail_headroom (V)
     - at least 0.3
     - 0.406
     - 0.474
     - 0.346
     - 0.417
     - 0.478
     - 0.535
     - 0.426
     - 0.433
     - 0.408
     - 0.451
   * - tail_loop_startup (mV)
     - -100 to 100
     - -9.1
     - -23.0
     - -12.1
     - -8.2
     - -23.8
     - -21.4
     - -19.9
     - -15.4
     - -14.1
     - -20.5
   * - varactor_centre (V)
     - none (record)
     - 0.606
     - 0.631
     - 0.624
     - 0.614
     - 0.635
     - 0.617
     - 0.626
     - 0.624
     - 0.630
     - 0.619
   * - varactor_gate_peak (V)
     - none (record)
     - 1.570
     - 1.651
     - 1.640
     - 1.465
     - 1.540
     - 1.474
     - 1.578
     - 1.572
     - 1.588
     - 1.562
   * - startup (ns)
     - at most 3.0
     - 1.31
     - 1.12
     - 0.87
     - 0.88
     - 0.84
     - 1.20
     - 1.17
     - 0.84
     - 0.94
     - 0.98
   * - prescaler_ratio_top
     - 63.9 to 64.1
     - 63.993
     - 63.993
     - 63.992
     - 63.994
     - 63.993
     - 63.994
     - 63.993
     - 63.993
     - 63.994
     - 63.993
   * - prescaler_hold
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - prescaler_ratio_low_top
     - 63.9 to 64.1
     - 63.994
     - 63.994
     - 63.993
     - 63.995
     - 63.994
     - 63.994
     - 63.994
     - 63.994
     - 63.995
     - 63.994
   * - prescaler_ratio_low_bottom
     - 63.9 to 64.1
     - 63.995
     - 63.995
     - 63.994
     - 63.995
     - 63.995
     - 63.995
     - 63.995
     - 63.995
     - 63.996
     - 63.995
   * - soa_prescaler
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase_noise_10mhz (dBc/Hz)
     - at most -110
     - -118.8
     - -121.8
     - -127.0
     - -126.5
     - -128.0
     - -120.7
     - -121.0
     - -127.4
     - -124.9
     - -123.3
   * - phase_noise_1mhz (dBc/Hz)
     - at most -95 (stretch)
     - -92.88
     - -95.75
     - -103.95
     - -104.02
     - -104.82
     - -94.70
     - -94.85
     - -104.49
     - -100.91
     - -99.49

All 60 runs finished and printed their figures, in about 10 minutes of wall
time with three runs at a time and about 30 core-minutes: startup about 1
minute a corner, prescaler 1.1 to 1.7, pnoise 0.6 to 0.9, and core, bias and
varbias a few seconds each.

Misses
------

- core_margin (at least 2) misses at ss_hot_low (1.07), ff_hot_wcs (1.38),
  tt_wcs (1.62) and ss_cold_high (1.87). All four have wcs passives and HBTs.
  Band 15 sits at 22.2 to 22.6 GHz there, the tank loses 11.7 to 13.7 mS with
  the core off, and the core runs at 26.0 to 27.4 mA. This is the cause already
  listed for the sign-off row at ss_cold and lowf_hot, and ss_hot_low (1.07) is
  below the sign-off worst (1.17 at lowf_hot). Both halves of the wcs corner
  count: hbt_bcs_rc_wcs gives 2.08, hbt_wcs_rc_bcs 2.36 and tt_bcs 2.96. The
  row stays open in signoff/pending with these crossings named.
- soa_prescaler missed in the first run (on the cells of commit 1a46c03) at
  ss_cold_high (52 warnings) and tt_wcs (12), all on the input pair of
  pre_input at 1.600 to 1.668 V, within 0.15 ns of each release of the freeze.
  The cause and the keep-alive that mends it are in the design failure notes;
  this run reads 0 at every crossing.
- phase_noise_1mhz, a stretch row that gates nothing, misses at ss_hot_low
  (-92.89 dBc/Hz), ff_hot_wcs (-94.70) and tt_wcs (-94.85). The pnoise bench
  picked band 6 there, with an amplitude of 0.56 to 0.73 V and a tail flicker
  corner of 4.9 to 5.4 MHz, against about 1.2 MHz at the crossings with bcs
  passives.

Two figures without a limit are worth a look. The varbias bench, with 0.3 V
of gate swing, puts the worst sg13_lv gate of the varactor at 1.651 V at
ss_cold_high and 1.640 V at ss_cold_bcs, above the kit's 1.6 V. The tune bench
counts such peaks in soa_tune, which was not run here. The same bench reads the
C-V centre of the split pair at 0.606 to 0.635 V, a spread of 29 mV over the
ten crossings. The design budgets that centre at 0.75 V within 50 mV,
while sign-off holds the centre of each band in frequency (the tune bench's
tuning_centre rows). Whether the bench's pair, with its tank nodes at 0.5 V,
stands for the varactor in the core was not checked here.
