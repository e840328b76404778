Design failures met on the way
==============================

Each note gives what failed, the cause and the fix. The runs named are
schematic runs at tt unless the note says otherwise.

Emitter node resonating near the carrier
----------------------------------------

With 54 fF of C_T and 96 fF of emitter capacitance the core showed almost no
negative conductance (-0.3 mS differential at 26 GHz in an AC probe of the
core). The 500 pH emitter coil resonated with the emitter node near 23 GHz, so
the emitter was no longer capacitive at the carrier. The emitter capacitors were
raised until the emitter resonance sat well below the band.

Negative conductance capped by the core's own capacitance
---------------------------------------------------------

Band 15 did not start (an AC probe of the whole tank gave +2.0 mS net at
22.7 GHz) although the core ran at 16 mA. A Colpitts core cannot give more
than about a quarter of omega times its series feedback capacitance as
differential negative conductance, and more current or larger devices did not
move it. At the low bands the coil (Q 15) and the switched bank need more. The
feedback capacitors were raised to 294 fF (C_T) and 600 fF (emitter), which
gave -3.1 mS at band 15, at the cost of fixed tank capacitance and so of
tuning range.

Bank off-state capacitance
--------------------------

The first tank (80 pH half coil) covered only 21.9 to 26.5 GHz, a capacitance
ratio of 1.47 against 1.66 needed. Each unit's switch junctions in series with
its MIM leave about half of the unit's capacitance when off, so the bank adds
more fixed capacitance than planned. The units were scaled up and the coil
reduced to 41.5 pH. The coverage is still short of the plan's 22.4 to 29.8 GHz.

Varactor C-V centre
-------------------

The first gate bias put the small-signal C-V centre near 1.0 V (a replica at
37 uA had 0.59 V of Vgs). Taking five sixths of a lower Vgs put the
large-signal centre too low (0.36 GHz of span below 0.75 V, 0.2 GHz above),
and the full replica Vgs put it too high. Three quarters of the replica Vgs
balances the two halves at band 7 at tt. The swing of the tank spreads the
C-V, so the large-signal centre differs from the small-signal one.

Output buffer in saturation
---------------------------

The buffer gave -7 dBm at band 15 with a follower gain near 0.5. Its base was
fed through 24 kohm, and the base current dropped the base to 1.05 V, which left
the current sinks with 0.13 V across them. A 6 kohm feed and 80 fF of input
coupling brought band 15 to -4.1 dBm.

Main bench run time
-------------------

With Gear integration and reltol 1e-4 the whole circuit took 25 s of CPU per
simulated ns (about 4300 steps per ns), which would have been 2.7 hours for the
calibration. The main bench runs trapezoidal integration with reltol 1e-3,
about 5 s per ns over the whole run at tt. The count of 100 MHz per count is far coarser than the
frequency error of the looser tolerance.

Varactor gate settling after a vtune step
-----------------------------------------

The varactor gates are fed through 40 kohm, so after a vtune step the gates
relax with a time constant near 9 ns and the frequency drifts meanwhile. The main
bench reads the frequency 10 ns after each step, which leaves a few tens of
MHz of error (pending: a lower feed resistance costs Q).

Trapezoidal integration stopping on 'timestep too small'
--------------------------------------------------------

Trapezoidal integration at reltol 1e-3 reads the oscillator within 0.1 % of
Gear at 1e-4 in a quarter of the time, where Gear at 1e-3 reads 0.6 % low. It
stopped twice on 'timestep too small', once at the enable breakpoint of the
fixture (ss_cold, band 3) and once at the last time point of a tune run (tt,
band 2). The enable edge of the tune and match benches was moved past the end of
the run and the tune run now ends 50 ps after its last window. The main bench
still stops this way at 240 ns at ss_cold and at lowf_hot (a clock edge during
the fourth window), so the calibration at those two corners has no figure yet
(pending). Gear, which does not stop there, would take about 80 minutes a corner
and read the frequency 0.6 % low at the same tolerance.
