Band plan
=========

The tank is a 41.5 pH half coil (Q 15 at 26 GHz, series loss) on each side of a
centre tap, loaded by the Colpitts core, the varactor, the 15-unit bank, the
buffer input and the prescaler input. Band code c switches units 0 to c - 1 in,
so band 0 is the highest and band 15 the lowest.

Bank units
----------

The units were first sized from the tank capacitance of each band centre at an
80 pH half coil, with centres 0.44 GHz apart from 29.375 GHz down:

.. math::

   C_c = \frac{1}{(2 \pi f_c)^2 L}, \qquad \Delta C_i = C_{i+1} - C_i

Unit i adds about 0.69 of its MIM when switched in (the rest stays in series with
the switch junctions when off), so its MIM is sized to about 1.45 times
Delta C_i, and its switch width to 0.8 um per fF of MIM, which gives an on/off
ratio near 3 and a Q near 13 at 26 GHz. The grading makes the step almost
constant in frequency, although the step per farad grows as f^3.

The first tank came out short of the capacitance ratio (see the design failure
notes), and every unit was then scaled by 1.56 and 1.15 in capacitance and switch
width, with the coil reduced to 41.5 pH. The step at tt is now about 0.38 GHz
rather than the planned 0.44 GHz.

Trim parking
------------

The main varactor section is always on vtune, and four trim sections of about a
quarter of its size are parked at vmid in the upper bands. Since the span of a
band in frequency goes as f^3 times the active varactor capacitance, the number
of parked sections falls with frequency:

.. list-table::
   :header-rows: 1

   * - Bands
     - Parked sections
   * - 0 and 1
     - 4
   * - 2 to 6
     - 3
   * - 7 to 10
     - 2
   * - 11 to 13
     - 1
   * - 14 and 15
     - 0

The table lives in the logic (``PARKED_BY_BAND`` in ``rtl/waltz_cal.sv``) and in
the bench fixture (``parked`` in ``benches/vco_fixture.sp``).

Corners
-------

The per-band table at the five corners is ``band_table.rst``, made by
``make band-table`` from schematic runs of the tune bench. The plan asked for a
table from the kit's corner factors before sizing; that estimate was not made,
and the bank was sized at typical only. The simulated table stands in its place.
