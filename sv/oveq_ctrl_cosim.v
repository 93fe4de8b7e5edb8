`timescale 1ns / 1ps

// one input and one output vector, because verilator reorders the ports of the d_cosim model
module oveq_ctrl_cosim (
  input  wire [11:0] pins_in,
  output wire [9:0]  pins_out
);

  oveq_ctrl ctrl (
    .clk_ref(pins_in[11]),
    .en(pins_in[10]),
    .ovr(pins_in[9]),
    .code_pin(pins_in[8:1]),
    .slicer_clk(pins_in[0]),
    .code_dac(pins_out[9:2]),
    .slicer_on(pins_out[1]),
    .done(pins_out[0])
  );

endmodule
