// Feedback register, DAC decode and comparator trim search of the modulator.
module baceld_logic (
    input  logic       clk,       // p1 of the clock generator
    input  logic       rst_n,
    input  logic       qh,
    input  logic       ql,
    output logic       up,
    output logic       dn,
    output logic [4:0] trimh,
    output logic [4:0] triml,
    output logic       cal,
    output logic       cal_done,
    output logic [1:0] code
);

  localparam int unsigned SETTLE = 1;   // clocks ignored after a trim change
  localparam int unsigned VOTES  = 7;   // decisions in each majority

  // CALIBRATION SEQUENCE
  logic [2:0] bit_index;
  logic [3:0] slot;
  logic [2:0] votes_high;
  logic [2:0] votes_low;
  logic [4:0] result_high;
  logic [4:0] result_low;

  wire last_slot = (slot == 4'(SETTLE + VOTES - 1));
  wire keep_high = (votes_high + 3'(qh)) > 3'(VOTES / 2);
  wire keep_low  = (votes_low + 3'(ql)) > 3'(VOTES / 2);
  wire [4:0] trial_bit = 5'b1 << bit_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal         <= 1'b1;
      cal_done    <= 1'b0;
      bit_index   <= 3'd4;
      slot        <= 4'd0;
      votes_high  <= 3'd0;
      votes_low   <= 3'd0;
      result_high <= 5'd0;
      result_low  <= 5'd0;
    end else if (cal) begin
      if (slot >= 4'(SETTLE)) begin
        votes_high <= votes_high + 3'(qh);
        votes_low  <= votes_low + 3'(ql);
      end
      slot <= slot + 4'd1;

      // A comparator that still says 1 with its inputs shorted trips too early, so the trial bit stays.
      if (last_slot) begin
        if (keep_high) result_high <= result_high | trial_bit;
        if (keep_low)  result_low  <= result_low | trial_bit;
        votes_high <= 3'd0;
        votes_low  <= 3'd0;
        slot       <= 4'd0;
        if (bit_index == 3'd0) begin
          cal      <= 1'b0;
          cal_done <= 1'b1;
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end
    end
  end

  assign trimh = cal ? (result_high | trial_bit) : result_high;
  assign triml = cal ? (result_low | trial_bit) : result_low;

  // FEEDBACK REGISTER
  // A bubble (qh without ql) is taken as the middle level.
  logic feedback_up;
  logic feedback_dn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      feedback_up <= 1'b0;
      feedback_dn <= 1'b0;
    end else if (cal) begin
      feedback_up <= 1'b0;
      feedback_dn <= 1'b0;
    end else begin
      feedback_up <= qh & ql;
      feedback_dn <= ~qh & ~ql;
    end
  end

  assign up   = feedback_up;
  assign dn   = feedback_dn;
  assign code = {feedback_dn, feedback_up | feedback_dn};

endmodule
