// Self-checking testbench of cupel_ctrl
`timescale 1ps / 1ps

module cupel_ctrl_tb;

  localparam int PERIOD = 2000;
  localparam int NONE = 31;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] state = 4'd0;
  logic       test_en = 1'b0;
  logic       quadrants = 1'b0;
  logic [2:0] i_mag, q_mag;
  logic       i_neg, q_neg, det_en, done;
  logic [4:0] reading;

  int failures = 0;
  int checks = 0;
  int seed = 7;

  // expected code table, typed apart from the RTL's
  int i_table[16] = '{7, 7, 4, 2, 0, -2, -4, -6, -7, -7, -4, -2, 0, 2, 4, 7};
  int q_table[16] = '{0, 2, 4, 6, 7, 7, 4, 2, 0, -2, -4, -6, -7, -7, -4, -2};

  cupel_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic int signed_code(input logic neg, input logic [2:0] mag);
    return neg ? -int'(mag) : int'(mag);
  endfunction

  task automatic check(input string label, input int i_code, input int q_code, input logic det,
                       input int index, input logic fin);
    checks++;
    if ((^{i_mag, i_neg, q_mag, q_neg, det_en, reading, done}) === 1'bx
        || signed_code(i_neg, i_mag) != i_code || signed_code(q_neg, q_mag) != q_code
        || (i_code == 0 && i_neg) || (q_code == 0 && q_neg)
        || det_en !== det || reading != index || done !== fin) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %0t ps: got I %0d%0s Q %0d%0s det_en %b reading %0d done %b, expected I %0d Q %0d det_en %b reading %0d done %b",
                 label, $time, signed_code(i_neg, i_mag), i_neg ? "(neg)" : "", signed_code(q_neg, q_mag),
                 q_neg ? "(neg)" : "", det_en, reading, done, i_code, q_code, det, index, fin);
    end
  endtask

  // expected outputs in the period after the n-th edge in test mode (n from 1)
  task automatic check_test_period(input string label, input int n, input logic quarter);
    int count, reading_index, table_state;
    count = quarter ? 4 : 16;
    reading_index = n - 3;
    if (reading_index < 0)
      check({label, " settling"}, 0, 0, 1'b1, NONE, 1'b0);
    else if (reading_index == 0 || reading_index == count + 1)
      check({label, " zero-code reading"}, 0, 0, 1'b1, reading_index, 1'b0);
    else if (reading_index <= count) begin
      table_state = quarter ? 4 * (reading_index - 1) + 1 : reading_index - 1;
      check($sformatf("%s state %0d", label, table_state), i_table[table_state], q_table[table_state],
            1'b1, reading_index, 1'b0);
    end else
      check({label, " done"}, 0, 0, 1'b1, NONE, 1'b1);
  endtask

  task automatic mid_period();
    @(posedge clk);
    #(PERIOD / 2);
  endtask

  // one sequence from its first test-mode edge, with the state input toggling
  task automatic run_sequence(input string label, input logic quarter, input int periods);
    for (int n = 1; n <= periods; n++) begin
      @(posedge clk);
      #(PERIOD / 4) state = 4'($urandom(seed));
      #(PERIOD / 4) check_test_period(label, n, quarter);
      seed++;
    end
  endtask

  task automatic reset_pulse(input logic test, input logic quarter);
    @(negedge clk);
    rst_n = 1'b0;
    test_en = test;
    quadrants = quarter;
    #(PERIOD / 10) check("reset asserted", 0, 0, test, NONE, 1'b0);
    repeat (3) @(posedge clk);
    #(PERIOD / 4) check("during reset", 0, 0, test, NONE, 1'b0);
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b1;
  endtask

  initial begin
    // normal mode, every state in order and in a scrambled order
    reset_pulse(1'b0, 1'b0);
    for (int pass = 0; pass < 2; pass++)
      for (int k = 0; k < 16; k++) begin
        int s;
        s = pass == 0 ? k : (k * 7 + 3) % 16;
        @(negedge clk) state = 4'(s);
        mid_period();
        check($sformatf("normal state %0d", s), i_table[s], q_table[s], 1'b0, NONE, 1'b0);
      end

    // all 16 states, test_en held high through reset
    reset_pulse(1'b1, 1'b0);
    run_sequence("full", 1'b0, 24);

    // four quadrant states, test_en held high through reset
    reset_pulse(1'b1, 1'b1);
    run_sequence("quadrants", 1'b1, 12);

    // reset in the middle of a sequence, then the whole sequence again
    reset_pulse(1'b1, 1'b0);
    run_sequence("before reset", 1'b0, 9);
    reset_pulse(1'b1, 1'b0);
    run_sequence("after reset", 1'b0, 24);

    // leave test mode: det_en drops at once, the next edge decodes the state input
    @(negedge clk) test_en = 1'b0;
    state = 4'd6;
    #1 if (det_en !== 1'b0) begin
      failures++;
      $display("FAIL det_en did not follow test_en low at %0t ps", $time);
    end
    mid_period();
    check("normal after test", i_table[6], q_table[6], 1'b0, NONE, 1'b0);

    // enter test mode from normal mode; quadrants is taken at the first test-mode edge
    state = 4'd11;
    mid_period();
    check("normal before test", i_table[11], q_table[11], 1'b0, NONE, 1'b0);
    #(PERIOD / 5) test_en = 1'b1;
    quadrants = 1'b1;
    #1 if (det_en !== 1'b1) begin
      failures++;
      $display("FAIL det_en did not follow test_en high at %0t ps", $time);
    end
    fork
      run_sequence("entered from normal", 1'b1, 12);
      begin
        repeat (4) @(posedge clk);
        #(PERIOD / 3) quadrants = 1'b0;
      end
    join

    // leave test mode in the middle of a sequence and come back
    @(negedge clk) test_en = 1'b0;
    state = 4'd2;
    mid_period();
    check("normal after abort", i_table[2], q_table[2], 1'b0, NONE, 1'b0);
    @(negedge clk) test_en = 1'b1;
    run_sequence("restarted", 1'b0, 24);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
