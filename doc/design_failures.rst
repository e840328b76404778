Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from
schematic runs at tt unless a note says otherwise. Rows that are still missed
carry their attempts as a numbered list, which signoff/pending names.

Tank and core
-------------

**Emitter node resonating near the carrier.** With 54 fF of C_T and 96 fF on
each emitter the core gave almost no negative conductance (-0.3 mS at 26 GHz,
AC probe), because the 500 pH emitter coil resonated with the emitter node
near 23 GHz. The emitter capacitance was raised until that resonance sat well
below the band.

**Tuning on the bases capped the core.** The first cut hung the varactor and
bank beside the coil, so C_T and the emitter caps were a fixed network of
about a fifth of the tank, and a common-collector Colpitts gives at most about
omega C_s / 2 a side. Band 15 barely started at tt and not at ss_cold or
lowf_hot. The varactor and bank now sit across the emitters and are the
feedback capacitance, with a C_T of 3 pF that makes them visible to the coil.

**Common-mode resonance of the emitter-tuned tank.** An AC probe with a
common-mode test current found a resonance near 30 GHz with -31 mS a side,
since the common mode sees almost no emitter capacitance. A 20 ohm rppd
between the decoupled centre tap and the coil damps the common mode and is
invisible to the differential one. The core bench counts such resonances from
1 to 200 GHz.

**Band 0 driven to 1 V a side.** With 22.6 mA in the core, band 0 swung about
1 V a side and read 1.3 GHz below its small-signal resonance, because its
tank resistance is about twice that of band 15. The tail adds a segment for
each trim section that is not parked, so the current grows from bands 0 to 3
to bands 14 and 15.

**Bank off-state capacitance and the larger varactor.** Each bank unit leaves
about half its capacitance when off, and the varactor was doubled twice for a
smaller gate swing, which pulled band 0 from 28.4 to 26.6 GHz. The fixed
emitter MIM was removed, the coil went to 38 pH and the bank units grew by
12 %.

Varactor and its bias
---------------------

**Varactor gates and bank switches past 1.6 V.** In the emitter position the
varactor gates reached 1.69 V (1.93 V during start-up) and an off bank switch
1.63 V. The bank's off nodes now sit at vddd/2 through a divider, and each
varactor coupling MIM is about half the gate's largest capacitance, so the
gate sees at most about 0.6 of the emitter swing.

**Narrow C-V after the gate swing was cut.** With less swing on the gates,
band 0 moved 0.8 GHz between 0.4 and 1.1 V and hardly at all outside. The two
gate biases are now about 0.4 V apart, made by two Vth replicas on two taps of
one level, because a step made by the replica current through a resistor was
PTAT and moved the C-V centre by 90 mV over the corners.

**Gate bias pumped by the tune bench's steps (R4-1).** The gate bias came
from 1.85 uA replicas (some 30 kohm) into 2 pF, a time constant near 0.15 us,
while the tune bench holds a point 2 to 2.5 ns. Every vtune step coupled
through the channel onto the gates and the bias node, so band 15 at tt read
vgh 1.577 V at the end of the 1.2 V hold against 1.314 V from its own
operating point, and a mean KVCO of 0.98 against 1.29 GHz/V. Every tuning
figure before this repair came partly from the bench's own steps. Each level
now comes from the source of a large pmos follower, which takes the coupled
charge, and a slow loop around the same Vth replica on the same level sets the
follower's gate, so the DC level keeps its tracking and has no vcc term. A
0.35 V step through 1 kohm settles within 2 mV in 0.54 to 0.65 ns (varbias
bench), and band 15 at 1.1 V read after the steps and from its own operating
point agree within 4 MHz at every corner (VCO fixture, schematic). The old
mirror's pmos also ran out of headroom at ss_cold (vgh moved 0.23 V/V with
vcc); the new pull-ups and a low-density replica feed read at most 0.02 V/V.

**Park gates too weak at ss_cold.** With the gate bias settled, band 14 at
ss_cold still drifted 70 MHz over the 2.5 ns of its 0.75 V hold, and the tune
bench ran bands 11 to 15 a second time. A probe showed vtune and the trims'
tune nodes, not the gate bias, still moving: with vddd at 1.08 V and the node
near mid-rail the park gate's nmos is nearly off, and a trim's tune node
(about 1 pF) followed vtune through some 2.4 kohm. Both devices of every park
gate are three times wider, and the same point settles about twice as fast.

