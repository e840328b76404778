Run times
=========

Every ngspice run uses one thread. The figures below come from the CI run named in the README, on this
machine (8 cores).

Where the time goes
-------------------

Device load is most of every run. A 1.5 ns run of the VCO fixture at band 15
(tt, trapezoidal at 1 ps) takes 1508 time points and 3.7 Newton iterations a
point, about 1 ms of device load an iteration for 1639 equations. The main bench
has 2938 equations and the same 3.7 iterations a point, at about 5.5 ms a point
on one core, so its 389 ns come to about 35 minutes however the calibration goes.

Where the load goes was found by swapping one group of devices at a time for
ideal resistors in that fixture run (least of three runs each; these runs only
weigh the devices, none of them is a design change):

.. list-table::
   :header-rows: 1

   * - Devices swapped
     - Run time
     - Newton iterations
   * - none
     - 100 %
     - 5624
   * - the bank's 60 rppd bias resistors
     - 87 %
     - 5560
   * - the varactor's 27 rppd
     - 95 %
     - 5724
   * - the varactor's 42 sg13_lv (sections, park gates, gate bias)
     - 83 %
     - 5549
   * - the tail's 14 rppd
     - 79 %
     - 4649
   * - the tail's 14 sg13_lv
     - 69 %
     - 4850

The PSP devices cost the most each, and the tail's self-biased loop costs
Newton iterations besides. KLU halves the solve time and saves about 7 % in
all; it is used in every deck without .noise (main, tune, match), because it
breaks .noise.

Integration settings were checked against trapezoidal integration at a 0.25 ps
step (band 15, vtune 0.3 V, tt, read from 2 to 3 ns):

.. list-table::
   :header-rows: 1

   * - Method and step
     - Frequency against the reference
     - Time points
   * - trapezoidal, 1 ps
     - -0.15 %
     - 3008
   * - Gear order 2, 1 ps
     - -0.60 %
     - 3017
   * - Gear order 3, 2 ps
     - -2.2 %
     - 1538
   * - Gear order 3, 3 ps
     - -4.1 %
     - 1249
   * - Gear order 4, 3 ps
     - -4.1 %
     - 1264

Trapezoidal integration at 1 ps stays. Looser Newton tolerances (vntol 1e-5 or
1e-4 with abstol 1e-9, reltol 3e-3) saved 1 to 5 % of the iterations.

Per bench
---------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run
     - Per corner (minutes)
   * - bias
     - 5
     - 0.2
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - core
     - 5
     - 0.3
     - 0.1
     - ff_hot=0.1 highf_cold=0.0 lowf_hot=0.1 ss_cold=0.0 tt=0.0
   * - main
     - 5
     - 175.2
     - 51.5
     - ff_hot=38.5 highf_cold=51.5 lowf_hot=23.1 ss_cold=26.7 tt=35.4
   * - match
     - 20
     - 10.5
     - 0.7
     - 20 samples at tt, 0.4 to 0.7 each
   * - pnoise
     - 5
     - 4.7
     - 1.3
     - ff_hot=1.0 highf_cold=1.3 lowf_hot=0.9 ss_cold=0.8 tt=0.8
   * - prescaler
     - 5
     - 8.4
     - 2.4
     - ff_hot=1.9 highf_cold=1.5 lowf_hot=2.4 ss_cold=1.4 tt=1.2
   * - startup
     - 5
     - 7.6
     - 1.7
     - ff_hot=1.7 highf_cold=1.7 lowf_hot=1.3 ss_cold=1.3 tt=1.5
   * - tune
     - 5
     - 61.5
     - 20.9
     - ff_hot=8.3 highf_cold=11.4 lowf_hot=9.2 ss_cold=20.9 tt=11.8
   * - faults
     - 2
     - 2.2
     - 
     - prescaler hold row at five corners, logic testbench


Budget
------

The CI run of commit d1815fd on a clean clone took 270.6 core-minutes (the sum
of the runs is 268.4 plus 2.2 for the faults), 54 minutes of wall time on 8
cores. The time of each run is from its deck being written to its log's last
line, one thread on one core, with up to eight runs sharing the machine.

The budget of 150 core-minutes, and 40 minutes for one run, is missed
(``ci_two_core_budget`` in signoff/pending). Now that the main bench runs to the
end it takes 35 minutes at tt and up to 52 at highf_cold; at ss_cold and
lowf_hot it stops near 290 ns, so a complete run there would take longer. Its
389 ns at a 1 ps step are about 390 thousand time points at 3.6 Newton
iterations each, whatever the calibration does, so only a cheaper circuit
evaluation shortens it.

Three attempts on the budget, with the figures above:

- Settling: the trims' park gates were widened, and the tune bench now settles
  most bands in their first run; tune fell from 84 to 62 core-minutes.
- Newton tolerances: looser vntol, abstol and reltol saved 1 to 5 % of the
  iterations; not taken.
- Integration: Gear of order 3 or 4 at 2 to 3 ps halves the time points but
  reads the frequency 2 to 4 % low; not taken.

The devices that hold only a DC level are the lever left: in the swap study
above, the tail's and the varactor's sg13_lv devices and rppd resistors each
take 5 to 31 % of the fixture's time, and the bank's 60 bias resistors 13 %.
