// Coarse band calibration of the waltz-tank VCO against the 100 MHz reference.
// Each trial opens the prescaler for 4 (or, with long, 8) reference cycles, freezes it, and reads
// the residue with a wrap counter on div64 as a 10-bit snapshot, so the count of the window is the
// difference of two snapshots in VCO/4 periods. Four successive-approximation trials find k, the
// highest band whose count reaches the target, a fifth counts whichever of k and k + 1 the fourth
// did not, and the band whose count is nearer the target is kept.

// The port long is a C++ keyword, which Verilator renames without harm.
/* verilator lint_off SYMRSVDWORD */
module waltz_cal (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        long,
  input  logic [10:0] target,
  input  logic        div64,
  input  logic [3:0]  res,
  output logic [3:0]  band,
  output logic [14:0] bank_on,
  output logic [14:0] bank_off,
  output logic [3:0]  trim_park,
  output logic [3:0]  trim_tune,
  output logic        frz,
  output logic        done
);

  localparam logic [3:0] MID_BAND = 4'd8;
  localparam logic [3:0] LAST_BAND = 4'd15;

  // Parked trim sections per band, 3 bits each, band 15 in the top bits
  localparam logic [47:0] PARKED_BY_BAND = {
    3'd0, 3'd0,
    3'd1, 3'd1, 3'd1,
    3'd2, 3'd2, 3'd2,
    3'd3, 3'd3, 3'd3, 3'd3,
    3'd4, 3'd4, 3'd4, 3'd4
  };

  typedef enum logic [2:0] {
    IDLE,
    HOLD,
    ARM,
    COUNT,
    READ,
    PICK,
    FINISHED
  } state_t;

  state_t      state;
  logic [2:0]  trial;
  logic [2:0]  cycles;
  logic        long_window;
  logic [3:0]  best;
  logic [9:0]  window_start;
  logic [9:0]  count_low;
  logic [9:0]  count_high;
  logic [5:0]  wraps;
  logic [2:0]  start_sync;

  // Wrap counter, the only logic clocked by div64
  always_ff @(negedge div64 or negedge rst_n)
    if (!rst_n)
      wraps <= '0;
    else
      wraps <= wraps + 6'd1;

  // Start synchroniser and edge detect
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      start_sync <= '0;
    else
      start_sync <= {start_sync[1:0], start};

  wire start_rise = start_sync[1] & ~start_sync[2];

  // Snapshot and window count
  // wraps and res cross into clk_ref unsynchronised. They are read only in HOLD and READ, at
  // least one reference cycle after frz was raised, when the prescaler is static.
  wire        take_snapshot = (state == HOLD) || (state == READ);
  wire        count_ready = (state == READ);
  wire [9:0]  snapshot = {wraps, res};
  wire [9:0]  count = snapshot - window_start;
  wire        pass = {1'b0, count} >= target;

  // Search step
  wire [3:0]  best_next = pass ? band : best;
  wire [3:0]  probe = 4'b0100 >> trial;
  wire        last_probe = (trial == 3'd3);
  wire        final_trial = (trial == 3'd4);
  wire [2:0]  last_cycle = long_window ? 3'd7 : 3'd3;

  // Count of k goes low, count of k + 1 high
  wire        store_low = final_trial ? (band == best) : pass;

  function automatic logic [10:0] distance(input logic [10:0] a, input logic [10:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  wire upper_nearer = distance({1'b0, count_high}, target) < distance({1'b0, count_low}, target);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      trial        <= '0;
      cycles       <= '0;
      long_window  <= 1'b0;
      best         <= '0;
      band         <= MID_BAND;
      window_start <= '0;
      count_low    <= '0;
      count_high   <= '0;
      frz          <= 1'b1;
      done         <= 1'b0;
    end else if (start_rise) begin
      state <= HOLD;
      frz   <= 1'b1;
      done  <= 1'b0;
    end else begin
      if (take_snapshot)
        window_start <= snapshot;

      if (count_ready) begin
        if (store_low)
          count_low <= count;
        else
          count_high <= count;
      end

      case (state)
        HOLD: begin
          long_window  <= long;
          band         <= MID_BAND;
          best         <= '0;
          trial        <= '0;
          count_low    <= '0;
          count_high   <= '0;
          state        <= ARM;
        end

        ARM: begin
          frz    <= 1'b0;
          cycles <= '0;
          state  <= COUNT;
        end

        COUNT: begin
          cycles <= cycles + 3'd1;
          if (cycles == last_cycle) begin
            frz   <= 1'b1;
            state <= READ;
          end
        end

        READ: begin
          trial <= trial + 3'd1;
          if (final_trial) begin
            state <= PICK;
          end else begin
            best <= best_next;

            // The fifth trial counts k + 1 after a pass and k after a fail.
            if (!last_probe)
              band <= best_next | probe;
            else if (pass && best_next != LAST_BAND)
              band <= best_next + 4'd1;
            else
              band <= best_next;
            state <= ARM;
          end
        end

        PICK: begin
          if (best != LAST_BAND && upper_nearer)
            band <= best + 4'd1;
          else
            band <= best;
          frz   <= 1'b0;
          done  <= 1'b1;
          state <= FINISHED;
        end

        default: ;
      endcase
    end

  // Band decode, in both polarities: the bank switches and the park gates take
  // each bit and its complement, so the analog side needs no inverters
  wire [2:0] parked = PARKED_BY_BAND[3 * band +: 3];

  always_comb begin
    for (int i = 0; i < 15; i++)
      bank_on[i] = (i < band);
    for (int i = 0; i < 4; i++)
      trim_park[i] = (i < parked);
  end

  assign bank_off = ~bank_on;
  assign trim_tune = ~trim_park;

endmodule
