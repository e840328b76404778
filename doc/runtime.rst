Run times
=========

Every ngspice run uses one thread. The per-bench figures and the budget below
come from the CI run of 89e9b29, on this machine (8 cores, up to eight runs at
once).

Where the time goes
-------------------

Device load is most of every run. On 10 ns of the main bench at tt, with the
core, varactor and bank extracted, ngspice took 5062 time points and 5.1 Newton
iterations a point; device load was 75 % of the analysis and the KLU solve and
factor most of the rest. The iterations a point come from the bipolar junctions:
at 26 GHz a 2 ps step moves a base-emitter voltage by up to 70 mV, past the
junction limiting of the models, and looser Newton tolerances change them by 1
to 5 %. The tune bench's fixture takes 4.0 iterations a point at 1 ps.

Where the load goes was found by swapping one group of devices at a time for
ideal parts on those 10 ns (run side by side; these runs only weigh the devices,
none of them is a design change):

.. list-table::
   :header-rows: 1

   * - Devices swapped
     - Analysis time
     - Newton iterations
   * - none
     - 100 %
     - 25741
   * - var_bias (22 sg13_lv, 4 npn13G2, 7 rppd) for three ideal sources
     - 88 %
     - 25814
   * - every rppd (138, r3_cmc with internal nodes) for an ideal resistor
     - 87 %
     - 26767

Integration settings were checked against trapezoidal integration at a 0.25 ps
step (band 15, vtune 0.3 V, tt, read from 2 to 3 ns; schematic netlists):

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
2 ps (see the attempts on the budget below).

Per bench
---------

From the CI run of commit 89e9b29 on a clean clone with an empty HOME. The time of a
deck bench is from its deck being written to its log's last line, and that of a command
bench from its command line to its log's last line, one thread a run (the flow takes
two) with up to eight runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run
     - Per corner (minutes)
   * - bias
     - 5
     - 0.3
     - 0.1
     - ff_hot=0.1 highf_cold=0.1 lowf_hot=0.1 ss_cold=0.1 tt=0.1
   * - cal_model
     - 5
     - 8.5
     - 1.9
     - ff_hot=1.8 highf_cold=1.8 lowf_hot=1.4 ss_cold=1.6 tt=1.9
   * - core
     - 5
     - 0.3
     - 0.1
     - ff_hot=0.1 highf_cold=0.1 lowf_hot=0.1 ss_cold=0.1 tt=0.1
   * - flow
     - 1
     - 2.2
     - 2.2
     - one run, no corners
   * - logic_reset
     - 1
     - 0.4
     - 0.4
     - one run, no corners
   * - main
     - 5
     - 150.6
     - 41.3
     - ff_hot=28.5 highf_cold=41.3 lowf_hot=23.2 ss_cold=31.9 tt=25.6
   * - match
     - 20
     - 17.1
     - 1.1
     - 20 samples at tt, 0.66 to 1.14 each
   * - model
     - 5
     - 27.2
     - 5.9
     - ff_hot=5.7 highf_cold=5.9 lowf_hot=4.7 ss_cold=5.7 tt=5.2
   * - pnoise
     - 5
     - 6.5
     - 1.6
     - ff_hot=1.1 highf_cold=1.4 lowf_hot=1.4 ss_cold=1.6 tt=0.9
   * - prescaler
     - 5
     - 8.0
     - 1.8
     - ff_hot=1.8 highf_cold=1.6 lowf_hot=1.5 ss_cold=1.6 tt=1.5
   * - startup
     - 5
     - 10.7
     - 2.3
     - ff_hot=2.3 highf_cold=2.2 lowf_hot=1.8 ss_cold=2.2 tt=2.2
   * - tune
     - 5
     - 78.8
     - 21.5
     - ff_hot=15.0 highf_cold=21.5 lowf_hot=14.2 ss_cold=14.7 tt=13.4
   * - varbias
     - 5
     - 1.5
     - 0.4
     - ff_hot=0.4 highf_cold=0.1 lowf_hot=0.4 ss_cold=0.4 tt=0.3
   * - bank_balance (cap_bank)
     - 5
     - 0.2
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - varactor_cv (varactor)
     - 5
     - 0.1
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - core_alone (vco_core)
     - 5
     - 0.0
     - 0.0
     - ff_hot=0.0 highf_cold=0.0 lowf_hot=0.0 ss_cold=0.0 tt=0.0
   * - faults
     - 4
     - 11.4
     - 6.2
     - wall minutes of each fault's folder: bank_plate_one_side (cap_bank) 0.2; bank_unit_side_typo (waltz_tank) 6.2; freeze_swapped (waltz_tank) 4.5; wrap_rising_edge (waltz_tank) 0.5


