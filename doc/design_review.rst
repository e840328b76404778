Design review of the plan
=========================

The plan was reviewed before any circuit existed, by hand arithmetic from the
kit's model cards and the plan's numbers. A second set of cases came later from
a reading of the plan and the specification. Each finding below has the run or
test that covers it, and its status in this first cut. "Schematic" means the
hand-written transistor netlists, simulated with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by, status
   * - DR1
     - serious
     - A wrap counter on the rising edge of div64 counts the step from 7 to 8,
       so half of all start states read 16 counts off (244 or 276 for a true 260).
     - The chain counts up, each stage toggling on the falling edge of the one
       before. A free-running 6-bit wrap counter on the falling edge of div64;
       count = (end - start) mod 1024 of {wraps, res} snapshots.
     - SV testbench (13 to 1, 5 to 9, 13 to 2 = 261, and the reversed chain),
       pytest ``test_counts``, prescaler bench (residue counts up), main bench.
       The planted fault ``wrap_rising_edge`` fails the SV testbench. Covered.
   * - DR2
     - serious
     - A five-cycle trial reads the snapshot while the prescaler still runs, and
       a wrap counter read mid-increment adds 256 counts.
     - Six-cycle trials: freeze at the closing edge, read and set the band one
       cycle later, open the next window one cycle after that.
     - SV testbench asserts that every snapshot is taken at least 5 ns after the
       chain stopped; prescaler bench shows the state held while frozen. Covered.
   * - DR3
     - serious
     - A divider-biased tail with 0.1 V of degeneration moves from 0.47 to 2.05
       times its typical current over the corners.
     - The tail mirrors an npn reference set by rppd units; degeneration is
       about 60 mV.
     - startup and tune print the core current at every corner. The corner
       spread is measured in CI; closing it to 0.8 to 1.3 times typical is
       corner work (pending).
   * - DR4
     - serious
     - A binary bank with parked trim gives 25 % overlap at the ss corner,
       because the step grows as f^3.
     - A thermometer bank of 15 graded units and four parked trim sections;
       the varactor sits behind MIM series caps.
     - tune (band_overlap at five corners). Measured in CI; listed in
       signoff/pending while missed.
   * - DR5
     - serious
     - With the worst KVCO and overlap the nearest pick leaves 26.0 GHz out of
       reach when it falls near a band midpoint.
     - Budget each half-span to at least step/2 + 125 MHz.
     - Project row ``half_span_margin`` (tune) at every corner, and
       calibrates at five corners. Pending while missed.
   * - DR6
     - serious
     - A varactor gate bias taken from vddd moves the C-V centre by 0.12 V with
       the supply and further with Vth, so calibrates fails at ss_cold.
     - Gate bias from a diode replica sitting on the park level (near vcc/2),
       scaled to three quarters of its Vgs.
     - tune prints the vtune of the steepest interval at every corner
       (``kvco_peak_vtune_v``). Centring within 50 mV at every corner is
       corner work (pending).
   * - DR7
     - serious
     - The edge budget ignored the square-root law and the HBT junction
       corners, and the true frequency extremes were never run.
     - Two frequency corners in the lock (lowf_hot, highf_cold).
     - band_low_edge and band_high_edge at five corners. Pending while missed.
   * - DR8
     - moderate
     - If every SAR trial fails, band 0 was never counted and the nearest test
       compares band 1 with an unwritten register.
     - The fifth trial counts whichever of k and k + 1 has no count yet; band 15
       when every trial passes.
     - SV testbench targets above band 0, between bands 0 and 1, below band 15.
       Covered.
   * - DR9
     - moderate
     - A match deck with a typed band code checks a band the FSM may no longer
       pick.
     - In each sample the match deck searches for the band nearest 26.0 GHz on
       measured frequency.
     - match bench. Covered.
   * - DR10
     - moderate
     - The main bench alone exceeds the default 30-minute limit.
     - The main bench has its own limit; its CPU time is recorded.
     - doc/runtime.rst. Covered.
   * - R2-1
     - serious
     - A 0.80 GHz typical span less 18 % at the corners leaves a lower half of
       0.295 GHz against the 0.345 GHz that the nearest pick needs, so a tie
       between two bands can leave 26.0 GHz out of reach, and no row gates it.
     - The half-span margin is a gating row of the project's configuration
       (``half_span_margin``), at every corner.
     - tune. Open: the first cut holds it at tt (42 MHz), lowf_hot and
       highf_cold, and misses it at ss_cold (-124 MHz) and ff_hot (-24 MHz),
       listed in signoff/pending.

Review of the first cut
-----------------------

