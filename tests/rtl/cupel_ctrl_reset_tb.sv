// Reset test of cupel_ctrl: no output may be X or Z after reset or after the first clock
`timescale 1ps / 1ps

module cupel_ctrl_reset_tb;

  localparam int PERIOD = 2000;
  localparam int TRIALS = 8;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [3:0] state = 4'bx;
  logic       test_en = 1'bx;
  logic       quadrants = 1'bx;
  logic [2:0] i_mag, q_mag;
  logic       i_neg, q_neg, det_en, done;
  logic [4:0] reading;

  int unknowns = 0;
  int seed = 11;

  cupel_ctrl dut (.*);

  task automatic count_unknowns(input string label);
    logic [14:0] outputs;
    outputs = {i_mag, i_neg, q_mag, q_neg, det_en, reading, done};
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknowns++;
        $display("UNKNOWN %s: output bit %0d of {i_mag, i_neg, q_mag, q_neg, det_en, reading, done} is %b",
                 label, bit_index, outputs[bit_index]);
      end
  endtask

  // det_en is test_en itself, so test_en is random but known; every other input starts unknown
  initial begin
    for (int trial = 0; trial < TRIALS; trial++) begin
      clk = trial == 0 ? 1'bx : 1'b0;
      state = trial % 2 ? 4'bx : 4'($urandom(seed));
      quadrants = trial % 2 ? 1'bx : 1'($urandom(seed));
      test_en = 1'($urandom(seed));
      #100 rst_n = 1'b0;
      repeat (3) begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
      end
      count_unknowns($sformatf("trial %0d in reset", trial));

      state = 4'($urandom(seed));
      quadrants = 1'($urandom(seed));
      #(PERIOD / 4) rst_n = 1'b1;
      count_unknowns($sformatf("trial %0d after reset", trial));
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 2) count_unknowns($sformatf("trial %0d after the first clock", trial));
      clk = 1'b0;
      seed++;
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
