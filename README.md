# waltz-tank

waltz-tank is a self-calibrating 24 to 28 GHz differential Colpitts VCO in IHP
SG13G2, for the clock PLL of an optical-link transceiver. A common-collector
npn13G2 pair (four Nx=8 a side) resonates a lumped coil (36.8 pH a side, Q 15)
through a 3 pF base-emitter MIM. Its tuning sits in the Colpitts feedback,
across the emitters: an sg13_lv MOS varactor, AC-coupled and biased from Vth
replicas through pmos followers, and a 15-unit thermometer cap_cmim bank,
which give 16 coarse bands. The core, the varactor and the bank are drawn by
one gdstk script (`layout/draw.py`, pictures in `doc/layout_*.png`), pass the
kit's DRC and LVS, and every bench simulates their extraction. The tail
current steps up with the band code, from 11.5 to 30.0 mA at tt (bias bench, in
the CI run named under Results), so that the swing varies less across bands; there is no amplitude loop yet. An output
buffer (a common-emitter stage and emitter followers) drives 50 ohm per side.
A CML divide-by-64 ripple prescaler counts the VCO, and a SystemVerilog FSM
compares its counts with a 100 MHz reference at power-up, so the band it picks
holds the target with the tuning voltage mid-window. Every block is a
hand-written transistor netlist. A Verilog-A model with the same pins,
fitted at each corner from runs of the blocks, stands in for the transistors
in a PLL designer's simulations, and the FSM goes through the kit's stock
OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
 vcc 1.5 V                                        vpre 2.5 V                  vddd 1.2 V
    |                                                  |                           |
  coil_tank (36.8 pH a side) -- bp/bn --+------- pre_input -- cml_div2 x6 -- cml2cmos x4 --> div64 (res[3]), res[2:0]
    | centre tap (20 ohm)      |        |          ^ frzp/frzn                               |
    | vbias         vco_core (C_T 3 pF)            cmos2cml <-- frz ----------- waltz_cal (SystemVerilog)
    |                          | ep/en                                               ^ clk_ref 100 MHz
    |          varactor, cap_bank across ep/en <-- bank_on/off[14:0], park/tune[3:0] -/   target, long, start
    |          (var_bias: vgh, vgl)   ^ vtune
  vco_tail -- tail -- coil_emit (500 pH)
    ^ en, park/parkb[3:0]
    |
  out_buffer (on bp/bn) --> outp/outn (1 pF series cap_cmim) --> 50 ohm each side
