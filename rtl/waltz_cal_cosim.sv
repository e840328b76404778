// waltz_cal for d_cosim, with one input and one output vector because vlnggen reorders ports.
// The first node of each d_cosim port list is the top bit of its vector:
//   pins_in[19]     clk_ref       pins_out[24:21]  band[3:0]
//   pins_in[18]     rst_n         pins_out[20:6]   bank_on[14:0]
//   pins_in[17]     start         pins_out[5:2]    trim_park[3:0]
//   pins_in[16]     long          pins_out[1]      frz
//   pins_in[15:5]   target[10:0]  pins_out[0]      done
//   pins_in[4]      div64
//   pins_in[3:0]    res[3:0]

module waltz_cal_cosim (
  input  logic [19:0] pins_in,
  output logic [24:0] pins_out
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
    .trim_park (pins_out[5:2]),
    .frz       (pins_out[1]),
    .done      (pins_out[0])
  );

endmodule