The first cut was reviewed against the specification and the five corners by
reading its netlists, benches and measurement code, with three points
checked by simulation (a half-circuit AC probe of the core, a 10 ns run of
band 15 at lowf_hot, and a sign-off run on a clean clone). The architecture
changed as a result (tuning on the emitters), and the new design had the same
kind of review. Status is from the CI run of commit 0400b01 (all benches at
five corners, schematic) named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by, status
   * - R3-1
     - serious
     - With the varactor and bank on the bases, C_T (294 fF) and the emitter
       caps (600 fF) are a fixed feedback network, about a fifth of the tank
       at band 15. The core gives at most about omega C_s / 2 a side, so band
       15 barely starts at tt and not at ss_cold or lowf_hot.
     - Varactor and bank across the emitters, C_T 3 pF, pair of four Nx=8 a
       side at 0.47 mA per Nx. A 20 ohm rppd in the centre-tap feed damps the
       common mode, which the emitter tuning leaves without capacitance.
     - Project rows ``core_margin`` (at least 2 at band 15, vtune 0.3 V) and
       ``core_common_mode`` (core bench), ``startup``. Open: core_margin 2.19
       at tt, 1.16 at lowf_hot in the CI run of 9fba5be (pending); common
       mode and start-up met.
   * - R3-2
     - serious
     - The lower gate tap at 0.75 vcc and an upper one that follows vcc move the
       C-V centre -0.13 V at ss_cold and +0.15 V at ff_hot; the half-span
       margin is -124 and -24 MHz there.
     - Two Vth replicas of the varactor device on taps of a temperature-flat
       level from a peaking current source, with no vcc term (var_bias).
     - varbias bench (small-signal centre and its supply shift); project rows
       ``tuning_centre_low`` and ``tuning_centre_high`` (tune), and
       ``half_span_margin``. Half-span margin met at five corners (4.25 MHz at
       ff_hot in the CI run of 9fba5be) after the boundary units were cut;
       centre up to 0.817 V at highf_cold (pending, two attempts).
   * - R3-3
     - serious
     - The tail reference is (vcc - Vbe)/R: 0.73 to 1.37 times typical, 0.22 V
       across the tail at ss_cold.
     - A self-biased PTAT loop with start-up and a Vbe multiplier on the tail
       base, degeneration with a CTAT and a PTAT part; no switch in the tail
       emitters.
     - Project rows ``core_current`` (25.3 to 35.7 mA at band 15),
       ``tail_headroom`` and ``tail_loop_startup`` (bias bench). Met at five
       corners.
   * - R3-4
     - serious
     - tune and match read 1.9 to 2.6 ns after a 0.1 V kick; at lowf_hot band
       15 the swing is still falling and the frequency moving.
     - Every reading is taken twice, over two 0.45 ns halves, and counts only if
       frequency (25 MHz) and swing (3 %) agree; a band that does not settle
       runs again with longer holds, and a point still unsettled fails the
       bench. The trims' park gates were widened to about 500 ohm, so the trims
       follow vtune faster than the gates' own bias, and most bands settle in
       their first run.
     - tune, match. Covered.
   * - R3-5
     - serious
     - Output buffer sinks have 0.17 V across them at ss_cold before any swing.
     - Followers fed from vcc through 1.1 kohm, sinks from a peaking current
       source; at least 0.3 V at the trough at ss_cold (bias bench).
     - ``output_power`` at five corners. Met since a common-emitter gain
       stage went ahead of the followers: -5.67 dBm at lowf_hot in the CI run
       of 9fba5be (design failure notes, output power).
   * - R3-6
     - serious
     - CML follower sinks at 1.68 V Vce at tt and 1.88 V at ff_hot; varactor
       gates near 1.8 V.
     - A diode under each follower sink. Varactor coupling MIMs about half the
       gate capacitance, gate bias below 1.35 V; bank off nodes at vddd/2.
     - Project rows ``soa_tune`` and ``soa_prescaler``: ngspice's own npn
       warnings plus the benches' measures of every lv gate. soa_prescaler met;
       soa_tune open (varactor gates up to 1.74 V at highf_cold, pending). A
       band that the tune bench runs twice now counts once.
   * - R3-7
     - moderate
     - pnoise runs band 8 at every corner.
     - The bench walks the bands on measured frequency to the one that holds
       26.0 GHz, then takes vtune to 26.0 GHz with two secant steps.
     - ``phase_noise_10mhz``. Met: -118.6 dBc/Hz at worst (lowf_hot, CI run
       of 9fba5be).
   * - R3-8
     - serious
     - calibrates has no figure at ss_cold and lowf_hot ('timestep too small').
     - The logic's second output vector was bridged out of order; now in
       order, checked in the cosim smoke test and in the main bench, with
       200 ohm between the logic and each line (design failure notes).
     - ``calibrates_typical``, ``calibrates``, ``power``: met at all five
       corners in the CI runs of ab449d5 and bbc17ba (Gear at 1 ps) and of
       9fba5be (trapezoidal at 2 ps, 270 to 366 MHz of hold margin). The stops
       came from the bridge and cosim delays, which sat on the grid of the
       maximum step; they are now off it (design failure notes).
   * - R3-9
     - moderate
     - The prescaler is tested only at 0.45 V a side.
     - Also driven at 0.25 V a side at 22.0 and 31.6 GHz; tune gates the
       smallest tank swing at 3 dB above that.
     - Project rows ``prescaler_ratio_low_top``, ``prescaler_ratio_low_bottom``,
       ``prescaler_drive_margin``. Ratios met; drive margin open (0.26 V at
       lowf_hot, pending).
   * - R3-10
     - serious
     - CI took 321 core-minutes; a two-core machine would not finish in 120
       minutes.
     - Fewer static OSDI devices, settled readings in one transient a band,
       KLU in the decks without .noise.
     - doc/runtime.rst. The CI run of 1b1dd4e took about 195 core-minutes,
       29.7 for the longest run: inside 40 for one run, over 190 and this
       stage's 150 (pending; the runs of 9fba5be and 67ccf10 with the same
       decks took about 200 and 188), with the main bench at 16.8 to 29.7
       minutes a corner at its 2 ps step.
   * - R3-11
     - moderate
     - The Leeson estimate takes an 85 to 96 MHz flicker corner from the tail
       node, about 10 dB at 10 MHz.
     - The dominant 1/f source was the rppd divider of the coil's bias and the
       reference's enable switch; the tail now has no MOS in its current path
       and a filtered reference. 2.2 MHz at tt.
     - ``phase_noise_10mhz``, ``phase_noise_1mhz``; pnoise prints the corner. 10 MHz met; 1 MHz stretch missed at ss_cold
       and lowf_hot.