Budget
------

The CI run of 89e9b29 took 334.0 core-minutes by the shell's ``time`` of the
whole of .ci/run (331.3 user and 2.8 system) and 49.3 minutes of wall time
on 8 cores. Neither limit is met. The sum is over the two-core ceiling of 190
by about 144 core-minutes, and the longest single run, the main bench at
highf_cold, took 41.3 minutes against the 40 allowed for one run
(``ci_two_core_budget`` in signoff/pending). The model's benches and the flow
take about 38 of them (model 27, cal_model 8.5, flow 2.2). The runs of
3310ff7, 173910f and 388cfbd, on the same cells and benches, gave the same
figures in 277.6, 279.2 and 284.3 core-minutes, with their longest run (main
at highf_cold) at 35.1, 35.0 and 35.3 minutes. The same
decks have taken about 20 % more or less from one run to the next, with the
load of the machine: the run of 1b7e27d, on the same benches and nearly the
same cells, took 328.5 core-minutes, and its main bench at highf_cold 41.7
minutes.

Attempts on the budget, in the order made:

1. Settling: the trims' park gates were widened, and the tune bench settles
   most bands in their first run; tune fell from 84 to 62 core-minutes.
2. Newton tolerances: looser vntol, abstol and reltol saved 1 to 5 % of the
   iterations (again on 10 ns of the main bench at tt with the extracted
   blocks: reltol 2e-3, abstol 1e-10 or vntol 1e-5, 1 to 4 %); not taken.
3. Integration: Gear of order 3 or 4 at 2 to 3 ps halves the time points but
   reads the frequency 2 to 4 % low; not taken.
4. Fewer devices and a shorter main run: the tail's four nmos shunts became
   rppd pull-downs, the duplicate converter of the sixth stage was removed
   (div64 is the residue's top bit), and the main bench starts its first
   window 13 ns earlier and skips the reading at 0.75 V, 370 ns in all
   against 389.
5. trtol: ngspice lowers trtol to 1 for the whole circuit once it holds an
   XSPICE device; the main bench sets it back to 7 (``set xtrtol=7``), which
   cut 26 % of 15 ns at highf_cold but little of a whole run.
6. Device bypass (``option bypass=1``): no change; the OSDI and VBIC devices
   are evaluated at every iteration either way.
7. Trapezoidal at a 2 ps step in the main bench (commit cf9c491): on 20 ns at
   tt it reads the VCO 1.04 % below trapezoidal at 0.5 ps, the same as Gear
   order 2 at 1 ps, in 61 % of the CPU; the five corners picked the same
   bands, with hold margins moved by -12 to +6 MHz.
8. Tune holds (commit cf9c491): the points after a 0.35 V step held 2.5 ns;
   better-settled readings and no time saved.
9. Main bench reading (this issue): each edge is read over 40 periods from
   4 ns after its step, 354.5 ns in all against 370.
10. Tune start (this issue): each band starts from a 40 ps current kick near
    its final swing and reads its first point after 2 ns; the static reading
    of band 15 runs 4 ns. With the park gates three times wider, one band
    ran a second time at two corners and none at three.
11. Weighing the devices (this issue, 10 ns of the main bench at tt, table
    above): the replica-loop gate bias costs 12 % of every time point and the
    138 rppd resistors 13 %. A gate bias with fewer sg13_lv devices is the
    next lever, then fewer bias resistors in the bank (four a unit); neither
    is made yet.
12. Instruction count (issue of the model and flow; callgrind on 2 ns of the
    main bench at tt, with frz held low so that the prescaler counts): the
    PSP devices (111, OSDI) take 31 % of the instructions, the npn13G2 (159,
    VBIC with self-heating) 24 %, the KLU factor and solve about 20 % and the
    rppd (r3_cmc) about 4 %. The same 20 ns run without the prescaler took
    63 % of the time of the whole. By these shares, dropping every device that
    only holds a level (the gate bias's loops, the converters' dividers, the
    followers' current sinks) would save about a tenth of main and a twentieth
    of tune, some 16 core-minutes against the 35 over the ceiling. The length
    of the main bench is set by the calibration itself: 30 reference cycles of
    six-cycle trials with 40 ns counts after a 40 ns start, so about 340 ns
    of the whole circuit at a 2 ps step at each corner. Eight such runs side by
    side also took 20 % more CPU each than one run alone (94 against 78 s for
    the same 20 ns).

Against the 217 of b4c65bf (main 118, tune 62), the extracted blocks (about
1200 capacitors in their netlists, besides the drawn devices) and the gate
bias's replica loops added more than attempts 9 and 10 saved: main came to 119
and tune to 65 core-minutes in the run of 29c2432.
