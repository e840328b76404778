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
calibration. The main bench then ran trapezoidal integration with reltol 1e-3,
about 5 s per ns over the whole run at tt; it now runs Gear of order 2 at the
same tolerance, about 4.5 s per ns (see the note on the main bench stopping). The count of 100 MHz per count is far coarser than the
frequency error of the looser tolerance.

Varactor gate settling after a vtune step
-----------------------------------------

The varactor gates were fed through 40 kohm, so after a vtune step the gates
relaxed with a time constant near 9 ns and the frequency drifted meanwhile.
The feed is now 1.5 kohm (see the tuning-node note below).

Trapezoidal integration stopping on 'timestep too small'
--------------------------------------------------------

Trapezoidal integration at reltol 1e-3 runs the oscillator in a quarter of
the time of Gear at 1e-4. A later check against 0.1 ps references (below)
shows that it reads 0.23 % low at a 1 ps step. It
stopped twice on 'timestep too small', once at the enable breakpoint of the
fixture (ss_cold, band 3) and once at the last time point of a tune run (tt,
band 2). The enable edge of the tune and match benches was moved past the end of
the run and the tune run now ends 50 ps after its last window. The main bench
still stops this way at 240 ns at ss_cold and at lowf_hot (a clock edge during
the fourth window), so the calibration at those two corners has no figure yet
(pending). Gear, which does not stop there, would take about 80 minutes a corner
and read the frequency 0.6 % low at the same tolerance.

Tuning on the bases capped the core
-----------------------------------

The first cut hung the varactor and bank on the bases, beside the coil. Its
feedback capacitors (C_T 294 fF, 600 fF on each emitter) were then a fixed
network, about a fifth of the tank at band 15, and a common-collector Colpitts
gives at most about omega C_s / 2 of negative conductance per side. Band 15
barely started at tt and not at ss_cold or lowf_hot. The varactor and the
bank now sit across the emitters, so they are the feedback capacitance
(see the band plan).

Common-mode resonance of the emitter-tuned tank
-----------------------------------------------

With the tuning across the emitters, the common mode sees almost no emitter
capacitance, and an AC probe with a common-mode test current found a
resonance near 30 GHz with -31 mS a side (band 15, vtune 0.3 V, tuning node on
an ideal source). The coil's centre tap is a virtual ground for the
differential mode only, so a 20 ohm rppd between the decoupled tap and the
coil damps the common mode and leaves the oscillation alone. The core bench
now counts common-mode resonances with negative conductance from 1 to 200 GHz.

Band 0 driven to 1 V a side
---------------------------

With 22.6 mA in the core, band 0 swung 4.1 V peak to peak across the tank,
about 1 V a side, and read 1.3 GHz below its small-signal resonance. The tank's
parallel resistance at band 0 is about twice that at band 15 (5.0 against
11.2 mS of loss at tt), while band 15 needs the full current for its margin.
The tail now adds a segment for each trim section that is not parked, from
9.6 mA at bands 0 to 3 to 29.8 mA at bands 14 and 15.

Tail segment shunts crowbarred the tail base
--------------------------------------------

Each tail segment had a pmos from the tail base and an nmos shunt to ground,
both gated by the park bit. Through a 50 ps edge of that bit both conduct for a
few picoseconds, so every park change pulled the always-on tail device's base
down with it. The shunt is now a 100 kohm rppd to the bit's complement, which
holds a parked segment's base at ground and feeds the tail base 1 to 4 uA while
the segment runs. The core current moved by less than 1 % at every corner
(bias bench, 30.04 mA at tt and 26.57 mA at ss_cold against 29.83 and 26.50),
and the tail has four fewer PSP devices to evaluate.

Prescaler input past 1.6 V after a release
------------------------------------------

