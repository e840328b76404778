waltz-tank datasheet
====================

waltz-tank is a differential Colpitts VCO for 24 to 28 GHz in IHP SG13G2, made
for the clock PLL of an optical-link transceiver. It comes with a CML
divide-by-64 prescaler and a small calibration FSM. At power-up the FSM counts
the VCO against the 100 MHz reference and picks one of 16 coarse bands, so
that the PLL can lock with the tuning voltage in the middle of its window on
every die and at every corner. A behavioural Verilog-A model with the same
pins lets a PLL designer simulate the loop without the transistors.

Every figure below names the run that made it and says where it comes from:
the extracted layout (the core, the varactor and the bank are drawn and
extracted, the other blocks are simulated from their schematics), the
schematic alone, or the model.

How it works
------------

A common-collector npn13G2 pair drives a lumped coil of 36.8 pH a side
(Q 15 at 26 GHz) through a 3 pF base-emitter MIM. The tuning sits in the
Colpitts feedback, across the two emitters: a 15-unit MIM bank, switched by
thermometer code, and an inversion-mode MOS varactor of five sections, four
of which are parked on a fixed level in the lower bands so that the KVCO
stays near 1 GHz/V across the range. The tail current steps up with the band
(from 11.5 mA in band 0 to 30 mA in band 15 at tt, bias bench on the
schematic, CI run of 173910f), because the tank's loss grows as the bank
switches in. An output buffer drives 50 ohm on each side.

::

   vcc 1.5 V                                    vpre 2.5 V                 vddd 1.2 V
      |                                              |                          |
    coil_tank -- bp/bn --+---- pre_input -- cml_div2 x6 -- cml2cmos x4 --> div64, res[2:0]
      |            vco_core (C_T 3 pF)      ^ frz                             |
      |                 | ep/en          cmos2cml <-- frz ------ waltz_cal (FSM) <-- clk_ref
      |      varactor, cap_bank <-- bank_on/off[14:0], park/parkb[3:0] ---/   target, long, start
      |      (var_bias)   ^ vtune
    vco_tail -- coil_emit (500 pH)
      ^ en, park/parkb[3:0]
    out_buffer --> outp/outn --> 50 ohm each side

Ports
-----

The analog macro (``waltz_tank`` in cells/waltz_tank.spice, and
``waltz_tank_model`` with the same pins):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vcc
     - supply
     - 1.5 V for the core, tail, gate bias and buffer
   * - vpre
     - supply
     - 2.5 V for the prescaler
   * - vddd
     - supply
     - 1.2 V for the converters and the logic levels
   * - en
     - input
     - enables the tail (vddd levels)
   * - vtune
     - input
     - tuning voltage, 0.3 to 1.2 V, from the loop filter
   * - bank_on[14:0], bank_off[14:0]
     - input
     - bank code in both polarities: bank_on[i] is high for i below the band
   * - park[3:0], parkb[3:0]
     - input
     - park bits of the four trim sections, in both polarities
   * - frz
     - input
     - freezes the prescaler while high
   * - outp, outn
     - output
     - VCO output, AC-coupled, into 50 ohm each side
   * - div64
     - output
     - VCO / 64, CMOS levels; the top bit of the residue
   * - res[2:0]
     - output
     - the lower residue bits, CMOS levels
   * - gnd
     - supply
     - ground

The FSM (``waltz_cal`` in rtl/waltz_cal.sv) drives the bank, park and frz
pins and reads div64 and res:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 100 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a calibration (synchronised inside)
   * - long
     - input
     - 1 selects 80 ns counts, 0 selects 40 ns counts
   * - target[10:0]
     - input
     - the expected count of one window in VCO/4 periods (f x window / 4)
   * - div64, res[3:0]
     - input
     - the prescaler's state; res[3] is div64
   * - band[3:0]
     - output
     - the band picked (8 while idle)
   * - bank_on[14:0], bank_off[14:0], trim_park[3:0], trim_tune[3:0]
     - output
     - the decoded band, in both polarities
   * - frz
     - output
     - freezes the prescaler between windows
   * - done
     - output
     - high once the band is picked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vcc
     - 1.425 to 1.575 V
   * - vpre
     - 2.375 to 2.625 V
   * - vddd
     - 1.08 to 1.32 V
   * - Junction temperature
     - 0 to 85 C
   * - Process
     - tt, ss and ff MOS with typical, best and worst resistors, MIMs and HBTs
   * - Reference
     - 100 MHz
   * - Load
     - 50 ohm on each output