Review of the corners work
--------------------------

The schematic after the corners work was reviewed by reading, and checked by a
sign-off run on a clean clone and by one probe: bands 15 and 4 of the VCO
fixture at tt and ss_cold, each tuning point read once after the tune bench's
steps and once from its own operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by, status
   * - R4-1
     - serious
     - The varactor gate bias came from 1.85 uA replicas (about 30 kohm) into
       2 pF, a time constant near 0.15 us, while the tune bench holds a point
       2 to 2.5 ns. Band 15 at tt read vgh 1.577 V after the steps and 1.314 V
       from its own operating point, and a mean KVCO of 0.98 against
       1.29 GHz/V, so every tuning figure came partly from the bench's steps.
     - Each level comes from a large pmos follower under a slow loop around
       the same Vth replica (design failure notes). The varactor is a leaf of
       sections and park gates, and var_bias sits one level up.
     - Project rows ``tune_static_reading`` (band 15 at 1.1 V stepped against
       static, at most 15 MHz), ``gate_bias_settling`` and ``gate_bias_loop``
       (varbias). Met in the CI run named in the README
       (extracted core, varactor and bank): band 15 at 1.1 V reads at most
       5.7 MHz (ff_hot) from its static point; the gate bias settles within
       0.75 ns (ss_cold), loop phase margin at least 87.9 degrees. The match
       bench's 1.2 V reading, 2 ns after its 0.9 V step, was run once against
       the same point from its own operating point (band 7, tt, nominal
       devices, outside CI): 26.4111 GHz both, within 0.1 MHz. The pnoise
       bench holds vtune at 0.75 V from its operating point and makes no step.
   * - R4-2
     - serious
     - The tail's gate filter sat on ground, so on a fast supply ramp the
       loop's output pmos started fully on and the core ran well over its
       current.
     - The filter returns to vcc, and the start-up device pulls from g1, so
       the tail rises from below (design failure notes).
     - Project rows ``supply_ramp_current`` (peak over settled core current in
       a 1 us ramp of every rail, at most 1.2) and ``soa_supply_ramp`` (bias
       bench). Met in the same run: peak over
       settled at most 1.0001 (ss_cold), no warnings.
   * - R4-3
     - moderate
     - The 2/1 um pmos feeding the upper replica kept about 75 mV at ss_cold,
       so vgh followed vcc.
     - Pull-ups sized for 80 mV, a low-density replica feed, and a peaking
       source fed by a copy of its own current.
     - Project row ``gate_bias_supply`` (varbias, at most 0.05 V/V). Met in the same run:
       at most 0.026 V/V (lowf_hot), 0.024 at ss_cold.
   * - R4-4
     - serious
     - CI cost 217 core-minutes, main 118 and tune 62, before the drawn
       blocks, the model and the flow add to it.
     - The main bench reads its edges 4 ns after
       each step (354.5 ns in place of 370); the tune bench starts each band
       from a current kick and holds its first point 2 ns; the trims' park
       gates settle most bands in their first run. Extraction and the
       replica-loop gate bias then added more than these saved.
     - doc/runtime.rst. Not met: the last CI run (89e9b29, with the
       model's benches and the flow in) took 334.0 core-minutes against 190;
       its longest run, the main bench at highf_cold, took 41.3 minutes
       against 40. ``ci_two_core_budget`` stays in signoff/pending
       with the attempts.

Review of the extracted design
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by, status
   * - R5-1
     - serious
     - Band 3, vtune 1.2 V, at ss MOS, 85 C, low supply: -6.15 dBm.
     - Always-on tail device from 9.6 to 11.5 mA.
     - Crossings row ``output_power_band3``, met (-4.39 dBm).