At two crossings of the corners (ss MOS at 0 C and 1.575 V with wcs passives,
and tt with wcs passives) the input pair of pre_input passed the npn13G2's
Vce limit, 1.60 to 1.67 V, within 0.15 ns of each release of the freeze. At a
release frzp is switched down in about 50 ps while frzn, and the pair's bases
behind their 1.6 kohm bias, rise passively over about 150 ps. For that moment
no base is high, the emitters fell to 0.22 V, the tail device saturated, and
with its current gone the load's common node rose from 1.72 to 1.90 V. A
keep-alive device with its base at 0.48 vpre, between the running bases and the
frozen frzp, now holds the emitters up through the gap and carries the tail
into the common load node, so the loads see no step. The prescaler bench reads
0 warnings at both crossings and at the five corners, with the same freeze slip
as before. A MIM kick from the local inverter onto frzn was tried first; it cut
the warnings to 3 but rose again with a larger cap (4 and 10) and changed the
slip.

Varactor gates and bank switches past 1.6 V
-------------------------------------------

In the emitter position the tuning devices see the emitter swing, 0.54 V a
side at band 0 in that run. The varactor gates reached 1.69 V against the
lv gate-to-bulk limit of 1.6 V (1.93 V during start-up), and an off bank
switch reached 1.63 V between its gate (0 V) and its node (vddd plus the
swing). The bank's off nodes now sit at vddd/2 through a divider, and each
varactor coupling MIM is about half the gate's largest capacitance, so the
gate sees at most about 0.6 of the emitter swing.

Narrow C-V after the gate swing was cut
---------------------------------------

With less swing on the gates the large-signal C-V no longer spread over the
window: band 0 moved 0.8 GHz between 0.4 and 1.1 V and hardly at all outside,
which put KVCO at 1.28 GHz/V. The two gate biases are now 0.4 V apart. A step
made by the replica current through a resistor is PTAT and moved the
small-signal centre by 90 mV between ss_cold and ff_hot, so the two levels
are now two replicas on two taps of one level, and the small-signal centre
stays within 11 mV at tt, ss_cold and ff_hot (varbias bench). The level was
meant to be flat in temperature; a later hand estimate puts it at about
-0.55 mV/K (second attempt on the tuning centre, below).

Tuning node too slow for the settle test
----------------------------------------

The tune bench's first settle test rejected most points after a vtune step:
the frequency still moved 43 to 109 MHz across the read window. The 1 kohm
source charged about 0.5 pF of varactor channel, and the 3 kohm gate bias
relaxed the gates. The fixture now drives vtune from 100 ohm (a loop filter
puts its shunt capacitor at this pin), and the gate bias is 1.5 kohm, at the
cost of about 4 % of the tank's Q.

Fixed capacitance of the larger varactor
----------------------------------------

Doubling the varactor twice for the smaller gate swing pulled every band down
by about 1.8 GHz (band 0 from 28.4 to 26.6 GHz at tt). The fixed emitter MIM
was removed, the coil went from 41.5 to 38 pH and the bank units grew by 12 %.

Trapezoidal frequency warping
-----------------------------

At band 6, 0.75 V, tt, one settled point read 26.031 GHz with the benches'
integration (trapezoidal, reltol 1e-3, 1 ps step), 26.091 GHz with
trapezoidal at reltol 1e-4 and 0.1 ps, and 26.088 GHz with Gear at the same
fine settings. The 0.23 % is the warping of the trapezoidal rule,
(omega h)^2 / 12 at a 1 ps step. Every bench but main uses the same setting,
and absolute frequencies of the schematic read about 60 MHz low there. The
main bench runs trapezoidal at 2 ps, which reads the VCO about 1 % low at
29.5 GHz (Run times, attempts on the budget), so it calibrates and reads its
hold margin against a VCO some 0.6 % lower than the band table's; its figures
are consistent within the bench.

Follower sinks of the prescaler past vce_max
--------------------------------------------

Each CML follower sink carried the whole drop from its output to ground, up to
1.86 V at ff_hot against the card's 1.6 V. A diode-connected npn13G2 under each
sink takes one Vbe, and the sinks keep about 0.35 V at ss_cold.

