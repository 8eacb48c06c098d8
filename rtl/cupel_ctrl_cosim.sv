// cupel_ctrl with packed vectors for ngspice d_cosim (Icarus)
`timescale 1ps / 1ps

module cupel_ctrl_cosim (
    input  logic [7:0]  in_vec,
    output logic [14:0] out_vec
);

  // ngspice node lists map most significant bit first
  logic       clk, rst_n, test_en, quadrants;
  logic [3:0] state;
  assign {clk, rst_n, state, test_en, quadrants} = in_vec;

  cupel_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .state(state),
      .test_en(test_en),
      .quadrants(quadrants),
      .i_neg(out_vec[14]),
      .i_mag(out_vec[13:11]),
      .q_neg(out_vec[10]),
      .q_mag(out_vec[9:7]),
      .det_en(out_vec[6]),
      .done(out_vec[5]),
      .reading(out_vec[4:0])
  );

endmodule
