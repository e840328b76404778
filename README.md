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

RESULTS_INTRO

RESULTS_TABLE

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

Run the typical calibration (the main bench at tt, about 45 minutes of one core):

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