Prescaler ratio read off its first edges
----------------------------------------

Starting the chain near a div64 edge gave ratios of 63.88 to 63.91: a stage
that has held its state since the start toggles about 8 ps late the first
time, and the first edge of the div64 converter about 2 ps late. The bench now
starts the chain from state 47, so every stage toggles once before the first
measured edge.

Vector state lost between analyses
----------------------------------

In ngspice's control language, a vector made after an analysis belongs to
that analysis's plot and is gone once the next analysis runs, so the pnoise
search lost its vtune steps. Every search state is now made before the first
run.

Core margin at the wcs corners (three attempts)
-----------------------------------------------

The project row asks the tank at band 15, vtune 0.3 V, to show a net negative
conductance at least twice its loss with the core off. All figures are from
the core bench (AC probe) unless noted.

1. Three Nx=8 a side at 12 mA (AC probe of the half circuit with an ideal
   tail, tt): 18.3 mS against 10.95 mS of loss, 1.67.
2. Four Nx=8 a side at 15 mA (band 15), the present design: 2.15 at tt, 2.54 at
   ff_hot, 3.29 at highf_cold, 1.50 at ss_cold and 1.14 at lowf_hot.
3. The band-15 segment of the tail doubled (35.5 mA at tt): 2.43 at tt, 1.70
   at ss_cold, 1.34 at lowf_hot. Not kept, since it raises the swing and the
   varactor gate voltage at bands 14 and 15.

At lowf_hot the loss with the core off is 13.8 mS differential: 7.6 mS from
the coil, about 3.5 mS from the bank switches (tripling their width takes off
2.7 mS but lowers the bank's on/off ratio below what the coverage needs), 0.3
mS from the varactor's gate bias, the rest from the varactor channel and the
loads. The core can give at most omega C_s / 2 a side, about 41 mS
differential at 21 GHz, and a net ratio of 2 needs three times the loss, 41.4
mS. The row is therefore out of reach at this loss whatever the current, and
only a lower-loss bank or varactor can move it. Start-up itself meets its row
at ss_cold (1.39 ns at band 15 from seeded noise, startup bench).

Amplitude loop, first cut
-------------------------

The tank swing is the tail current times the tank's parallel resistance, and
both fall at the wcs corners: the swing at the tune points ran from 0.21 V a
side (lowf_hot) to 0.86 V (highf_cold). A first amplitude loop was built and
run at all five corners in its own bench, and not kept:

- Two AC-coupled npn detectors share an emitter node with a reference device
  whose base sits a share of a Vbe above them, and the reference device's
  collector drives a sink on the tail's reference (an 8:1 mirror fed by 5 mA).
- It held 0.405 to 0.495 V a side at bands 0 to 8 at every corner, and started
  within 1 ns.
- It missed at band 15 (0.377 V at ss_cold), and it overshot by 127 to 163 %
  at start-up with 4 to 8 ns of settling, which drove the varactor gates to
  1.98 V and is too slow for the tune bench's settled readings.
- Without a dominant pole it pulsed the swing between 0.2 and 0.9 V every
  0.6 ns. With a 32:1 mirror it rang at 2.5 GHz, and an 8:1 mirror with 5 mA
  of reference current cured that.

The open fix is to start each band near its own current (feed-forward from the
park bits) and let the loop trim only the rest.

Main bench stopping at a logic edge
-----------------------------------

The main bench stopped on 'timestep too small' at 275.15 ns, at tt and at
ss_cold, in a tail device: the end of a logic output ramp (a reference edge at
275 ns, 100 ps of cosim delay and 50 ps of bridge rise). Softening the tail
segments' turn-on (a MIM on each segment base, or 40 kohm in front of its
gates) and the kit's five-terminal npn with its thermal node grounded for the
segments did not move it. The MIMs also slowed start-up past 6 ns at ss_cold,
and were removed. Part of the first stop came from the cosim outputs above bit
31 (the shim note above); with those fixed, the CI run stopped at 240 ns at
tt, ss_cold and lowf_hot (a falling edge of the reference) and at 285.2 and
295.2 ns at ff_hot and highf_cold (the end of a logic output ramp). Tried at
tt, each to the stop:

