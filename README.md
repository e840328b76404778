# waltz-tank

waltz-tank is a self-calibrating 24 to 28 GHz differential Colpitts VCO in IHP
SG13G2, for the clock PLL of an optical-link transceiver. A common-collector
npn13G2 pair resonates a lumped coil (Q 15) with an sg13_lv MOS varactor and a
15-unit thermometer cap_cmim bank, which give 16 coarse bands. An
emitter-follower buffer drives 50 ohm per side. A CML divide-by-64 ripple
prescaler counts the VCO, and a SystemVerilog FSM compares its counts with a
100 MHz reference at power-up, so the band it picks holds the target with the
tuning voltage mid-window. Every block is a hand-written transistor netlist.

```
 vcc 1.5 V                                     vpre 2.5 V                   vddd 1.2 V
    |                                               |                            |
  coil_tank (41.5 pH a side) -- bp/bn ---- pre_input -- cml_div2 x6 -- cml2cmos x5 --> div64, res[3:0]
    | centre tap               |    |      ^ frzp/frzn                                  |
    | vbias            vco_core  varactor  cmos2cml <-- frz ---------------- waltz_cal (SystemVerilog)
    |                   | ep/en  cap_bank <-- bank_on[14:0], park[3:0] ------/  ^ clk_ref 100 MHz
  vco_tail -- tail -- coil_emit (500 pH)  ^ vtune                                  target, long, start
    ^ en               |
                  out_buffer --> outp/outn (1 pF series cap_cmim) --> 50 ohm each side
```

## Results

The table is the sign-off's own (`build/signoff/waltz_tank/spec/table.md`) from
the CI run of `.ci/run` on a clean clone on 2026-12-22. Every figure comes from
the schematic netlists with estimated wire loads; no block is drawn yet. The
main bench at tt picked band 8 and measured 25.78, 26.19 and 26.64 GHz at
vtune 0.3, 0.75 and 1.2 V, 349 ns after start, in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, 40 ns counts, vtune held at 0.75 V, calibrates to 26.0 GHz: the band picked holds 26.0 GHz within 0.3 to 1.2 V (margin) | at least 0 | 223.48 | MHz | tt | 223.48 | 223.48 | met on the schematic |
| The same calibration at every corner | at least 0 |  | MHz |  |  |  | not measured |
| Power from every rail of the transistor circuit while calibrating | at most 120 | 90.82 | mW | tt | 90.82 | 90.82 | met on the schematic |
| Lowest frequency that some band reaches within 0.3 to 1.2 V | at most 24 | 24.107 | GHz | highf_cold | 22.176 | 24.107 | missed on the schematic |
| Highest frequency that some band reaches within 0.3 to 1.2 V | at least 28 | 28.608 | GHz | lowf_hot | 28.608 | 30.308 | met on the schematic |
| Least overlap of adjacent bands, as a share of the wider band's span | at least 30 | 40.322 | % | ss_cold | 40.322 | 47.771 | met on the schematic |
| Least mean KVCO over 0.4 to 1.1 V, over every band | at least 0.5 | 0.81971 | GHz/V | ff_hot | 0.81971 | 0.93614 | met on the schematic |
| Greatest mean KVCO over 0.4 to 1.1 V, over every band | at most 1.2 | 1.1899 | GHz/V | lowf_hot | 1.1007 | 1.1899 | met on the schematic |
| Output into 50 ohm, the weaker side, over every band and tuning point | at least -6 | -15.518 | dBm | lowf_hot | -15.518 | -0.16126 | missed on the schematic |
| Stretch: 0 dBm output per side | at least 0 | -15.518 | dBm | lowf_hot | -15.518 | -0.16126 | missed on the schematic (stretch) |
| Phase noise at 10 MHz offset from 26 GHz (estimate: extracted tank Q, .noise, Leeson) | at most -110 | -114.12 | dBc/Hz | lowf_hot | -120.68 | -114.12 | met on the schematic |
| Stretch: phase noise at 1 MHz offset (estimate) | at most -95 | -84.505 | dBc/Hz | lowf_hot | -91.094 | -84.505 | missed on the schematic (stretch) |
| Amplitude reaches 90% of final within 3 ns of enable, lowest band | at most 3 |  | ns |  |  |  | not measured |
| Band-centre frequency under mismatch: in each sample the band nearest 26.0 GHz at 0.75 V holds it within 0.3 to 1.2 V | at least 0 | 238.18 | MHz | tt sample 4 | 238.18 | 283.07 | met on the schematic |
| Tail current under mismatch: each side still gives at least -6 dBm into 50 ohm | at least -6 | -3.2649 | dBm | tt sample 14 | -3.2649 | -1.8506 | met on the schematic |
| 80 ns counts: 40 targets from 24.5 to 27.5 GHz each land in a band that holds them within 0.3 to 1.2 V (model) | at least 40 |  | targets |  |  |  | not measured |
| Longest of those calibrations (model) | at most 1000 |  | ns |  |  |  | not measured |
| Failures of the self-checking bench of the logic around the model | at most 0 |  | failures |  |  |  | not measured |
| The model's band-centre frequency against the extracted transistors, every band | at most 0.3 |  | % |  |  |  | not measured |
| Outputs left unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations left after routing in the kit's stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Period of the /64 clock that timing is closed at | at most 2 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Each half of every band, less half a step and one 40 ns count plus 25 MHz, so the nearest pick always holds its target | at least 0 | -123.7 | MHz | ss_cold | -123.7 | 44.6 | missed on the schematic |
| Division ratio of the prescaler at the highest VCO frequency, 31.6 GHz | at least 63.9, at most 64.1 | 63.965 | ratio | ss_cold | 63.965 | 63.999 | met on the schematic |
| State changes of the frozen prescaler at 31.6 GHz input | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |

Rows that are missed, and parts that are not built yet (the drawn core,
varactor and bank, the Verilog-A model, the logic flow), stand in
`signoff/pending` with their figures and reasons. The design failures met so
far and their fixes are in `doc/design_failures.rst`, the review of the plan in
`doc/design_review.rst`, and the per-band table at the five corners in
`doc/band_table.rst`.

Phase noise is a Leeson estimate (tank Q from an AC run with the core off,
noise factor from .noise, signal power from a transient), not a periodic noise
analysis. No block contains a self-biased reference or a feedback amplifier,
so there is no start-up or stability bench other than the VCO's own.

## Use

The project needs `signoff`, the sign-off command installed on the machine. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every miss is on the list in `signoff/pending`, which is printed at
the end of every CI run.

Run the typical calibration (the main bench at tt, about 32 minutes of one core):

    make main

Run the tests (pytest for the measurement code, the logic testbench in Icarus
and Verilator):

    make test

Both install the Python packages they import and build the d_cosim library of
the logic from source. `make signoff` runs the whole sign-off, and
`.ci/run` does what CI does.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file; `prescaler` and `waltz_tank` are the levels that benches include; `coils.spice` holds the lumped coils |
| `rtl/` | `waltz_cal.sv`, its d_cosim wrapper and the make rules for the Verilator library |
| `benches/` | ngspice decks of the sign-off rows; `vco_fixture.sp` is the VCO with its loads, shared by tune, startup, pnoise and match |
| `waltz/` | measurement code of the post steps: frequency, counts, band figures, Leeson estimate |
| `tests/` | pytest, the logic testbench, test decks (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, band plan and run times |