The five sign-off corners are tt (1.5 V, 27 C), ss_cold (ss, 0 C, low
supplies, worst-case passives), ff_hot (ff, 85 C, high supplies, best-case
passives), lowf_hot (ff, 85 C, low supplies, worst-case passives, the lowest
frequencies) and highf_cold (ss, 0 C, high supplies, best-case passives, the
highest frequencies).

Band plan
---------

Band code c switches bank units 0 to c - 1 in, so band 0 is the highest and
band 15 the lowest. Adjacent bands are about 0.39 GHz apart and each spans
about 0.9 GHz over 0.3 to 1.2 V (band table at tt), so neighbours overlap by
about half a span.
The trim sections are parked in groups: all four in bands 0 to 3, three in
bands 4 to 7, two in bands 8 to 10, one in bands 11 to 13 and none in bands
14 and 15. Each group's first band has the greatest KVCO. The band plan and
the reasons for its numbers are in doc/band_plan.rst, and the band table at
every corner in doc/band_table.rst.

.. image:: plot_tuning.png

.. image:: plot_kvco.png

Calibration
-----------

After reset the FSM holds band 8 with the prescaler frozen. A rising edge on
start (synchronised by two flip-flops) begins a calibration:

1. The FSM takes a snapshot of the frozen prescaler, {wraps, res}, where wraps
   is a 6-bit counter of div64's falling edges.
2. It releases frz for 4 reference cycles (40 ns) or, with long, 8 (80 ns),
   then freezes the prescaler again and, one cycle later, takes the next
   snapshot. The difference of the two is the count of VCO/4 periods in the
   window, 260 at 26.0 GHz with 40 ns counts.
3. Four trials of a successive approximation find k, the highest band whose
   count reaches the target. A fifth trial counts whichever of k and k + 1
   has no count yet, and the FSM keeps the band whose count is nearer the
   target.
4. done goes high and the prescaler runs free.

A trial takes six reference cycles, so a calibration takes 30 cycles (300 ns)
with 40 ns counts and 50 cycles (500 ns) with 80 ns counts, after about 40 ns
of start-up.

An example at tt with 40 ns counts and target 260, worked with the
frequencies at 0.75 V of the band table (tune bench, extracted tank, CI run
of 173910f; the main bench at tt picks the same band in that run):

.. list-table::
   :header-rows: 1

   * - Trial
     - Band counted
     - Frequency (GHz)
     - Count
     - Result
   * - 1
     - 8
     - 25.78
     - 257
     - below the target, so k is under 8
   * - 2
     - 4
     - 27.23
     - 272
     - passes, k is at least 4
   * - 3
     - 6
     - 26.43
     - 264
     - passes, k is at least 6
   * - 4
     - 7
     - 26.03
     - 260
     - passes, so k = 7
   * - 5
     - 8
     - 25.78
     - 257
     - the count of k + 1
   * - pick
     - 7
     -
     -
     - 260 is nearer 260 than 257

Band 7 then holds 26.0 GHz between 0.3 and 1.2 V with the margin given under
Results. The main bench integrates at a 2 ps step, which reads the VCO about
1 % low, so these band edges and margins are those of that simulated VCO. The
band table's edges are closer to the circuit's.

.. image:: plot_calibration.png

Results
-------

