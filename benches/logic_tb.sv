// Self-checking testbench of the calibration logic against a model of its sequence.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD     = 31.25;
  localparam int  CAL_CLOCKS = 40;
  localparam int  SEARCHES   = 64;
  localparam int  SHOWN      = 20;         // mismatches printed in full

  // Every ordered pair of {qh, ql} levels once, two bits a step, step 0 in the low bits.
  localparam logic [31:0] LEVEL_PAIRS = 32'hfad97210;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic qh    = 1'b0;
  logic ql    = 1'b0;

  wire       up;
  wire       dn;
  wire [4:0] trimh;
  wire [4:0] triml;
  wire       cal;
  wire       cal_done;
  wire [1:0] code;

  baceld_logic dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .qh      (qh),
      .ql      (ql),
      .up      (up),
      .dn      (dn),
      .trimh   (trimh),
      .triml   (triml),
      .cal     (cal),
      .cal_done(cal_done),
      .code    (code)
  );

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  int         clocks     = 0;              // rising edges since reset release
  int         ones_high  = 0;
  int         ones_low   = 0;
  logic       settle_high;
  logic       settle_low;
  logic [4:0] found_high = 5'd0;
  logic [4:0] found_low  = 5'd0;
  int         level      = 0;              // feedback value, +1, 0 or -1

  // coverage bins
  int          four_high         = 0;       // votes of exactly 4 of 7
  int          three_high        = 0;       // votes of exactly 3 of 7
  int          four_low          = 0;
  int          three_low         = 0;
  int          four_settle_low   = 0;       // 4 of 7 behind a settling 0
  int          three_settle_high = 0;       // 3 of 7 behind a settling 1
  logic [31:0] reached_high      = '0;
  logic [31:0] reached_low       = '0;
  int          split_searches    = 0;
  int          pairs_seen[4];
  int          pairs_in_search   = 0;
  int          cut_searches      = 0;

  initial for (int pair = 0; pair < 4; pair++) pairs_seen[pair] = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (clocks > 0 && clocks < CAL_CLOCKS) cut_searches++;
      clocks     = 0;
      ones_high  = 0;
      ones_low   = 0;
      found_high = 5'd0;
      found_low  = 5'd0;
      level      = 0;
    end else begin
      clocks++;
      if (clocks <= CAL_CLOCKS) begin
        level = 0;
        if (qh && ql) pairs_in_search++;

        // The first decision of each trial only lets the comparator settle on the new code.
        if ((clocks - 1) % 8 == 0) begin
          settle_high = qh;
          settle_low  = ql;
          ones_high   = 0;
          ones_low    = 0;
        end else begin
          ones_high += qh;
          ones_low  += ql;
        end

        if (clocks % 8 == 0) begin
          if (ones_high >= 4) found_high = found_high + trial_weight(clocks - 1);
          if (ones_low >= 4)  found_low  = found_low + trial_weight(clocks - 1);
          four_high  += (ones_high == 4);
          three_high += (ones_high == 3);
          four_low   += (ones_low == 4);
          three_low  += (ones_low == 3);
          four_settle_low   += (ones_high == 4 && !settle_high) + (ones_low == 4 && !settle_low);
          three_settle_high += (ones_high == 3 && settle_high) + (ones_low == 3 && settle_low);
        end

        if (clocks == CAL_CLOCKS) begin
          reached_high[found_high] = 1'b1;
          reached_low[found_low]   = 1'b1;
          if (found_high != found_low) split_searches++;
        end
      end else begin
        pairs_seen[{qh, ql}]++;
        if (qh && ql)        level = 1;
        else if (!qh && !ql) level = -1;
        else                 level = 0;
      end
    end
  end

  function automatic logic [4:0] trial_weight(input int edges);
    return (edges < CAL_CLOCKS) ? 5'(16 >> (edges / 8)) : 5'd0;
  endfunction

  function automatic logic model_cal();
    return clocks < CAL_CLOCKS;
  endfunction

  function automatic logic [4:0] model_trimh();
    return found_high | trial_weight(clocks);
  endfunction

  function automatic logic [4:0] model_triml();
    return found_low | trial_weight(clocks);
  endfunction

  function automatic logic [1:0] model_code();
    case (level)
      1:       return 2'b01;
      -1:      return 2'b11;
      default: return 2'b00;
    endcase
  endfunction

  // CHECKS
  int checks   = 0;
  int failures = 0;

  task automatic expect_value(input string name, input logic [4:0] seen, input logic [4:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= SHOWN)
        $display("%.3f ns: %s is %0b, expected %0b (clock %0d after reset)", $realtime, name, seen, wanted,
                 clocks);
    end
  endtask

  task automatic check_outputs();
    expect_value("cal", cal, model_cal());
    expect_value("cal_done", cal_done, !model_cal());
    expect_value("trimh", trimh, model_trimh());
    expect_value("triml", triml, model_triml());
    expect_value("up", up, level == 1);
    expect_value("dn", dn, level == -1);
    expect_value("code", code, model_code());
  endtask

  task automatic expect_coverage(input string name, input int count);
    checks++;
    if (count == 0) begin
      failures++;
      $display("coverage: no %s", name);
    end
  endtask

  // Outputs settle well before a quarter period after the rising edge, and inputs move on the falling edge.
  always @(posedge clk) begin
    #(PERIOD / 4);
    check_outputs();
  end

  // STIMULUS
  int seed = 11;

  // Bit 0 is the settling decision and bits 1 to 7 the votes. Most patterns put the settling decision
  // against the majority, and two in five are ties.
  function automatic logic [7:0] decisions(input logic keep, input int choice);
    int         ones;
    int         shift;
    logic [6:0] votes;
    logic       settle;
    case (choice % 5)
      0, 3:    ones = keep ? 4 : 3;
      1:       ones = keep ? 7 : 0;
      2:       ones = keep ? 5 : 2;
      default: ones = keep ? 6 : 1;
    endcase
    shift  = (choice / 5) % 7;
    votes  = 7'((1 << ones) - 1);
    votes  = 7'({votes, votes} >> (7 - shift));
    settle = (choice % 3 == 2) ? keep : !keep;
    return {votes, settle};
  endfunction

  function automatic int cut_point(input int index);
    case (index % 7)
      0:       return 1;
      1:       return 7;
      2:       return 8;
      3:       return 20;
      4:       return 27;
      5:       return 33;
      default: return 39;
    endcase
  endfunction

  // Asserts rst_n a given time after a rising edge, toggles the inputs for two clocks and releases it
  // an eighth of a period after a rising edge.
  task automatic apply_reset(input real offset);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #0.5;
    check_outputs();

    repeat (2) begin
      @(negedge clk);
      qh = 1'($random(seed));
      ql = 1'($random(seed));
    end

    @(posedge clk);
    #(PERIOD / 8);
    rst_n = 1'b1;
    #0.5;
    check_outputs();
  endtask

  // The comparator keeps a trial when the code shown is at or below its target, so the search ends on
  // the target. The decision for each rising edge is driven on the falling edge before it.
  task automatic search(input int target_high, input int target_low, input int first_choice, input int stop);
    logic [7:0] pattern_high;
    logic [7:0] pattern_low;
    int         position;
    for (int decision = 0; decision < ((stop > 0) ? stop : CAL_CLOCKS); decision++) begin
      position = decision % 8;
      @(negedge clk);
      if (clocks != decision) $fatal(1, "logic bench: stimulus out of step with the model");
      if (position == 0) begin
        pattern_high = decisions(model_trimh() <= target_high, first_choice + decision / 8);
        pattern_low  = decisions(model_triml() <= target_low, first_choice + decision / 8 + 2);
      end
      qh = pattern_high[position];
      ql = pattern_low[position];
    end
  endtask

  task automatic run_feedback(input int rotation);
    logic [1:0] pair;
    for (int step = 0; step < 16; step++) begin
      @(negedge clk);
      pair = 2'(LEVEL_PAIRS >> (2 * ((step + rotation) % 16)));
      qh   = pair[1];
      ql   = pair[0];
    end
  endtask

  initial begin
    int target_high;
    int target_low;
    real offsets[3];
    offsets[0] = 3.0;
    offsets[1] = 11.0;
    offsets[2] = 14.0;

    for (int index = 0; index < SEARCHES; index++) begin
      target_high = index % 32;
      target_low  = (index < 32) ? 31 - index : (7 * index + 3) % 32;

      if (index % 9 == 4) begin
        apply_reset(offsets[(index + 1) % 3]);
        search(target_low, target_high, 5 * index + 1, cut_point(index / 9));
      end

      apply_reset(offsets[index % 3]);
      search(target_high, target_low, 5 * index, 0);
      @(posedge clk);
      #(PERIOD / 4 + 1.0);
      expect_value("trimh against target", trimh, 5'(target_high));
      expect_value("triml against target", triml, 5'(target_low));
      run_feedback(index % 16);
    end
    @(posedge clk);
    #(PERIOD / 2);

    // COVERAGE
    expect_coverage("trimh code 0 to 31", &reached_high);
    expect_coverage("triml code 0 to 31", &reached_low);
    expect_coverage("searches with two targets", split_searches);
    expect_coverage("4 of 7 on qh", four_high);
    expect_coverage("3 of 7 on qh", three_high);
    expect_coverage("4 of 7 on ql", four_low);
    expect_coverage("3 of 7 on ql", three_low);
    expect_coverage("4 of 7 behind a settling 0", four_settle_low);
    expect_coverage("3 of 7 behind a settling 1", three_settle_high);
    expect_coverage("qh and ql both high during a search", pairs_in_search);
    expect_coverage("qh and ql low after a search", pairs_seen[0]);
    expect_coverage("ql alone after a search", pairs_seen[1]);
    expect_coverage("bubble after a search", pairs_seen[2]);
    expect_coverage("qh and ql high after a search", pairs_seen[3]);
    expect_coverage("reset in a search", cut_searches);

    $display("coverage: %0d searches, %0d cut by reset, %0d with two targets", SEARCHES, cut_searches,
             split_searches);
    $display("coverage: qh ties %0d of 4/7 and %0d of 3/7, ql ties %0d and %0d", four_high, three_high, four_low,
             three_low);
    $display("coverage: %0d ties of 4/7 behind a settling 0, %0d of 3/7 behind a settling 1", four_settle_low,
             three_settle_high);
    $display("coverage: after a search %0d 00, %0d 01, %0d bubbles, %0d 11", pairs_seen[0], pairs_seen[1],
             pairs_seen[2], pairs_seen[3]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "logic bench: time limit reached");
  end

endmodule
