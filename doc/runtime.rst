Run times
=========

Every ngspice run uses one thread. The figures below are from this machine
(8 cores) and name the run they come from.

Main bench
----------

The main bench simulates 386 ns of the whole circuit: about 150 npn13G2, 100
sg13_lv devices, the 16-band tank and the logic in d_cosim. Trapezoidal
integration at reltol 1e-3 takes about 9 s of CPU per simulated ns at tt;
Gear at reltol 1e-4 took 25 s per ns, which is why the main bench sets its own
options (see the design failure notes).

The main bench at tt took 2444 s of CPU (408,969 time points) in the run of
``signoff sim signoff/waltz_tank.toml main`` at all five corners at once, while
other benches shared the 8 cores. At ss_cold the same run stopped on 'timestep
too small' at 240 ns after 1516 s, which puts a whole ss_cold run near 2500 s.

Whole sign-off
--------------

CI_TIMES

The 30-minute aim for CI is missed while the whole circuit runs at five corners,
because the main bench alone takes close to an hour at each corner and the
slowest corner sets the wall time.
