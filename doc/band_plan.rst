Band plan
=========

The tank is a 38 pH half coil on each side of a centre tap (Q 15 at 26 GHz,
series loss). Each base sees the coil, the pair's base-collector capacitance
and the two tank loads (buffer and prescaler input, under 10 fF each), and
the Colpitts feedback: a 3 pF base-emitter MIM (C_T) in series with the
emitter capacitance C_2. C_2 is the tuning: the MOS varactor and the 15-unit
bank both sit across the emitters, and the emitter coils (500 pH to the tail)
are in parallel with it. Band code c switches units 0 to c - 1 in, so band 0
is the highest and band 15 the lowest.

Why the tuning moved to the emitters
------------------------------------

A common-collector Colpitts gives at most about omega C_s / 2 of negative
conductance per side, with C_s the series value of C_T (with C_pi) and C_2.
In the first cut the varactor and bank hung on the bases and C_s was about a
fifth of the tank at band 15, so the core barely beat the coil. With the
tuning in C_2, C_s is most of the tank in every band, and the margin is then
set by rb and gm. An AC probe of one half (npn13G2 Nx=8 at 11 mA, tt, ideal
capacitors, 23.5 GHz) gave -17.9 mS into the base with C_T 294 fF and C_E
600 fF, and -33.7 mS with C_T 2.5 pF and C_E 1.67 pF.

The price is compression. The tank follows C_s = C_T C_2 / (C_T + C_2), so a
change of C_2 reaches the tank reduced by (C_T / (C_T + C_2))^2, which is 0.62
at band 0 (C_2 near 0.9 pF) and 0.36 at band 15 (C_2 near 2 pF). For the
frequency range the plan asks for, C_2 must then change about 2.2 times
between band 0 and band 15, against 1.8 for the tank. A large C_T keeps the
ratio down, and C_T near C_2 maximises the negative conductance; 3 pF was the
compromise.

Hand budget at tt
-----------------

An AC probe of the whole half circuit with an ideal C_2 (pair Nx=24 at 12 mA,
C_T 3 pF, 30 fF of base load) gave the map from C_2 to resonance below. The
bank was graded on it, before any transient.

.. list-table::
   :header-rows: 1

   * - C_2 per side (pF)
     - 0.6
     - 0.8
     - 1.0
     - 1.3
     - 1.6
     - 2.0
     - 2.4
   * - Resonance (GHz)
     - 33.9
     - 30.7
     - 28.5
     - 26.2
     - 24.5
     - 22.9
     - 21.7

For centres 0.436 GHz apart from 29.37 GHz down, C_2 runs from 0.92 pF (band
0) to 2.02 pF (band 15). A bank unit of MIM, switch and MIM across the
emitters gave 150 fF a side on and 36.5 fF off with an 80 um switch (ratio
4.1, Q 9.9 at 26 GHz; a 40 um switch gives ratio 7 but Q 5), so the bank
needs 1.45 pF of on capacitance and leaves 0.36 pF off. That leaves about
0.55 pF of C_2 at band 0 for the varactor at mid-tune and the wiring.

The span needed from the varactor follows from the slope of the map: 10.5
GHz/pF at band 0 and 3.6 GHz/pF at band 15, so an 0.85 GHz span takes 2.9
times more varactor at band 15. Five levels of active varactor, 2.0, 2.6,
3.3, 4.3 and 5.3 units, keep every band within 11 % of the target span.

.. list-table::
   :header-rows: 1

   * - Bands
     - Parked trim sections
     - Active varactor (units)
   * - 0 to 3
     - 4
     - 2.0
   * - 4 to 7
     - 3
     - 2.6
   * - 8 to 10
     - 2
     - 3.3
   * - 11 to 13
     - 1
     - 4.3
   * - 14 and 15
     - 0
     - 5.3

The table lives in the logic (``PARKED_BY_BAND`` in ``rtl/waltz_cal.sv``) and
in the bench fixture (``parked`` in ``benches/vco_fixture.sp``). The park bits
also switch four segments of the tail, so the core current grows from band 0
to band 15 with the tank's loss.

After the first transients
--------------------------

Three things moved the plan once the tank ran in transient:

- The varactor's gates had to see less of the emitter swing to stay within the
  1.6 V gate-to-bulk limit of sg13_lv. Each coupling MIM is now about half the
  gate's largest capacitance, so the device is four times the first size for
  the same span, and its fixed capacitance pulled every band down by about
  1.8 GHz. The fixed emitter MIM came out, the coil went from 41.5 to 38 pH, and
  the bank units grew by 12 %.
- With little gate swing left to smooth the C-V, the two gate biases are 0.4 V
  apart, both made by Vth replicas on taps of one temperature-flat level.
- The large swing itself lowers the frequency: band 0 at 1 V a side read
  1.3 GHz below its small-signal resonance.

The per-band table at the five corners is ``band_table.rst``, made by
``make band-table`` from schematic runs of the tune bench.

Steps at the park boundaries
----------------------------

Where the band code crosses into the next park group, a tail segment turns on
with the bank unit, and the larger swing and diffusion capacitance of the core
lower the frequency further. That extra step is 40 to 70 MHz at tt and grows
with the swing, to about 120 MHz at ff_hot and 190 MHz at highf_cold for the
6 mA segment of band 14. The last band of each group also has the group's
smallest span, so those steps set the half-span margin. Units 3 and 7 are
therefore cut to 62 % of their graded size, unit 10 to 52 % and unit 13 to
45 %; unit 14 is cut to 85 %, because the last band holds its lower half
against that step as well. Every other unit is 95 % of its graded size. The
smaller units leave less off capacitance at band 0, so every band moved up by
about 0.6 GHz, and the spans grew with the cube of the frequency. The cut
cannot follow the corner, so the boundary steps come out smaller than their
neighbours at tt and larger at the bcs corners.
