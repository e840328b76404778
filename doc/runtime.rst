Run times
=========

Every ngspice run uses one thread. The figures below are from this machine
(8 cores) and name the run they come from.

Main bench
----------

The main bench simulates 389 ns of the whole circuit: about 150 npn13G2, 100
sg13_lv devices, the 16-band tank and the logic in d_cosim. Trapezoidal
integration at reltol 1e-3 takes about 5 s of CPU per simulated ns at tt
over the whole run; Gear at reltol 1e-4 took 25 s per ns over the first 3 ns, which is why the main bench sets its own
options (see the design failure notes).

At ss_cold the main bench stopped on 'timestep too small' at 240 ns after
1110 s of CPU in the CI run below, which puts a whole ss_cold run near 1800 s,
like tt.

Whole sign-off
--------------

The CI run of ``.ci/run`` on a clean clone on 2026-12-22 took 57 minutes of
wall time on 8 cores, of which sign-off took 3259 s for its spec check and
154 s for the planted faults. In that run the main bench took 1925 s of CPU at
tt, 2916 s at ff_hot and 3258 s at highf_cold; at ss_cold and lowf_hot it
stopped at 240 ns (pending).

The 30-minute aim for CI is missed while the whole circuit runs at five corners,
because the main bench alone takes 32 to 54 minutes a corner and the slowest
corner sets the wall time.
