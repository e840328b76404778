// Self-checking testbench of waltz_cal around a behavioural prescaler
`timescale 1ns / 1fs

module waltz_cal_tb;

  localparam real REF_HALF_PERIOD = 5.0;
  localparam real FREEZE_LATENCY = 0.3;
  localparam real SETTLE_TIME = 5.0;
  localparam int  TIMEOUT_CYCLES = 200;

  logic        clk_ref;
  logic        rst_n;
  logic        start;
  logic        long;
  logic [10:0] target;
  logic        div64;
  logic [3:0]  res;
  wire  [3:0]  band;
  wire  [14:0] bank_on;
  wire  [14:0] bank_off;
  wire  [3:0]  trim_park;
  wire  [3:0]  trim_tune;
  wire         frz;
  wire         done;

  waltz_cal dut (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .start     (start),
    .long      (long),
    .target    (target),
    .div64     (div64),
    .res       (res),
    .band      (band),
    .bank_on   (bank_on),
    .bank_off  (bank_off),
    .trim_park (trim_park),
    .trim_tune (trim_tune),
    .frz       (frz),
    .done      (done)
  );

  int passed = 0;
  int failed = 0;
  bit quiet = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      if (!quiet)
        $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  // Reference clock, unknown until the reset test has looked at it
  initial begin
    clk_ref = 1'bx;
    #2;
    clk_ref = 1'b0;
    forever #(REF_HALF_PERIOD) clk_ref = ~clk_ref;
  end

  // Prescaler model
  // chain is the count of VCO/4 periods modulo 16, so res is chain and div64 its top bit. The
  // model steps only while frz has been low for FREEZE_LATENCY, at the frequency of the band
  // that bank_on selects, from a seeded random phase or, with exact_phase, from half a period.
  real        band_ghz [0:15];
  logic [3:0] chain;
  logic       frozen = 1'b1;
  bit         count_down = 1'b0;
  bit         exact_phase = 1'b0;
  integer     seed = 20241;
  int         window_steps = 0;
  realtime    frozen_since = 0.0;

  assign res = chain;
  assign div64 = chain[3];

  always @(frz)
    frozen <= #(FREEZE_LATENCY) (frz !== 1'b0);

  always @(posedge frozen)
    frozen_since = $realtime;

  function automatic int thermometer_count(input logic [14:0] bits);
    int total = 0;
    for (int i = 0; i < 15; i++)
      total += (bits[i] === 1'b1);
    return total;
  endfunction

  initial begin
    real period;
    real offset;
    int  draw;
    forever begin
      @(negedge frozen);
      window_steps = 0;
      period = 4.0 / band_ghz[thermometer_count(bank_on)];
      if (exact_phase)
        offset = 0.5 * period;
      else begin
        draw = $random(seed) & 32'hffff;
        offset = period * (draw + 0.5) / 65536.0;
      end
      #(offset);
      while (!frozen) begin
        chain = count_down ? chain - 4'd1 : chain + 4'd1;
        window_steps++;
        #(period);
      end
    end
  end

  // Window records of the current calibration
  int      windows = 0;
  int      reads = 0;
  int      window_band [0:15];
  int      window_truth [0:15];
  int      open_state [0:15];
  int      close_state [0:15];
  int      dut_count [0:15];
  int      late_snapshots = 0;
  int      unknown_outputs = 0;
  int      frz_opens = 0;
  realtime first_open = 0.0;
  realtime done_at = 0.0;

  always @(negedge frozen)
    if (windows < 16) begin
      window_band[windows] = thermometer_count(bank_on);
      open_state[windows] = int'(chain);
    end

  always @(posedge frozen)
    if (rst_n === 1'b1 && windows < 16) begin
      window_truth[windows] = window_steps % 1024;
      close_state[windows] = int'(chain);
      windows++;
    end

  // The first opening starts the records, because a start after done also closes a window.
  always @(negedge frz) begin
    if (frz_opens == 0) begin
      first_open = $realtime;
      windows = 0;
      reads = 0;
    end
    frz_opens++;
  end

  always @(posedge done)
    done_at = $realtime;

  // Icarus 13 reports a concatenation of known nets as unknown to $isunknown, so reduce instead.
  function automatic bit outputs_unknown();
    return (^{band, bank_on, bank_off, trim_park, trim_tune, frz, done}) === 1'bx;
  endfunction

  // Snapshots only while frozen and settled
  always @(posedge clk_ref)
    if (rst_n === 1'b1) begin
      if (dut.take_snapshot === 1'b1 && (!frozen || $realtime - frozen_since < SETTLE_TIME)) begin
        late_snapshots++;
        $display("FAIL  snapshot at %0.3f ns, %0.3f ns after the prescaler stopped",
                 $realtime, frozen ? $realtime - frozen_since : 0.0);
      end
      if (dut.count_ready === 1'b1 && reads < 16) begin
        dut_count[reads] = int'(dut.count);
        reads++;
      end
      if (outputs_unknown())
        unknown_outputs++;
    end

  // Expected decode
  function automatic int parked_sections(input int code);
    if (code <= 3) return 4;
    if (code <= 7) return 3;
    if (code <= 10) return 2;
    if (code <= 13) return 1;
    return 0;
  endfunction

  function automatic bit decode_matches(input int code);
    logic [14:0] bank_expected;
    logic [3:0]  trim_expected;
    for (int i = 0; i < 15; i++)
      bank_expected[i] = (i < code);
    for (int i = 0; i < 4; i++)
      trim_expected[i] = (i < parked_sections(code));
    return bank_on === bank_expected && trim_park === trim_expected
        && bank_off === ~bank_expected && trim_tune === ~trim_expected;
  endfunction

  // Band table of the model, band 0 highest
  task automatic set_bands(input real top_ghz, input real step_ghz);
    for (int c = 0; c < 16; c++)
      band_ghz[c] = top_ghz - step_ghz * c;
  endtask

  function automatic real ideal_count(input int code, input bit long_count);
    return band_ghz[code] * (long_count ? 80.0 : 40.0) / 4.0;
  endfunction

  // Nearest band by ideal counts, allowing one count of quantisation
  function automatic bit band_acceptable(input int code, input int goal, input bit long_count);
    real best;
    real error;
    best = 1.0e9;
    for (int c = 0; c < 16; c++) begin
      error = ideal_count(c, long_count) - goal;
      if (error < 0.0) error = -error;
      if (error < best) best = error;
    end
    error = ideal_count(code, long_count) - goal;
    if (error < 0.0) error = -error;
    return error <= best + 1.0;
  endfunction

  // One calibration from a start pulse to done
  task automatic calibrate(input string name, input int goal, input bit long_count,
                           output int picked, output real duration_ns, output bit finished);
    int cycles;
    realtime started;
    windows = 0;
    reads = 0;
    frz_opens = 0;
    late_snapshots = 0;
    target = goal[10:0];
    long = long_count;
    @(negedge clk_ref);
    start = 1'b1;
    started = $realtime;
    repeat (3) @(negedge clk_ref);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end
    finished = (done === 1'b1) && (done_at > started);
    duration_ns = done_at - first_open;
    picked = int'(band);
    check(finished, $sformatf("%s: done asserted", name));
    if (finished)
      check(done_at - started < 1000.0, $sformatf("%s: start to done %0.1f ns", name,
                                                 done_at - started));
  endtask

  // Counts of every window against the steps the model made
  task automatic check_windows(input string name);
    bit counts_right;
    counts_right = (reads == 5) && (windows == 5);
    for (int i = 0; i < 5; i++)
      if (dut_count[i] != window_truth[i]) begin
        counts_right = 0;
        $display("      window %0d, band %0d, %0d to %0d: true count %0d, read %0d", i,
                 window_band[i], open_state[i], close_state[i], window_truth[i], dut_count[i]);
      end
    check(counts_right, $sformatf("%s: 5 windows, every count read right", name));
    check(late_snapshots == 0, $sformatf("%s: every snapshot taken frozen", name));
  endtask

  // A whole calibration with its checks
  task automatic run_case(input string name, input int goal, input bit long_count,
                          input int expected);
    int  picked;
    real duration_ns;
    bit  finished;
    calibrate(name, goal, long_count, picked, duration_ns, finished);
    if (!finished) return;
    check_windows(name);
    if (expected >= 0)
      check(picked == expected, $sformatf("%s: target %0d picks band %0d (expected %0d)", name,
                                          goal, picked, expected));
    else
      check(band_acceptable(picked, goal, long_count),
            $sformatf("%s: target %0d picks band %0d (%0.1f counts)", name, goal, picked,
                      ideal_count(picked, long_count)));
    check(duration_ns == (long_count ? 500.0 : 300.0),
          $sformatf("%s: first window to done %0.1f ns", name, duration_ns));
    check(frz === 1'b0 && decode_matches(picked),
          $sformatf("%s: prescaler released, bank and trim decode band %0d", name, picked));
    repeat (10) @(posedge clk_ref);
    check(done === 1'b1 && int'(band) == picked, $sformatf("%s: done and band held", name));
  endtask

  // DR1 count arithmetic from a preset state with an exact number of steps
  task automatic first_window(input string name, input int from, input real vco_ghz,
                              input bit reverse, input int expected_end, input int truth);
    int  picked;
    real duration_ns;
    bit  finished;
    set_bands(29.3, 0.44);
    band_ghz[8] = vco_ghz;
    exact_phase = 1'b1;
    count_down = reverse;

    // Reset stops the prescaler, so the chain can be preset.
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (2) @(negedge clk_ref);
    check_reset_state($sformatf("%s: reset after done", name));
    chain = from[3:0];
    @(negedge clk_ref);
    rst_n = 1'b1;
    calibrate(name, 260, 1'b0, picked, duration_ns, finished);
    exact_phase = 1'b0;
    count_down = 1'b0;
    if (!finished || reads == 0 || windows == 0)
      return;
    if (!reverse) begin
      check(open_state[0] == from && close_state[0] == expected_end && window_truth[0] == truth,
            $sformatf("%s: model ran %0d to %0d in %0d steps", name, open_state[0],
                      close_state[0], window_truth[0]));
      check(dut_count[0] == truth, $sformatf("%s: count reads %0d (true %0d)", name,
                                             dut_count[0], truth));
    end else begin
      // Negative control: a chain counting down must not read its true count.
      check(dut_count[0] != truth,
            $sformatf("%s: reversed chain %0d to %0d reads %0d against %0d steps, caught", name,
                      open_state[0], close_state[0], dut_count[0], truth));
    end
  endtask

  // Known outputs and reset values under reset
  task automatic check_reset_state(input string name);
    if (outputs_unknown())
      unknown_outputs++;
    check(!outputs_unknown(), $sformatf("%s: no unknown output", name));
    check(frz === 1'b1 && done === 1'b0 && band === 4'd8 && decode_matches(8),
          $sformatf("%s: frz 1, done 0, band 8", name));
  endtask

  initial begin
    string name;
    int    goal;
    int    failures_before;

    // Reset with every other input unknown
    // rst_n starts high so that its fall is an edge in two-state Verilator too.
    rst_n = 1'b1;
    start = 1'bx;
    long = 1'bx;
    target = 'x;
    chain = 'x;
    #1;
    rst_n = 1'b0;
    #0.5;
    check_reset_state("reset, inputs unknown");

    start = 1'b0;
    long = 1'b0;
    target = 11'd260;
    chain = 4'd0;
    set_bands(29.3, 0.44);
    repeat (3) @(posedge clk_ref);
    check_reset_state("reset, clock running");
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    check(frz === 1'b1 && done === 1'b0 && band === 4'd8, "idle after reset until start");

    // DR1 count arithmetic
    first_window("DR1 13 to 1", 13, 26.0, 1'b0, 1, 260);
    first_window("DR1 5 to 9", 5, 26.0, 1'b0, 9, 260);
    first_window("DR1 13 to 2", 13, 26.1, 1'b0, 2, 261);
    first_window("DR1 reversed 13", 13, 26.0, 1'b1, 0, 260);
    first_window("DR1 reversed 5", 5, 26.0, 1'b1, 0, 260);

    // DR8 targets outside and between bands, band 0 at 293.0, band 1 at 288.6 and band 15 at
    // 227.0 counts
    set_bands(29.3, 0.44);
    run_case("DR8 above band 0", 320, 1'b0, 0);
    run_case("DR8 far above band 0", 2047, 1'b0, 0);
    run_case("DR8 between bands 0 and 1, nearer 0", 292, 1'b0, 0);
    run_case("DR8 between bands 0 and 1, nearer 1", 290, 1'b0, 1);
    run_case("DR8 below band 15", 200, 1'b0, 15);
    run_case("DR8 target 0", 0, 1'b0, 15);

    // Mid target and the tie rule, with exact counts 262 at band 7
    run_case("mid target 26.0 GHz", 260, 1'b0, -1);
    exact_phase = 1'b1;
    band_ghz[7] = 26.2;
    band_ghz[8] = 25.8;
    run_case("tie 262 and 258 keeps k", 260, 1'b0, 7);
    band_ghz[8] = 25.9;
    run_case("259 nearer than 262", 260, 1'b0, 8);
    exact_phase = 1'b0;

    // 80 ns counts
    set_bands(29.3, 0.44);
    run_case("long mid target 26.0 GHz", 520, 1'b1, -1);
    run_case("long above band 0", 700, 1'b1, 0);
    run_case("long below band 15", 400, 1'b1, 15);

    // Sweep 24.5 to 27.5 GHz, with another band table, printing failures only
    set_bands(29.0, 0.45);
    quiet = 1'b1;
    failures_before = failed;
    for (int i = 0; i < 40; i++) begin
      goal = 245 + (i * 30) / 39;
      name = $sformatf("sweep 40 ns %0d", i);
      run_case(name, goal, 1'b0, -1);
      name = $sformatf("sweep 80 ns %0d", i);
      run_case(name, 2 * goal + (i % 2), 1'b1, -1);
    end
    quiet = 1'b0;
    check(failed == failures_before, "sweep of 40 targets at 40 and 80 ns");

    check(unknown_outputs == 0, "no unknown output under or after reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
