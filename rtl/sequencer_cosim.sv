`timescale 1ns / 1ps

// Single-vector wrapper of the sequencer for d_cosim, because vlnggen reorders ports
module sequencer_cosim (
  input  logic [3:0] din,
  output logic [8:0] dout
);

  sequencer core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .start     (din[2]),
    .rxd       (din[3]),
    .test_en   (dout[0]),
    .test_data (dout[1]),
    .done      (dout[2]),
    .pass      (dout[3]),
    .errors    (dout[8:4])
  );

endmodule
