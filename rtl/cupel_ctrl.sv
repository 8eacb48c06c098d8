// Cupel control logic. The phase state is sampled at every clock edge and its code-table entry
// appears on the registered DAC bits one period later. In test mode det_en follows test_en at
// once, and the sequencer waits two periods, then holds one reading per period: both codes at
// zero (the reference alone), the states in order, both codes at zero again, and then done.
module cupel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] state,
    input  logic       test_en,
    input  logic       quadrants,
    output logic [2:0] i_mag,
    output logic       i_neg,
    output logic [2:0] q_mag,
    output logic       q_neg,
    output logic       det_en,
    output logic [4:0] reading,
    output logic       done
);

  localparam int SETTLE_PERIODS = 2;
  localparam logic [4:0] NO_READING = 5'd31;

  logic       testing;
  logic       quarter, quarter_next;
  logic [4:0] step, step_next;
  logic [4:0] count, reading_next;
  logic [3:0] table_state;
  logic       zero_codes, done_next;
  logic signed [3:0] i_code, q_code;

  assign det_en = test_en;

  // sequencer step, counted from the first edge in test mode
  always_comb begin
    if (!test_en || !testing)
      step_next = 5'd0;
    else if (step == SETTLE_PERIODS + count + 2)
      step_next = step;
    else
      step_next = step + 5'd1;
  end

  // quadrants is taken once, when the sequence starts
  assign quarter_next = testing ? quarter : quadrants;
  assign count = quarter_next ? 5'd4 : 5'd16;

  always_comb begin
    if (!test_en || step_next < SETTLE_PERIODS || step_next > SETTLE_PERIODS + count + 1)
      reading_next = NO_READING;
    else
      reading_next = step_next - 5'(SETTLE_PERIODS);
  end

  assign done_next = test_en && step_next == SETTLE_PERIODS + count + 2;
  // settling, both zero-code readings and done
  assign zero_codes = test_en && (reading_next == 5'd0 || reading_next > count);

  // state whose codes go out next
  always_comb begin
    if (!test_en)
      table_state = state;
    else if (quarter_next)
      table_state = {2'(reading_next - 5'd1), 2'b01};
    else
      table_state = 4'(reading_next - 5'd1);
  end

  // code table
  always_comb begin
    case (table_state)
      4'd0:  {i_code, q_code} = {4'sd7, 4'sd0};
      4'd1:  {i_code, q_code} = {4'sd7, 4'sd2};
      4'd2:  {i_code, q_code} = {4'sd4, 4'sd4};
      4'd3:  {i_code, q_code} = {4'sd2, 4'sd6};
      4'd4:  {i_code, q_code} = {4'sd0, 4'sd7};
      4'd5:  {i_code, q_code} = {-4'sd2, 4'sd7};
      4'd6:  {i_code, q_code} = {-4'sd4, 4'sd4};
      4'd7:  {i_code, q_code} = {-4'sd6, 4'sd2};
      4'd8:  {i_code, q_code} = {-4'sd7, 4'sd0};
      4'd9:  {i_code, q_code} = {-4'sd7, -4'sd2};
      4'd10: {i_code, q_code} = {-4'sd4, -4'sd4};
      4'd11: {i_code, q_code} = {-4'sd2, -4'sd6};
      4'd12: {i_code, q_code} = {4'sd0, -4'sd7};
      4'd13: {i_code, q_code} = {4'sd2, -4'sd7};
      4'd14: {i_code, q_code} = {4'sd4, -4'sd4};
      4'd15: {i_code, q_code} = {4'sd7, -4'sd2};
      default: {i_code, q_code} = {4'sd0, 4'sd0};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      testing <= 1'b0;
      quarter <= 1'b0;
      step    <= 5'd0;
      i_mag   <= 3'd0;
      i_neg   <= 1'b0;
      q_mag   <= 3'd0;
      q_neg   <= 1'b0;
      reading <= NO_READING;
      done    <= 1'b0;
    end else begin
      testing <= test_en;
      quarter <= quarter_next;
      step    <= step_next;
      reading <= reading_next;
      done    <= done_next;
      if (zero_codes) begin
        i_mag <= 3'd0;
        i_neg <= 1'b0;
        q_mag <= 3'd0;
        q_neg <= 1'b0;
      end else begin
        i_mag <= 3'(i_code < 0 ? -i_code : i_code);
        i_neg <= i_code < 0;
        q_mag <= 3'(q_code < 0 ? -q_code : q_code);
        q_neg <= q_code < 0;
      end
    end
  end

endmodule