- trapezoidal with xmu = 0.45: stops at 275.15 ns;
- 100 ps edges on the logic's bridges: stops at 275.15 ns;
- a reference made by a B-source (tanh of a sine, no breakpoints): stops at
  275.14 ns, the end of a bridge ramp;
- the same with itl4 = 100 at all five corners: stops at 275.1 ns (tt, ss_cold)
  and 285.1 ns (ff_hot, highf_cold); lowf_hot failed its operating point.

Those runs also had the second output vector out of order (see the note on
it below), so every transition they stopped at was one the logic never meant.
With the vector in order the trapezoidal runs at tt still stopped, at 285.15 ns
(the end of a bank line's edge) and, with 200 ohm between the logic and every
line, at 355.15 ns (done and frz). Tried next, each to the stop at tt:

- the npn13G2 of the tail segments without self-heating (selft = 0): stops at
  355.15 ns;
- every npn13G2 of the tail and the core without self-heating: stops at
  355.15 ns;
- trapezoidal with xmu = 0.4: stops at 275.15 ns (frz rising);
- the same circuit with the logic replaced by stepped sources, with and without
  the input bridges on the prescaler's outputs, and with a digital source
  through the same output bridge: 16 band and freeze steps in 40 ns, no stop;
- Gear integration of order 2 at the same 1 ps step: runs to the end, picks
  band 7 with a 211 MHz hold margin, in 33 minutes against the 26 to 32 of the
  trapezoidal runs to their stops.

The main bench now integrates with Gear order 2. In the VCO fixture at band 15
and a 1 ps step, Gear reads the VCO about 0.45 % lower than trapezoidal (0.60 %
below a 0.25 ps reference against 0.15 %), so the counts and the picked band's
edges that the main bench reports may carry a bias of that order; the tune
bench keeps trapezoidal integration.

In the sign-off run of b1a6db2 the Gear runs calibrated at tt (band 7, 180
MHz), ff_hot (band 10, 315 MHz) and highf_cold (band 11, 348 MHz), and stopped
the same way at the two low-supply corners, ss_cold (295.15 ns) and lowf_hot
(285.15 ns), in the always-on tail device. Tried at ss_cold, each to the stop:

- 230 ps of cosim delay instead of 100 ps: stops at 295.28 ns, the end of the
  later bridge ramp;
- 100 ps of delay in the bridges into the logic instead of 20 ps: stops at
  335.23 ns.

The stop follows the end of the output bridges' ramps wherever the delays put
it, while stepped sources and a digital source through the same bridge run
clean, so the cause lies in how the cosim's events meet the analog steps.

Four more attempts were run to the stop on 2026-12-23, each a full main bench:

- Sparse 1.3 in place of KLU at ss_cold: stops at the same 295.15 ns, so the
  static pivoting of KLU is not the cause;
- the tail segments' crowbar removed (see the note on the tail segment shunts)
  and the timeline started 13 ns earlier: stops at 282.15 ns at ss_cold and
  262.15 ns at lowf_hot, the freeze release of the fifth trial and the freeze of
  the fourth;
- with the prescaler input's keep-alive as well (see the note on the prescaler
  input): both corners stop at 282.15 ns, the freeze release of the fifth trial;
- the coil's centre tap raised from 10/11 to 20/21 of vcc, which gives the tail
  device about 60 mV more Vce (0.25 V at ss_cold with the core off, the least of
  the five corners): stops at 282.15 ns at ss_cold, so the tail's headroom is
  not the cause either, and the tap stays at 10/11.

In each the time step falls to 1.25e-24 s at the end of a bridge ramp, with
Newton failing in the always-on tail device at any step size, which points at
the exchange between the cosim and the analog solution at that instant rather
than at the circuit.

