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

Trapezoidal integration at 1 ps stays in every bench but main, which runs at
2 ps (see the attempts on the budget below). Looser Newton tolerances (vntol 1e-5 or
1e-4 with abstol 1e-9, reltol 3e-3) saved 1 to 5 % of the iterations.

Per bench
---------

From the CI run of commit 1b1dd4e on a clean clone with an empty HOME (8 cores,
up to eight runs at once), which ended SIGNOFF OPEN. The time of each run is
from its deck being written to its log's last line, one thread on one core.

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
     - 0.1
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.1 ss_cold=0.0 tt=0.0
   * - core
     - 5
     - 0.2
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - main
     - 5
     - 105.8
     - 29.7
     - ff_hot=19.4 highf_cold=29.7 lowf_hot=16.8 ss_cold=21.7 tt=18.2
   * - match
     - 20
     - 9.8
     - 0.6
     - 20 samples at tt, 0.42 to 0.6 each
   * - pnoise
     - 5
     - 4.3
     - 1.0
     - ff_hot=1.0 highf_cold=1.0 lowf_hot=0.8 ss_cold=0.9 tt=0.6
   * - prescaler
     - 5
     - 6.5
     - 1.6
     - ff_hot=1.6 highf_cold=1.4 lowf_hot=1.3 ss_cold=1.2 tt=1.0
   * - startup
     - 5
     - 5.4
     - 1.2
     - ff_hot=1.1 highf_cold=1.2 lowf_hot=1.1 ss_cold=1.0 tt=1.0
   * - tune
     - 5
     - 57.4
     - 17.3
     - ff_hot=9.6 highf_cold=12.0 lowf_hot=9.5 ss_cold=17.3 tt=9.0
   * - faults
     - 5
     - 5.8
     - 1.6
     - prescaler hold row at five corners (freeze_swapped); the logic testbench fault adds seconds


Budget
------

The CI run of 1b1dd4e took about 195 core-minutes of sign-off CPU (189.6 in the
spec runs and 5.8 for the faults) and 33 minutes of wall time on 8 cores. The
longest single run was the main bench at highf_cold, 29.7 minutes, inside the
40 minutes for one run. The sum is NOT inside the budget: it is over the
two-core ceiling of 190 by about 5 core-minutes and over the 150 of this stage
(``ci_two_core_budget`` in signoff/pending). Three CI runs of the same cells
and decks (9fba5be, 67ccf10, 1b1dd4e) gave the same table and took about 200,
188 and 195 core-minutes; the spread is the load of the machine, and the
budget sits on the ceiling, not inside it.

The main bench fell from 136 core-minutes to 103 to 110 in three CI runs with
the 2 ps step. Run five at a time on an otherwise idle machine, the same main runs took
91.7 minutes and the five tune runs 50.4; these runs were not made on a
two-core machine, and the budget counts the CI run. The main bench is the
whole circuit at a 2 ps step through the calibration's five trials of six
reference cycles each and the reading after done; the next lever is the cost
of each time point (the static OSDI devices) rather than the number of points.

Attempts on the budget:

- Settling: the trims' park gates were widened, and the tune bench settles most
  bands in their first run; tune fell from 84 to 62 core-minutes.
- Newton tolerances: looser vntol, abstol and reltol saved 1 to 5 % of the
  iterations; not taken. Again at highf_cold on 15 ns of the main bench
  (abstol 1e-10 or 1e-9, vntol 1e-5 or 1e-4): 1 to 4 % fewer iterations.
- Integration: Gear of order 3 or 4 at 2 to 3 ps halves the time points but
  reads the frequency 2 to 4 % low; not taken.
- Fewer devices and a shorter main run: the tail's four nmos shunts became rppd
  pull-downs, the duplicate converter of the sixth stage was removed (div64 is
  the residue's top bit), and the main bench starts its first window 13 ns
  earlier and skips the reading at 0.75 V, 370 ns in all against 389.
- trtol: ngspice lowers trtol to 1 for the whole circuit once it holds an
  XSPICE device. The main bench now sets it back to 7 (``set xtrtol=7``). On
  15 ns at highf_cold that cut the rejected time points from 1434 to 122 and
  the run time by 26 %, and moved the VCO by 0.03 %. At tt the steps were
  already held at the 1 ps maximum and the time per point did not change. In
  the CI runs the whole main bench at highf_cold took 37.6 and 33.0 minutes
  against 37.5 in the run of 0400b01, so most of the saving did not carry over
  the whole run.
- Device bypass (``option bypass=1``): no change on 10 ns at tt; the OSDI and
  VBIC devices here are evaluated at every iteration either way.
- Trapezoidal in place of Gear: the same number of Newton iterations and the
  same run time at tt and ss_cold.
- Trapezoidal at a 2 ps step in the main bench (commit cf9c491). On 20 ns of
  the main bench at tt, against trapezoidal at 0.5 ps, Gear order 2 at 1 ps
  read the VCO 1.04 % low in 98.9 s, trapezoidal at 1 ps 0.21 % low in
  103.1 s, at 1.5 ps 0.56 % low in 78.9 s, and at 2 ps 1.04 % low in 60.5 s
  (Gear order 2 at 2 ps: 3.9 % low). Trapezoidal at 2 ps therefore keeps the
  bias the bench had and takes 61 % of the CPU. The whole bench at five
  corners, run five at a time outside CI, picked the same bands as the CI run
  of bbc17ba, with hold margins that moved by -6 (tt), 0 (ss_cold, lowf_hot),
  +6 (ff_hot) and -12 MHz (highf_cold), in 15.0 to 22.6 minutes a corner and
  91.7 in all.
- Tune holds (commit cf9c491): the 0.75 and 1.1 V points, each after a 0.35 V
  step, are held 2.5 ns in place of 2 ns. At ss_cold three bands ran a second
  time in place of seven, and at tt none in place of two; a band's first run
  is 11.5 ns in place of 10.5. Run five at a time outside CI the tune bench
  took 50.4 minutes at five corners, and in the CI runs of 9fba5be, 67ccf10
  and 1b1dd4e 59.3, 55.6 and 57.4, against 50.7 in that of bbc17ba, so this
  change buys better-settled readings and no time.

A profile of 12 ns of the main bench at tt (perf, 499 Hz) puts 26 % of the time
in the PSP model's evaluation, 20 % in libm (mostly pow, called by the compact
models), 6 % in r3_cmc and 44 % in ngspice itself (VBIC and the KLU solve).
The devices left that hold only a DC level (bias strings, the bank's 60 bias
resistors, static transmission gates) are the next lever.
