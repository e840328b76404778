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

From the CI run of commit 0400b01 on a clean clone with an empty HOME (8 cores,
up to eight runs at once), which ended SIGNOFF OPEN. The time of each run is from its deck being written to its log's last
line, one thread on one core.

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
     - 0.2
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - main
     - 5
     - 113.9
     - 37.5
     - ff_hot=26.6 highf_cold=37.5 lowf_hot=15.4 ss_cold=17.3 tt=17.1 (tt, ss_cold and lowf_hot stopped at 282 ns)
   * - match
     - 20
     - 7.6
     - 0.4
     - 20 samples at tt, 0.3 to 0.4 each
   * - pnoise
     - 5
     - 3.4
     - 0.8
     - ff_hot=0.8 highf_cold=0.8 lowf_hot=0.6 ss_cold=0.6 tt=0.5
   * - prescaler
     - 5
     - 5.8
     - 1.5
     - ff_hot=1.5 highf_cold=1.2 lowf_hot=1.1 ss_cold=1.1 tt=1.0
   * - startup
     - 5
     - 4.6
     - 1.0
     - ff_hot=1.0 highf_cold=0.9 lowf_hot=0.9 ss_cold=0.9 tt=0.9
   * - tune
     - 5
     - 44.5
     - 14.8
     - ff_hot=6.8 highf_cold=8.1 lowf_hot=6.1 ss_cold=14.8 tt=8.8
   * - faults
     - 2
     - 1.7
     - 
     - prescaler hold row at five corners, logic testbench


Budget
------

The CI run of 0400b01 took about 182 core-minutes of sign-off CPU (180.1 in the
runs and 1.7 for the faults) and 40 minutes of wall time on 8 cores; the run of
898401e, with the same cells and decks, took about 183. The longest single run
was the main bench at highf_cold, 37.5 minutes. That is inside the two-core
budget of 190 core-minutes in all and 40 minutes for one run. The tighter
budget of this stage, 150 core-minutes, is still missed
(``ci_two_core_budget`` in signoff/pending). Three of the five main runs
stopped at 282 ns, so a main bench that runs to the end at every corner would
take more: the two that did took 27 and 38 minutes.

Attempts on the budget:

- Settling: the trims' park gates were widened, and the tune bench settles most
  bands in their first run; tune fell from 84 to 62 core-minutes.
- Newton tolerances: looser vntol, abstol and reltol saved 1 to 5 % of the
  iterations; not taken.
- Integration: Gear of order 3 or 4 at 2 to 3 ps halves the time points but
  reads the frequency 2 to 4 % low; not taken.
- Fewer devices and a shorter main run: the tail's four nmos shunts became rppd
  pull-downs, the duplicate converter of the sixth stage was removed (div64 is
  the residue's top bit), and the main bench starts its first window 13 ns
  earlier and skips the reading at 0.75 V, 370 ns in all against 389. The main
  run at tt on its own took 24.7 minutes (1482 s, 372 thousand time points at
  3.6 Newton iterations each) against 35 in the CI run of d1815fd; tune fell to
  45 core-minutes.

A profile of 12 ns of the main bench at tt (perf, 499 Hz) puts 26 % of the time
in the PSP model's evaluation, 20 % in libm (mostly pow, called by the compact
models), 6 % in r3_cmc and 44 % in ngspice itself (VBIC and the KLU solve).
The devices left that hold only a DC level (bias strings, the bank's 60 bias
resistors, static transmission gates) are the next lever.