In the CI runs of 898401e and 0400b01 (the same cells and decks), with the
keep-alive and the trimmed bank units, the tt run stopped the same way at
282.15 ns (in the output buffer's follower),
while the same bench without the keep-alive had calibrated at tt (band 8, 322
MHz, 78.8 mW). ff_hot and highf_cold calibrated (279 and 403 MHz). The freeze
release of the fifth trial is where the keep-alive acts, so it moves the
exchange at that instant; the keep-alive stays because it mends a real
overstress at the crossings. calibrates_typical, power and calibrates stay
open (pending).

The cause was found on 2026-12-23 in a run of the tt bench that wrote its last
300 time points. The step before the stop ended at 282.15049999999975 ns, with
every logic line still at its old level, and the next step could not be taken
at any size. The clock's input event had landed at 282.0505 ns, and from there
the bench took 100 steps of exactly the 1 ps maximum. The cosim's output event
sat 100 ps after the input event, so the hundredth step ended about 2.5e-22 s
short of it, after a hundred roundings. ngspice then takes a step of exactly
the distance to the temporary breakpoint of the event, and at 2.5e-22 s the
capacitors' companion conductances swamp the matrix, so Newton cannot converge
and the step is cut until it falls below the minimum. Every delay tried before
(20, 50, 100 and 230 ps, in the bridges and the cosim) was a whole number of
maximum steps, which is why moving them only moved the stop, and why it struck
at some edges and not others (the sign of the rounding decides).

The bridge delays are now 20.29 ps and the cosim delay 100.37 ps, off the
1 ps grid. With them and ngspice's default trtol for the XSPICE devices (below),
the main bench calibrated at tt (band 8, 371 MHz, 79.0 mW), ss_cold (band 5, 284
MHz), lowf_hot (band 5, 342 MHz) and ff_hot (band 10, 279 MHz) in `signoff sim`
runs of the bench on 2026-12-23 (schematic), and at highf_cold (band 11, 333
MHz). The same decks with trapezoidal integration also calibrated at tt (band
8, 377 MHz) and ss_cold (band 6, 313 MHz), with the same number of Newton
iterations as Gear. The bench kept Gear at first, and later moved to
trapezoidal at a 2 ps step, with the delays still off its grid (Run times,
attempts on the budget).

Tuning centre of the highest band
---------------------------------

Every band's centre (the vtune at which it reaches the mean of its 0.3 and 1.2 V
frequencies) must lie within 0.7 to 0.8 V. At tt the centres spread from 0.761
to 0.802 V across the bands, and over the corners from 0.735 V (lowf_hot) to
0.825 V (highf_cold), 90 mV of the 100 mV window. The bands with the largest
swing have the highest centre.

Attempt 1 (2026-12-23, tune bench at three corners, schematic): both Vth
replicas of the gate bias widened from 1 to 2.2 um, which lowers their
overdrive and with it both gate biases. The centres fell by 13 mV at
highf_cold (0.812 V, still above 0.8) and by 27 mV at lowf_hot (0.708 V, 8 mV
from the lower limit), since the overdrive's shift grows with temperature. The
SOA count rose at highf_cold (44 warnings against 36 in the CI run of 0400b01),
and the tune bench's operating point failed at ff_hot. The replicas went back
to 1 um. The cause given at the time, an overdrive shift that grows with
temperature, is wrong: attempt 2 repeated the change on the varbias bench and
found the gate shift flat (-43 mV at highf_cold, -44 mV at lowf_hot).

