Corner crossings
================

The five sign-off corners move process, supply, temperature and the passive
and HBT corners mostly together: ss_cold is slow in everything, ff_hot fast in
everything, and lowf_hot and highf_cold pair each MOS corner with the opposite
passives for the frequency extremes. A block can still fail where the ranges
cross in other ways, for example slow MOS at 85 C, or typical MOS with the
wcs MIMs and resistors. We run each block's short benches, and the tune
bench, at ten such crossings before the corners count as closed. The main
and match benches are not run there.

The configuration is ``crossings/waltz_tank_crossings.toml``. It sits outside
``signoff/``, so CI never runs it, and it is run with ``make crossings``::

    signoff run crossings/waltz_tank_crossings.toml -j 3 --out build/crossings

Its cells and SPICE options are those of ``signoff/waltz_tank.toml``, its
benches are those of sign-off with one of its own (low_band_output), and every
row carries the sign-off limit unchanged. The report is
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
division ratios, hold and safe operating area. The tune bench gives the
specification's band, KVCO and output rows over every band and tuning point,
with the project's half-span margin, gate voltages and tank swing. The
low_band_output bench runs the whole circuit (prescaler, buffer into 50 ohm,
flip-flop loads on the residue) in band 3 at vtune 1.2 V, the band with the
least tail current for its tank loss, and holds its output to the
specification's -6 dBm (output_power_band3). The pnoise bench is short enough
to be included. The varbias bench has no row in sign-off, so it is given two
record rows without a limit (varactor_centre, varactor_gate_peak); signoff
runs only the benches that some row uses.

Results
-------

The figures below are from the run of ``signoff run
crossings/waltz_tank_crossings.toml -j 8 --out build/crossings`` on
2026-12-25 at about 05:00 UTC, on the cells of commit 3310ff7, except the
output_power_band3 row. That row comes from a second run of the
low_band_output bench alone at each crossing (``signoff sim``, same cells),
because the bench's first version set an .ic on the prescaler's latches that
failed its operating point at ff_hot_low. The schematic figure of ss_hot_low
quoted below is a run of the same bench with ``--schematic``. Every figure comes from netlists in
which the core, the varactor and the bank are their extracted layout and the
other blocks their schematics, and phase noise is a Leeson estimate from the
AC tank Q, .noise and the transient amplitude, not a periodic noise analysis.
The verdict was SIGNOFF FAIL, on the misses listed below.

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
     - 1.03
     - 1.80
     - 2.75
     - 2.22
     - 3.30
     - 1.32
     - 1.55
     - 2.88
     - 2.27
     - 2.01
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
     - 31.5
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
     - 0.452
   * - tail_loop_startup (mV)
     - -100 to 100
     - 68.8
     - 61.6
     - 67.0
     - 69.1
     - 60.7
     - 62.4
     - 60.6
     - 67.1
     - 70.6
     - 58.2
   * - varactor_centre (V)
     - none (record)
     - 0.625
     - 0.633
     - 0.631
     - 0.631
     - 0.639
     - 0.633
     - 0.632
     - 0.630
     - 0.637
     - 0.625
   * - varactor_gate_peak (V)
     - none (record)
     - 1.613
     - 1.676
     - 1.669
     - 1.502
     - 1.564
     - 1.510
     - 1.603
     - 1.597
     - 1.613
     - 1.588
   * - startup (ns)
     - at most 3.0
     - 1.35
     - 1.15
     - 0.87
     - 0.91
     - 0.86
     - 1.22
     - 1.19
     - 0.86
     - 0.96
     - 1.00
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
   * - band_low_edge (GHz)
     - at most 24.0
     - 21.89
     - 21.84
     - 23.86
     - 23.78
     - 23.70
     - 21.78
     - 21.83
     - 23.76
     - 23.60
     - 22.00
   * - band_high_edge (GHz)
     - at least 28.0
     - 28.27
     - 28.49
     - 29.80
     - 29.72
     - 29.93
     - 28.41
     - 28.34
     - 29.87
     - 29.55
     - 28.65
   * - band_overlap (%)
     - at least 30
     - 49.0
     - 48.8
     - 53.3
     - 53.8
     - 53.0
     - 49.1
     - 49.1
     - 53.0
     - 52.5
     - 49.3
   * - kvco_min (GHz/V)
     - at least 0.5
     - 1.083
     - 1.109
     - 1.011
     - 1.014
     - 1.032
     - 1.106
     - 1.096
     - 1.017
     - 1.005
     - 1.113
   * - kvco_max (GHz/V)
     - at most 1.2
     - 1.372
     - 1.369
     - 1.311
     - 1.343
     - 1.300
     - 1.369
     - 1.355
     - 1.308
     - 1.300
     - 1.370
   * - half_span_margin (MHz)
     - at least 0
     - 45.9
     - 65.7
     - 55.6
     - 50.7
     - 64.3
     - 56.5
     - 58.7
     - 49.4
     - 58.0
     - 53.0
   * - output_power (dBm)
     - at least -6
     - -4.55
     - -3.02
     - -2.22
     - -1.96
     - -1.34
     - -3.11
     - -3.54
     - -1.62
     - -2.55
     - -2.76
   * - soa_tune
     - at most 0
     - 0
     - 10
     - 16
     - 0
     - 6
     - 0
     - 0
     - 8
     - 5
     - 2
   * - prescaler_drive_margin (V)
     - at least 0.354
     - 0.239
     - 0.351
     - 0.490
     - 0.463
     - 0.549
     - 0.304
     - 0.326
     - 0.518
     - 0.470
     - 0.363
   * - output_power_band3 (dBm)
     - at least -6
     - -4.39
     - -3.03
     - -2.12
     - -1.94
     - -1.28
     - -3.11
     - -3.54
     - -1.57
     - -2.54
     - -2.67
   * - phase_noise_10mhz (dBc/Hz)
     - at most -110
     - -118.6
     - -121.0
     - -125.5
     - -125.2
     - -126.7
     - -120.3
     - -120.5
     - -126.1
     - -124.8
     - -122.9
   * - phase_noise_1mhz (dBc/Hz)
     - at most -95 (stretch)
     - -91.55
     - -94.04
     - -102.25
     - -102.49
     - -103.28
     - -93.53
     - -93.48
     - -102.94
     - -100.73
     - -98.35