**Bands lowered by the drawn blocks.** Extraction added about 60 fF to each
emitter (core 30, bank 15, varactor 12 fF) and 18 fF to each base, and the top
of band 0 fell to 27.84 GHz at lowf_hot and 27.89 GHz at ss_cold (tune bench,
extracted). The coil went from 38 to 36.8 pH a side, which puts the top edge
back above 28 GHz with the low edge still below 24 GHz at highf_cold.

**Tuning node too slow for the settle test.** The first settle test rejected
most points, since a 1 kohm source charged the varactor channel and a 3 kohm
gate feed relaxed the gates. The fixture drives vtune from 100 ohm (the loop
filter's shunt capacitor sits at this pin), the gate feed is 1 kohm, and the
trims' park gates are about 500 ohm.

**Bank switches unbalanced by their end diffusion.** The first extracted bank
gave the en side 2.2 to 2.4 % more capacitance to ground than the ep side
(bank_balance, every corner). Each switch had an even finger count, so both
end diffusions belonged to one terminal and that side had 5 to 10 % more
junction, and its a strap lay next to the gate bar while the b strap did not.
The switches now have odd finger counts and are gated from both ends, and the
two sides differ by 0.29 %.

Tail, buffer and prescaler
--------------------------

**Band 3 below -6 dBm at slow MOS, 85 C and low supply.** Band 3 at vtune
1.2 V gave -6.15 dBm from the whole circuit (-6.90 dBm on the schematic) at
ss MOS, 85 C and 1.425 V with wcs passives, a crossing the tune bench never
ran. With every trim parked it ran on the always-on tail device alone
(9.6 mA at tt) and sat near its start threshold. The always-on device went
from Nx=10 to Nx=12 (11.5 mA) and segment 3 from 3.8 to 1.9 mA, so bands 4 to
15 keep their current, and band 3 there now gives -4.39 dBm (-4.54 dBm on the
schematic). The cost is 0.04 to 0.06 V more on the varactor gates of bands 0
to 3 (``soa_tune``). The phase-noise estimate of bands 5 and 7 reads 0.2 to
0.6 dB worse with a tail noise 1 to 2 % lower, because its flicker corner
sits on a flat stretch of the spectrum and moved from 6.5 to 8.5 MHz.

**Tail overshoot on a supply ramp (R4-2).** The tail's gate filter sat on
ground, so on a ramp of every rail g3 started low, the loop's output pmos
started fully on, and the core ran up to 1.21 times its settled current at
highf_cold on a 1 us ramp (1.27 on 100 ns; bias bench). The filter returns to
vcc, so the pmos stays off through the ramp and the tail rises from below.
That removed what had really started the loop (rf pulling g1 into the
grounded filter), because the old start-up device fed x, where q1 took its
current. The start-up device now pulls from g1 to ground, matched to its
diode, and a copy of q1 turns it off once the loop runs. The ramp reads
1.0000 to 1.0001 at every corner.

**Tail start-up device in deep saturation.** With qo's base on x, qo sat in
deep saturation once the loop ran, and the startup bench's first time point
failed at every corner, as did the operating point of two mismatch samples in
the match bench. A 50 kohm base resistor gives qo the base current it needs
to sink the start-up branch and keeps it out of deep saturation.

**Output buffer in saturation.** The buffer gave -7 dBm at band 15 because
its base was fed through 24 kohm and the base current left the sinks 0.13 V.
A 6 kohm feed fixed the bias. The buffer later gained a common-emitter stage
ahead of the followers (output power, below).

**Tail segment shunts crowbarred the tail base.** Each segment had a pmos
from the tail base and an nmos shunt to ground on the same park bit, and both
conducted for a few ps at every edge. The shunt is now 100 kohm to the bit's
complement, and the core current moved by less than 1 % at every corner.

**Prescaler input past 1.6 V after a release.** At two crossings the input
pair of pre_input reached Vce 1.60 to 1.67 V within 0.15 ns of each release
of the freeze, because for that moment no base was high and the tail
saturated. A keep-alive device with its base at 0.48 vpre holds the emitters
up through the gap, and the prescaler bench reads no warning at the crossings
or the corners.

**Follower sinks of the prescaler past vce_max.** Each CML follower sink
carried up to 1.86 V at ff_hot. A diode-connected npn13G2 under each sink
takes one Vbe.

Benches and simulation
----------------------

**Main bench stopping on 'timestep too small'.** The main bench stopped at
logic edges at one corner or another (22 to 355 ns), whatever the integration,
solver, delays or edge rates. The cause is two breakpoints a whole number of
2 ps maximum steps apart with no other breakpoint between them: the run of
maximum steps from the first ends a few ulps short of the second (at
highf_cold, 2.6e-21 s short of the clock edge at 22 ns, 4.95 ns after the
clock's last edge), and the step left to it cannot be solved. The bridge and
cosim delays (20.29 and 100.37 ps), the logic's output ramps (50.17 ps), the
clock's edges and width (50.13 ps, 4.94913 ns), the reset ramp (51.3 ps) and
the tuning ramps (100.31 ps) are all off that grid.

**Trapezoidal frequency warping.** Trapezoidal integration at a 1 ps step
reads the VCO 0.23 % below a 0.1 ps reference, the (omega h)^2 / 12 of the
rule. Every bench but main uses that setting. The main bench runs at 2 ps
and reads about 1 % low, and it calibrates and reads its hold margin against
that same simulated VCO (Run times).

**Operating point failing at the low-supply corners.** The main bench at
lowf_hot and the tune bench at ff_hot failed their operating points with NaN
in a VBIC device's temperature limiting. A 1 Tohm shunt on every node
(rshunt = 1e12) lets every bench converge and adds 1 pS a node.

**Prescaler ratio read off its first edges.** A stage that has held its
state since the start toggles about 8 ps late the first time, which gave
ratios of 63.88 to 63.91. The bench starts the chain from state 47.

**Vector state lost between analyses.** A vector made after an analysis
belongs to that analysis's plot and is gone at the next run, so the pnoise
search lost its steps. Every search state is made before the first run.

**Cosim outputs wider than 32 bits.** ngspice's Verilator shim tests output
bits with (1 << i) on an int, so bits 32 and up came out wrong. The wrapper
has two output vectors of 25 and 19 bits.

**Second output vector bridged out of order.** The main bench's output bridge
listed its nodes in another order than its inputs, so frz and done came from
trim bits and no count meant anything. The bridge follows its inputs' order,
the cosim smoke test checks the complements, and the main bench quits unless
the lines that reach the circuit agree with the band it reads.

Model and its fit
-----------------

**Model's phase and count nodes singular at the operating point.** ngspice
evaluates OSDI devices in the operating point before a transient with neither
analysis("static") nor analysis("dc") set, so the nodes that ddt alone defines
had no DC equation. The model holds them at their start (phase 0, count 0.5)
while the time is zero.

**Model's count leaking.** The sign-off header's 1 Tohm shunt on every node
took about 0.1 % of the count rate through the small state capacitance of the
count node. The phase and count nodes integrate into 1 nF.

**Calibration bench of the model slow in its bridges.** One adc_bridge and one
dac_bridge for all the logic's lines cost ngspice time in the square of their
port count, 45 s for the 40 targets. One bridge a line took it to about 20 s.

**Model reading 0.13 % high.** The core runs of the fit first loaded the
emitters with a capacitor across them only, but the bank and the varactor
also put about 0.6 pF from each emitter to ground, which the core's
harmonics see. The fixture adds that capacitance to ground and takes half of
it off the differential load. Band 7 went from +0.13 % to +0.013 % (tt).

**Integration error counted twice in the fit.** Block capacitances read at a
1 ps trapezoidal step carry the +0.22 % of the rule, and the core runs carry
it again. The fit takes it out of the block readings analytically
(tan(x) / x with x = pi f h), which a 0.25 ps run confirmed.

**Model fit overflowing under the bank fault.** With the planted bank fault
at ff_hot, a trial step of the C-V search threw a width's logarithm so far
that math.exp overflowed, so the row gave no value at that corner and the
fault could not be judged. The widths are held between 1 mV and 10 V.

Rows still missed
-----------------

**Core margin at the wcs corners.** The tank at band 15, vtune 0.3 V, must
show a net negative conductance at least twice its loss (core bench). At
lowf_hot the loss is 13.8 mS differential (7.6 mS coil, about 3.5 mS bank
switches, the rest varactor and loads), while the core gives at most
omega C_s / 2, about 41 mS at 21 GHz, and a ratio of 2 needs 41.4 mS. Only a
lower-loss bank or varactor can move it. Start-up meets its own row there.

1. Three Nx=8 a side at 12 mA (half circuit, ideal tail, tt): 1.67.
2. Four Nx=8 a side at 15 mA, the design: 2.15 at tt, 1.50 at ss_cold, 1.14
   at lowf_hot.
3. The band-15 tail segment doubled (35.5 mA): 2.43 at tt, 1.70 at ss_cold,
   1.34 at lowf_hot. Not kept, because it raises the swing and the varactor
   gate voltage at bands 14 and 15.

**Greatest KVCO.** The greatest mean KVCO over 0.4 to 1.1 V falls on the first
band of each park group, whose varactor share is the largest, and ss_cold
adds about a quarter over ff_hot, where the least overlap and half-span
margin are set. A smaller varactor trades one row for the other.

1. Coupling MIMs of the always-on sections cut from 11.7 to 10.5 um (tune at
   ss_cold, ff_hot): 1.24 GHz/V at ss_cold, but 18 % overlap and -98 MHz of
   half-span margin at ff_hot. Not taken.
2. The lower gate bias 90 mV lower (tune at ss_cold, ff_hot, highf_cold):
   1.19 GHz/V at ss_cold, but the half-span margin fell to -22 MHz at ff_hot
   and -32 MHz at highf_cold. Not taken.

Both attempts read a gate bias that the bench pumped (R4-1 above). With the
bias repaired and the core, varactor and bank extracted, the static KVCO runs
from 1.00 to 1.30 GHz/V over every band and corner (tune bench, five corners),
a spread of 1.3, while the least half-span margin is 10 MHz at ff_hot.

3. Every varactor section a fifth smaller (widths and fingers times 0.8,
   coupling MIM sides times 0.89), extracted, tune at ss_cold, ff_hot and
   lowf_hot: greatest KVCO 1.18, 1.13 and 1.18 GHz/V, met, but half-span
   margins of -19, -58 and -55 MHz and a least overlap of 37 %. Not taken.
   A tenth smaller with the bank units 7 % smaller kept the margin near zero
   (-0.4 and -1.6 MHz at ff_hot and lowf_hot), and the greatest KVCO rose to
   1.28 and 1.32 GHz/V with the higher bands. Not taken.

A uniform cut trades the greatest KVCO against the smallest span one for one,
so the row needs the spread itself to shrink: finer park levels, which
halve the saw-tooth within each park group, or an amplitude loop that evens
the swing on which the large-signal C-V depends.

**Tuning centre of the highest band.** Every band's centre (the vtune at the
mean of its 0.3 and 1.2 V frequencies) must lie within 0.7 to 0.8 V. The
bands with the largest swing have the highest centre, and the centre follows
the swing.

1. Both Vth replicas widened from 1 to 2.2 um: 0.812 V at highf_cold, 0.708 V
   at lowf_hot, more SOA warnings. Not taken.
2. The level under the replicas made flat in temperature: every centre inside
   at highf_cold, lowf_hot and ff_hot, but the half-span margin fell to
   -55 MHz at highf_cold and the SOA count rose. Not taken.

**Output power at the wcs corners (met).** The weaker side read -11.09 dBm at
lowf_hot.

1. Input coupling MIMs from 4 to 6 um: -9.43 dBm at lowf_hot. Not taken
   alone.
2. A common-emitter npn13G2 a side ahead of the followers, fed through 19 fF,
   720 ohm loads (taken): -5.67 dBm at lowf_hot and 117.0 mW at ff_hot. With
   360 ohm loads it gave -5.29 dBm but about 120 mW at ff_hot. The stage's
   collector goes into forward Vbc, up to about 0.8 V at the largest swings
   (buffer alone), which no bench checks, since the card's vbc_max is for
   reverse bias.

**Amplitude loop, first cut (not kept).** Two AC-coupled npn detectors and a
reference device drive a sink on the tail's reference. It held 0.405 to
0.495 V a side at bands 0 to 8 at every corner, but missed at band 15
(0.377 V at ss_cold), overshot by 127 to 163 % at start-up with 4 to 8 ns of
settling, and drove the varactor gates to 1.98 V. The open fix is to start
each band near its own current (feed-forward from the park bits) and let a
loop trim only the rest.