From the CI run of commit 173910f (clean clone, empty HOME). Worst is the worst
value over the five corners, at the corner named; the source says what was simulated.
The calibration's hold margin comes from the main bench. The main bench
integrates at a 2 ps step, which reads the VCO about 1 % low, so these band
edges and margins are those of that simulated VCO. The band table's edges are
closer to the circuit's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Status
     - Source
   * - Calibration at every corner, hold margin of the band picked
     - at least 0
     - 229.51 MHz
     - tt
     - met
     - extracted core, varactor and bank
   * - Power while calibrating (tt)
     - at most 120
     - 82.19 mW
     - tt
     - met
     - extracted core, varactor and bank
   * - Lowest frequency reached
     - at most 24
     - 23.75 GHz
     - highf_cold
     - met
     - extracted
   * - Highest frequency reached
     - at least 28
     - 28.196 GHz
     - lowf_hot
     - met
     - extracted
   * - Least overlap of adjacent bands
     - at least 30
     - 49.644 %
     - ss_cold
     - met
     - extracted
   * - Least mean KVCO, 0.4 to 1.1 V
     - at least 0.5
     - 1.0263 GHz/V
     - highf_cold
     - met
     - extracted
   * - Greatest mean KVCO, 0.4 to 1.1 V
     - at most 1.2
     - 1.3801 GHz/V
     - ss_cold
     - missed
     - extracted
   * - Output into 50 ohm, weaker side
     - at least -6
     - -4.3598 dBm
     - lowf_hot
     - met
     - extracted
   * - Phase noise at 10 MHz (Leeson estimate)
     - at most -110
     - -118.99 dBc/Hz
     - lowf_hot
     - met
     - extracted tank, estimate
   * - Start-up to 90 % of the final amplitude, band 15 (lowest)
     - at most 3
     - 1.3535 ns
     - lowf_hot
     - met
     - extracted
   * - Mismatch: band nearest 26 GHz holds it
     - at least 0
     - 280.02 MHz
     - tt sample 10
     - met
     - extracted, 20 samples at tt
   * - Model: targets landed with 80 ns counts
     - at least 40
     - 40 targets
     - tt
     - met
     - model
   * - Model: longest calibration
     - at most 1000
     - 550.12 ns
     - tt
     - met
     - model
   * - Self-check failures of the logic
     - at most 0
     - 0 failures
     - tt
     - met
     - model and logic
   * - Model against the extracted VCO, band centres (transistor runs at the
       model bench's 1 ps step)
     - at most 0.3
     - 0.0882 %
     - highf_cold
     - met
     - model and extracted
   * - Routing violations of waltz_cal
     - at most 0
     - 0 violations
     - tt
     - met
     - OpenROAD flow
   * - Slack at the slow corner, 5 % derate
     - at least 0
     - 0.504 ns
     - tt
     - met
     - OpenSTA
   * - Slack at the fast corner, 5 % derate
     - at least 0
     - 0.183 ns
     - tt
     - met
     - OpenSTA

The output also holds inside the operating conditions away from the five
corners. At the crossings run (doc/crossings.rst, extracted core, varactor
and bank, cells of 3310ff7) the weakest point is slow MOS at 85 C and low
supply with worst-case passives: -4.55 dBm per side over every band and
tuning point (band 7), and -4.39 dBm from the whole circuit with its
prescaler in band 3 at vtune 1.2 V (-4.54 dBm with every block on its
schematic).

Phase noise is a Leeson estimate from the loaded Q of an AC run of the
extracted tank, the noise factor from .noise and the signal power from a
transient. ngspice has no periodic noise analysis, so it is not a
periodic-steady-state figure.

.. image:: plot_phase_noise.png

Start-up is read in band 15, the lowest, at vtune 0.3 V, from the enable edge
with the tank's thermal noise as the only seed (startup bench). Bands 0 to 3,
which have the least tail current, start more slowly at the hot corners with
worst-case passives. Their start-up is not specified.

.. image:: plot_startup.png

Behavioural model
-----------------

``waltz_tank_model`` (model/waltz_tank_model.spice) has the pins of
``waltz_tank`` and wraps the Verilog-A module ``waltz_vco``
(model/waltz_vco.va), which OpenVAF compiles to build/model/waltz_vco.osdi
(``make model``; a deck loads it with ``pre_osdi``). It reads like its
equations. The emitter capacitance is

  C_e = c_fix + sum of cunit_i over the bank lines that are on
  + C_main(vtune) + sum over the trims of C_trim(vtune), or C_trim(vpark)
  where the trim is parked,

each varactor section following a smooth two-step C-V curve (one step for
the sections on vgh and one for those on vgl), and the frequency is that of
the Colpitts tank, f = 1 / (2 pi sqrt(L C_b C_e / (C_b + C_e))). The phase
is integrated on an internal node (d phi / dt = 2 pi f) and the outputs are
its sine. A second internal node counts VCO/4 periods while frz is low, and
settles to the middle of a count while frz is high, as the frozen latches
hold a whole state. div64 and res[2:0] decode it, so a bench of the model
steps at the pace of div64 and the reference, not of the carrier.

The parameters come from block runs at each corner, never from the
assembled VCO (waltz/model_fit.py): an AC run of the bank and varactor with
their gate bias gives each band's load and the varactor sections' shares;
the core with its coils, tail and loads and an ideal emitter load of that
size gives each band's frequency, emitter swing and output swing; the bank
and the varactor driven alone at that swing and frequency give their
large-signal capacitance. A least-squares fit of the tank equation to the
core runs gives L and C_b, and the bank units place every band at 0.75 V.
The model's phase noise at 10 MHz (pn10m) is a fixed -120 dBc/Hz for the
record, not a fit, and the model adds no noise (see Open items).

The model's band centres are checked against transistor runs at the model
bench's 1 ps step, from which the model is also fitted. The step's own
frequency error, which grows with frequency, is not in this figure.

Model figures from the same CI run (commit 173910f), each corner fitted on its own:

.. list-table::
   :header-rows: 1

   * - Corner
     - Targets landed (of 40)
     - Longest calibration (ns)
     - Self-check failures
     - Worst band-centre error (%)
   * - tt
     - 40
     - 550.1
     - 0
     - 0.060
   * - ss_cold
     - 40
     - 550.1
     - 0
     - 0.075
   * - ff_hot
     - 40
     - 550.1
     - 0
     - 0.079
   * - lowf_hot
     - 40
     - 550.1
     - 0
     - 0.049
   * - highf_cold
     - 40
     - 550.1
     - 0
     - 0.088

The fitted parameters at every corner and the error of each band are in
doc/model_table.rst.

Layout
------

The core, the varactor and the bank are drawn by layout/draw.py. The core
pair is mirrored about the tank's axis with C_T in the same symmetry, the
bank's halves are mirrored with each unit's two MIMs and switch in line, and
the varactor's sections are interleaved so that both sides match. Each passes
the kit's DRC and LVS, and every bench simulates Magic's extraction of it
(capacitance only). The coils stay lumped models.

.. image:: layout_vco_core.png

.. image:: layout_varactor.png

.. image:: layout_cap_bank.png

Open items
----------

These rows and parts are not met or not built yet. Each stands in
signoff/pending with its figures, and doc/design_failures.rst records the
attempts on it.

- The greatest mean KVCO (1.29 to 1.38 GHz/V on the first band of a park
  group, against at most 1.2) is missed at every corner. A smaller varactor
  meets it but leaves the bands too narrow to hold their half-span margins.
- The core's net negative conductance over the tank's loss (the project's
  own row, at least 2) falls to 1.13 at lowf_hot and 1.48 at ss_cold.
- In the bands with the largest swing the varactor's gates reach 1.61 to
  1.74 V, past the 1.6 V of the lv oxide, at highf_cold, ss_cold and tt.
- At the worst-case corners the tank swing of band 7, the last band of its
  park group, falls to 0.26 V a side, below the 0.354 V that the project asks
  for the prescaler's drive, although the prescaler still divides at 0.25 V.
- There is no amplitude loop yet, so the swing follows the band and corner.
- The model's phase-noise parameter is a fixed -120 dBc/Hz, not a fit from a
  .noise run of the blocks, and the model adds no noise.
- The whole CI run takes more CPU than the two-core budget allows, and in
  the last run its longest run, the main bench at highf_cold, took 41.3
  minutes against 40 (doc/runtime.rst).
