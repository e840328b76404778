// waltz_cal for d_cosim. vlnggen reorders ports, so the wrapper has one input vector and
// two output vectors; the shim tests output bits with (1 << i) on an int, so no vector may
// be wider than 32 bits. The first node of each d_cosim port list is the top bit of its vector,
// and pins_out comes before pins_out_bar in the generated outputs.h:
//   pins_in[19]     clk_ref       pins_out[24:21]  band[3:0]       pins_out_bar[18:4]  bank_off[14:0]
//   pins_in[18]     rst_n         pins_out[20:6]   bank_on[14:0]   pins_out_bar[3:0]   trim_tune[3:0]
//   pins_in[17]     start         pins_out[5:2]    trim_park[3:0]
//   pins_in[16]     long          pins_out[1]      frz
//   pins_in[15:5]   target[10:0]  pins_out[0]      done
//   pins_in[4]      div64
//   pins_in[3:0]    res[3:0]

module waltz_cal_cosim (
  input  logic [19:0] pins_in,
  output logic [24:0] pins_out,
  output logic [18:0] pins_out_bar
);

  waltz_cal calibration (
    .clk_ref   (pins_in[19]),
    .rst_n     (pins_in[18]),
    .start     (pins_in[17]),
    .long      (pins_in[16]),
    .target    (pins_in[15:5]),
    .div64     (pins_in[4]),
    .res       (pins_in[3:0]),
    .band      (pins_out[24:21]),
    .bank_on   (pins_out[20:6]),
    .bank_off  (pins_out_bar[18:4]),
    .trim_park (pins_out[5:2]),
    .trim_tune (pins_out_bar[3:0]),
    .frz       (pins_out[1]),
    .done      (pins_out[0])
  );

endmodule