```

## Results

The table is the sign-off's own (`build/signoff/waltz_tank/spec/table.md`) from
the CI run of `.ci/run` on a clean clone with an empty HOME on 2026-12-25
(commit 173910f, 279.2 core-minutes, 40.9 minutes on 8 cores), which ended
SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for the core, the
varactor and the bank. The rows marked (model) come from the Verilog-A model
fitted at each corner from runs of the blocks, and the logic's rows from its
OpenROAD flow. Every transistor figure comes from netlists in which
the core, the varactor and the bank are Magic's extraction of their drawn
layout (capacitance only, fingers merged) and every other block is its
schematic; the sign-off's status column says "on the schematic" because those
other blocks are not drawn. The CI run of 89e9b29, whose change from 173910f
is to documents alone, printed the same table and verdicts in 334.0
core-minutes and 49.3 minutes on 8 cores, over the two-core budget of 190 and
with its longest run at 41.3 minutes, over the 40 for one run; the run times
in `doc/runtime.rst` are from it. The whole circuit calibrates at all five corners:

| Corner | Band picked | Hold margin (MHz) | Power (mW) |
|---|---|---|---|
| tt | 7 | 230 | 82.2 |
| ss_cold | 4 | 318 | 65.3 |
| lowf_hot | 4 | 390 | 68.8 |
| ff_hot | 9 | 277 | 114.4 |
| highf_cold | 10 | 240 | 108.1 |

The main bench integrates at a 2 ps step, which reads the VCO about 1 % low,
so these band edges and margins are those of that simulated VCO. The band
table's edges are closer to the circuit's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, 40 ns counts, vtune held at 0.75 V, calibrates to 26.0 GHz: the band picked holds 26.0 GHz within 0.3 to 1.2 V (margin) | at least 0 | 229.51 | MHz | tt | 229.51 | 229.51 | met on the schematic |
| The same calibration at every corner | at least 0 | 229.51 | MHz | tt | 229.51 | 390.17 | met on the schematic |
| Power from every rail of the transistor circuit while calibrating | at most 120 | 82.19 | mW | tt | 82.19 | 82.19 | met on the schematic |
| Lowest frequency that some band reaches within 0.3 to 1.2 V | at most 24 | 23.75 | GHz | highf_cold | 21.814 | 23.75 | met on the schematic |
| Highest frequency that some band reaches within 0.3 to 1.2 V | at least 28 | 28.196 | GHz | lowf_hot | 28.196 | 30.008 | met on the schematic |
| Least overlap of adjacent bands, as a share of the wider band's span | at least 30 | 49.644 | % | ss_cold | 49.644 | 53.107 | met on the schematic |
| Least mean KVCO over 0.4 to 1.1 V, over every band | at least 0.5 | 1.0263 | GHz/V | highf_cold | 1.0263 | 1.0941 | met on the schematic |
| Greatest mean KVCO over 0.4 to 1.1 V, over every band | at most 1.2 | 1.38 | GHz/V | ss_cold | 1.2954 | 1.38 | missed on the schematic |
| Output into 50 ohm, the weaker side, over every band and tuning point | at least -6 | -4.3598 | dBm | lowf_hot | -4.3598 | -1.2021 | met on the schematic |
| Stretch: 0 dBm output per side | at least 0 | -4.3598 | dBm | lowf_hot | -4.3598 | -1.2021 | missed on the schematic (stretch) |
| Phase noise at 10 MHz offset from 26 GHz (estimate: extracted tank Q, .noise, Leeson) | at most -110 | -118.99 | dBc/Hz | lowf_hot | -126.6 | -118.99 | met on the schematic |
| Stretch: phase noise at 1 MHz offset (estimate) | at most -95 | -91.879 | dBc/Hz | lowf_hot | -103.2 | -91.879 | missed on the schematic (stretch) |
| Amplitude reaches 90% of final within 3 ns of enable, lowest band | at most 3 | 1.3535 | ns | lowf_hot | 0.8219 | 1.3535 | met on the schematic |
| Band-centre frequency under mismatch: in each sample the band nearest 26.0 GHz at 0.75 V holds it within 0.3 to 1.2 V | at least 0 | 280.02 | MHz | tt sample 10 | 280.02 | 407.82 | met on the schematic |
| Tail current under mismatch: each side still gives at least -6 dBm into 50 ohm | at least -6 | -3.4876 | dBm | tt sample 11 | -3.4876 | -1.4984 | met on the schematic |
| 80 ns counts: 40 targets from 24.5 to 27.5 GHz each land in a band that holds them within 0.3 to 1.2 V (model) | at least 40 | 40 | targets | tt | 40 | 40 | met on the schematic |
| Longest of those calibrations (model) | at most 1000 | 550.12 | ns | tt | 550.12 | 550.12 | met on the schematic |
| Failures of the self-checking bench of the logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| The model's band-centre frequency against the extracted transistors, every band | at most 0.3 | 0.0882 | % | highf_cold | 0.0491 | 0.0882 | met on the schematic |
| Outputs left unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations left after routing in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Period of the /64 clock that timing is closed at | at most 2 | 2 | ns | tt | 2 | 2 | met |
| Worst setup and hold slack at the slow corner with 5% derate | at least 0 | 0.504 | ns | tt | 0.504 | 0.504 | met |
| Worst setup and hold slack at the fast corner with 5% derate | at least 0 | 0.183 | ns | tt | 0.183 | 0.183 | met |
| Each half of every band, less half a step and one 40 ns count plus 25 MHz, so the nearest pick always holds its target | at least 0 | 48.7 | MHz | ff_hot | 48.7 | 68.9 | met on the schematic |
| Change of the varactor's upper gate bias per volt of vcc, either sign | at most 0.05 | 0.025888 | V/V | lowf_hot | 0.0028832 | 0.025888 | met on the schematic |
| Gate bias back within 2 mV after a 0.35 V vtune step through 1 kohm | at most 1 | 0.74883 | ns | ss_cold | 0.56545 | 0.74883 | met on the schematic |
| Phase margin of the gate bias's replica loops, the worse of the two | at least 60 | 87.922 | degrees | highf_cold | 87.922 | 89.112 | met on the schematic |
| Division ratio of the prescaler at the highest VCO frequency, 31.6 GHz | at least 63.9, at most 64.1 | 63.992 | ratio | ss_cold | 63.992 | 63.994 | met on the schematic |
| State changes of the frozen prescaler at 31.6 GHz input | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Net negative conductance of the tank over its loss with the core off, band 15, vtune 0.3 V (AC probe) | at least 2 | 1.1252 | ratio | lowf_hot | 1.1252 | 3.2707 | missed on the schematic |
| Common-mode resonances of the tank with negative conductance, 1 to 200 GHz (AC probe) | at most 0 | 0 | resonances | tt | 0 | 0 | met on the schematic |
| Core current at band 15, 0.85 to 1.2 times its 29.8 mA at tt | at least 25.3, at most 35.7 | 26.376 | mA | lowf_hot | 26.376 | 33.933 | met on the schematic |
| Voltage across the tail at band 15 | at least 0.3 | 0.34173 | V | ss_cold | 0.34173 | 0.54775 | met on the schematic |
| The tail's self-biased loop after a supply ramp from 0 V: distance of its node from the operating point (a dead loop reads about 900 mV) | at least -100, at most 100 | 70.217 | mV | ff_hot | 61.512 | 70.217 | met on the schematic |
| Band 15 at 1.1 V read after the tune bench's steps against the same point from its own operating point | at most 15 | 5.7 | MHz | ff_hot | 0.2 | 5.7 | met on the schematic |
| Peak core current during a 1 us ramp of every rail from 0 V, over its settled value, band 15 | at most 1.2 | 1.0001 | ratio | ss_cold | 1 | 1.0001 | met on the schematic |
| npn13G2 past vce_max or vbe_max (ngspice) and tail sg13_lv gate past 1.6 V during that ramp | at most 0 | 0 | warnings | tt | 0 | 0 | met on the schematic |
| npn13G2 past vce_max or vbe_max (ngspice) and sg13_lv gate past 1.6 V, tank and buffer, every band and tuning point | at most 0 | 16 | warnings | highf_cold | 0 | 16 | missed on the schematic |
| npn13G2 past vce_max or vbe_max (ngspice) and sg13_lv gate past 1.6 V in the prescaler | at most 0 | 0 | warnings | tt | 0 | 0 | met on the schematic |
| vtune at which each band reaches the mean of its 0.3 and 1.2 V frequencies, lowest band | at least 0.7 | 0.70344 | V | highf_cold | 0.70344 | 0.72669 | met on the schematic |
| The same centre, highest band | at most 0.8 | 0.75451 | V | ss_cold | 0.72013 | 0.75451 | met on the schematic |
| Smallest tank swing per side, at least 3 dB above the 0.25 V the prescaler is proven at | at least 0.354 | 0.25955 | V | lowf_hot | 0.25955 | 0.54666 | missed on the schematic |
| Division ratio at 31.6 GHz with 0.25 V per side | at least 63.9, at most 64.1 | 63.993 | ratio | ss_cold | 63.993 | 63.995 | met on the schematic |
| Division ratio at 22.0 GHz with 0.25 V per side | at least 63.9, at most 64.1 | 63.994 | ratio | ss_cold | 63.994 | 63.995 | met on the schematic |

The row of the model's band-centre frequency is against transistor runs at
the model bench's 1 ps step, from which the model is also fitted. The step's
own frequency error, which grows with frequency, is not in this figure.

The output row also holds at the crossings of the specification's ranges
outside the sign-off corners (the crossings run on the cells of 3310ff7,
doc/crossings.rst, extracted core, varactor and bank): the tune bench reads at least -4.55 dBm over every
band and tuning point, the weakest at slow MOS, 85 C and low supply (band 7),
and the whole circuit with its prescaler gives -4.39 dBm per side in band 3 at
vtune 1.2 V there.

Rows that are missed, and parts that are not built yet (the amplitude loop,
the model's noise fit), stand in `signoff/pending` with their figures and
reasons, and so does the CI budget. The design failures met so far
and their fixes are in `doc/design_failures.rst`, the review of the plan in
`doc/design_review.rst`, the per-band table at the five corners (the tune
runs of the same CI run) in `doc/band_table.rst`, and the run time of every
bench in `doc/runtime.rst`.

Phase noise is a Leeson estimate (tank Q from an AC run of the extracted tank
with the core off, noise factor from .noise, signal power from a transient),
not a periodic noise analysis. The tail's reference is a self-biased PTAT
loop; its start-up from a supply ramp is the project row `tail_loop_startup`
and its current during a 1 us ramp of every rail `supply_ramp_current` (bias
bench). The varactor's gate bias comes from pmos followers under two slow
replica loops, whose phase margin is the project row `gate_bias_loop`.

## Use

The project needs `signoff`, the sign-off command installed on the machine. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every miss is on the list in `signoff/pending`, which is printed at
the end of every CI run.

Run the typical calibration (the main bench at tt; in the CI run of 89e9b29 it
took 26 minutes of one core):

    make main

Run the tests (pytest for the measurement code, the logic testbench in Icarus
and Verilator):

    make test

Both install the Python packages they import and build the d_cosim library of
the logic and the model from source. `make plots` redraws the datasheet's
plots, and `make model-table` the model's fitted parameters
(`doc/model_table.rst`), from the runs of the last sign-off in `build/`. `make signoff` runs the whole sign-off, and
`.ci/run` does what CI does. `make crossings` runs the short benches and the
tune bench at ten crossings of the process, supply, temperature and passive
ranges, outside CI (`doc/crossings.rst`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file; `prescaler` and `waltz_tank` are the levels that benches include; `coils.spice` holds the lumped coils |
| `layout/` | `draw.py` draws the core, varactor and bank from their netlists; `layout.mk` builds their GDS and the finger-merged extractions in `build/pex/` |
| `rtl/` | `waltz_cal.sv`, its d_cosim wrapper and the make rules for the Verilator library |
| `model/` | the Verilog-A model `waltz_vco.va`, its wrapper `waltz_tank_model` with the pins of `waltz_tank`, and the make rule that compiles it with OpenVAF |
| `flow/` | the OpenROAD flow of `waltz_cal` (ORFS on ihp-sg13g2) and its timing at the slow and fast corners, run by `flow/run.sh` |
| `benches/` | ngspice decks of the sign-off rows; `vco_fixture.sp` is the VCO with its loads, shared by core, tune, startup, pnoise and match; `bias` and `varbias` check the tail, buffer and gate-bias references alone; `core_alone`, `varactor_cv` and `bank_balance` check each drawn block alone |
| `waltz/` | measurement code of the post steps (frequency, counts, band figures, Leeson estimate, safe-operating-area count), the finger merger of the extracted netlists, the model's fit (`model_fit.py`), the benches of the model (`cal_model.py`, `model_agreement.py`) and the datasheet plots (`plots.py`) |
| `tests/` | pytest, the logic testbench, test decks (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the configurations (the whole circuit, and each drawn block alone), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `doc/` | the datasheet with its plots, design review, design failures, band plan and table, crossings and run times |