All 80 runs of the full configuration finished and printed their figures, in
30 minutes of wall time with eight runs at a time and 185 core-minutes: tune
11 to 22 minutes a crossing, startup, prescaler and the low_band_output bench
1 to 2, and the other benches under half a minute each.

Misses
------

- output_power_band3 read -6.15 dBm at ss_hot_low before the tail's
  always-on device was enlarged (-6.90 dBm with the schematic views). The
  cause and the fix are in the design failure notes. It now reads -4.39 dBm
  there (-4.54 dBm on the schematic) and at least -3.54 dBm at the other
  crossings, and the tune bench's output over every band reads at least
  -4.55 dBm (band 7 at ss_hot_low).
- core_margin (at least 2) misses at ss_hot_low (1.03), ff_hot_wcs (1.32),
  tt_wcs (1.55) and ss_cold_high (1.80), all with wcs passives and HBTs. This
  is the cause already listed for the sign-off row at ss_cold and lowf_hot,
  and the row stays open in signoff/pending with these crossings named.
  Start-up meets its own row at every crossing.
- kvco_max (at most 1.2) misses at every crossing, 1.30 to 1.37 GHz/V, as at
  every sign-off corner (signoff/pending).
- soa_tune misses at six crossings, each of them cold or with a bcs part (2
  to 16 warnings), every one a varactor gate at 1.60 to 1.72 V. The row is
  open in signoff/pending for the same cause. The larger current of bands 0 to 3 adds
  0.04 to 0.06 V in those bands: against the cells before that change, band 0
  to 3 read 1.57 to 1.63 V at ss_cold_bcs, 1.54 to 1.58 V at ss_cold_high and
  1.51 to 1.56 V at tt_bcs, and now 1.62 to 1.69, 1.58 to 1.63 and 1.55 to
  1.62 V (tune bench, bands 0 to 3).
- prescaler_drive_margin (at least 0.354 V) misses at ss_hot_low (0.239 V),
  ff_hot_wcs (0.304), tt_wcs (0.326) and ss_cold_high (0.351), each on band 7,
  the last band of its park group. The prescaler still divides at 0.25 V
  (prescaler_ratio_low_top and _bottom) at every crossing.
- phase_noise_1mhz, a stretch row that gates nothing, misses at ss_hot_low
  (-91.55 dBc/Hz), ff_hot_wcs (-93.53), tt_wcs (-93.48) and ss_cold_high
  (-94.04).

The varbias bench, with 0.3 V of gate swing, puts the worst sg13_lv gate of
the varactor at 1.50 to 1.68 V over the ten crossings, and reads the C-V
centre of the split pair at 0.625 to 0.639 V. The design budgets that centre
at 0.75 V within 50 mV, while sign-off holds the centre of each band in
frequency (the tune bench's tuning_centre rows). Whether the bench's pair,
with its tank nodes at 0.5 V, stands for the varactor in the core was not
checked here.
