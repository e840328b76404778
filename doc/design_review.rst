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