Attempt 2 (2026-12-23, varbias at all five corners and tune at highf_cold,
lowf_hot and ff_hot, schematic, in a separate tree that was not committed):
what differs between corners is how far a centre moves for a given gate
shift, about 0.3 of it at highf_cold and 0.6 at lowf_hot, so no shift that is
flat in temperature can meet both. The level under the replicas was not flat
either (about -0.55 mV/K by hand). It was made flat: the level became a tap
160 um of rppd below the Vbe-plus-PTAT node, xrptat went from 11.5 to 10 um,
and the divider xrdrop/xrtrim from 86/85 to 240/150 um, so the replica currents
add a PTAT drop across it. Both gates fell by about 100 mV at 0 C and 45 to
53 mV at 85 C, as the hand estimate said. Every centre came inside the window
at the three corners run (highf_cold 0.709 to 0.799 V, lowf_hot 0.707 to
0.773 V, ff_hot 0.745 to 0.790 V), and the ff_hot operating point converged.
Not taken: bands 0 to 3, whose swing is smallest, moved more than twice as far
as bands 11 to 15, and their curves went flat above 1.1 V, so the half-span
margin fell to -55 MHz at highf_cold and -4 MHz at ff_hot, the least overlap to
30.6 %, and the SOA count at highf_cold rose from 36 to 48 (32 of them npn
warnings in the first picoseconds after the start kick). tt and ss_cold were
not run. The centre of a band follows its swing, so the spread across bands
needs an even swing (the amplitude loop), not a shift of the gate bias.

KVCO of the first band of a park group
--------------------------------------

The greatest mean KVCO is 1.41 GHz/V at ss_cold against at most 1.2. It falls
on the first band of each park group (bands 0, 4, 8, 11), whose varactor share
of the tank is the largest, and ss_cold adds about a quarter over ff_hot. The
least overlap and the half-span margin are set at ff_hot, where the spans are
smallest, so a smaller varactor trades one row for the other.

Attempt 1 (2026-12-23, tune bench at ss_cold and ff_hot, schematic, in a
separate tree that was not committed): the coupling MIMs of the always-on
sections cut from 11.7 to 10.5 um a side. At ss_cold the greatest KVCO fell to
1.24 GHz/V (overlap 36 %, half-span margin 7.7 MHz). At ff_hot the least
overlap fell to 18 % and the half-span margin to -98 MHz, because the cut takes
span from bands 0 to 3, whose span the always-on sections alone set. Not
taken. The spread that has to go is the saw-tooth within each park group
(about 1.2 to 1 at every corner), which needs finer parking, not a smaller
varactor.

Attempt 2 (2026-12-23, varbias and core at ss_cold, ff_hot and tt, tune at
ss_cold, ff_hot and highf_cold, schematic, in a separate tree that was not
committed): the lower gate bias was moved down to spread the large-signal C-V
over the tuning range. 17 um of the divider went from below the tap to above
it (xrdrop 103 um, xrtrim 68 um, the same 171 um in all, so vgh stayed put),
which lowered vgl by 93 mV at ss_cold and 89 mV at ff_hot and put the two
biases about 0.5 V apart. At ss_cold the greatest KVCO fell from 1.41 to
1.19 GHz/V (band 4) with a half-span margin of 47 MHz, but the centres rose by
about 30 mV to 0.810 V. At ff_hot the half-span margin fell to -22 MHz and at
highf_cold to -32 MHz: with the lower section's C-V pushed below 0.3 V every
band loses about 4 to 6 % of its span, most of it from the lower half, which
already sets the margin at those corners. A first try with vgl 190 mV lower
gave 0.98 GHz/V at ss_cold with a half-span margin of -107 MHz and centres up
to 0.86 V. Not taken. The lower tap alone cannot meet both rows, because
KVCO needs about 85 mV of shift at ss_cold and the ff_hot margin is lost at
any shift. tt and lowf_hot were not run with tune, nor was the main bench.

Output power at the wcs corners
-------------------------------

Attempt 1 (2026-12-23, tune bench at lowf_hot and ss_cold, schematic, in a
separate tree that was not committed): the buffer's input coupling MIMs grown
from 4 to 6 um a side, so that more of the tank swing reaches the follower's
base. The weaker side rose from -11.09 to -9.43 dBm at lowf_hot and from -8.3
to -6.76 dBm at ss_cold, still short of -6 dBm. The extra load cost 40 MHz at
the top of band 0 at lowf_hot (28.82 GHz) and lowered the smallest tank swing
from 0.205 to 0.201 V. Not taken alone: the tank swing of the last band of a
park group has to rise (the amplitude loop), and larger coupling then adds
margin on top.

Attempt 2, taken (2026-12-23, schematic): a single transistor fed from the
tank through the roughly 10 fF the tank can afford gives about
omega_T C_in v_in of output current, 2 to 3 mA from 0.21 V against the
3.17 mA peak that -6 dBm into 50 ohm needs, so the buffer needs voltage gain
ahead of the followers. A tailed pair does not fit under 1.425 V (its tail
sat at 0.14 to 0.19 V), so each side got a common-emitter npn13G2 (Nx=1,
grounded emitter) fed from the tank through 19 fF and biased from a diode
replica through 4.2 kohm; its collector drives the other side's follower
through 97 fF. With 360 ohm loads and about 1.6 mA a side (tune bench at
lowf_hot, ss_cold, highf_cold and ff_hot) the weaker side was -5.29, -4.42,
-1.15 and -0.99 dBm, but the buffer drew about 6.5 mA more at ff_hot, which
put the whole circuit near 120 mW there. The loads were doubled to 720 ohm and
the replica's feed lengthened from 1.2 to 3 um (about 0.65 mA a side at tt):
-5.67 dBm at lowf_hot and -4.53 dBm at ss_cold (tune bench), and 117.0 mW at
ff_hot in the main bench, which still picked band 10 with a hold margin of
288 MHz. The smallest tank swing fell from 0.207 to 0.193 V at lowf_hot,
because the stage's base resistance and Miller capacitance load the tank
about 0.3 mS a side. At the trough of its collector swing the stage goes into
forward Vbc, up to about 0.8 V at the largest swings (buffer alone, ideal
drive); no bench checks forward Vbc, since the card's vbc_max is for reverse
bias only. The bias of the stage follows vcc through its feed resistor, unlike
the follower sinks, which are mirrored from a peaking source.

Output vectors of the cosim wider than 32 bits
----------------------------------------------

With the complements of the bank and park bits added, the logic's output vector
grew to 44 bits, and the smoke test read band 3 where the bank lines said 7.
ngspice's Verilator shim tests each output bit with (1 << i) on an int, so bits
32 and up (the band and bank_on[14:7]) came out wrong. The wrapper now has two
output vectors of 25 and 19 bits, and the smoke test checks that the band bits
agree with the bank lines.

Second output vector bridged out of order in the main bench
-----------------------------------------------------------

After the logic's outputs were split into two vectors, the main bench's output
bridge listed its nodes in another order than its inputs: the trim bits went to
bank_off[14:11], and frz and done came from trim_tune[1:0]. Every main run since
then froze the prescaler and read done by the park code of the band under
trial, so its counts meant nothing, and the runs stopped on 'timestep too
small' before any done. A run of the logic alone in ngspice, against Icarus on
the same stimulus, showed frz rising with band[2]. The bridge now lists its
outputs in the order of its inputs, the cosim smoke test bridges the second
vector and checks that it holds the complements of the first, and the main
bench quits unless the bank and park lines that reach the circuit agree with
the band it reads.

Operating point failing at the low-supply corners
-------------------------------------------------

In the CI run of b9b3aa2 the main bench's operating point failed at lowf_hot,
and the tune bench's at ff_hot in bands 14 and 15; gmin and source stepping both
failed after a VBIC device's temperature limiting received NaN, with singular
matrices at internal collector nodes. The failed tune bands then ran their
second attempt without end, because the retry counter was a string that the
failed run left unchanged. A 1 Tohm shunt on every node (rshunt = 1e12, in the
options of every deck) lets every band at all five corners and the main bench
at all five corners find their operating points; it adds 1 pS a node, far below
any conductance of the tank. The tune bench's two attempts are now a loop over
the two hold lengths, so a band that fails runs twice at most and prints
tune_missing, which the post step rejects.
