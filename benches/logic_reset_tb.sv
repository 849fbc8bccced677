// Reset test of the calibration logic, counting outputs left unknown after reset.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int  SHOWN  = 10;             // unknown samples printed in full

  logic clk   = 1'bx;
  logic rst_n = 1'bx;
  logic qh    = 1'bx;
  logic ql    = 1'bz;

  wire        up;
  wire        dn;
  wire [4:0]  trimh;
  wire [4:0]  triml;
  wire        cal;
  wire        cal_done;
  wire [1:0]  code;
  wire [15:0] outputs = {code, cal_done, cal, trimh, triml, dn, up};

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

  // The clock is unknown for a third of a period, so its edges never meet the quarter-period samples.
  initial begin
    #(PERIOD / 3);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // SAMPLING
  logic [15:0] unknown_bits = '0;
  int          samples      = 0;
  int          shown        = 0;
  logic        sampling     = 1'b0;

  task automatic sample(input string when);
    logic [15:0] found;
    for (int bit_number = 0; bit_number < 16; bit_number++)
      found[bit_number] = (outputs[bit_number] !== 1'b0) && (outputs[bit_number] !== 1'b1);
    samples++;
    unknown_bits |= found;
    if (found != 0 && shown < SHOWN) begin
      shown++;
      $display("%.3f ns, %s: outputs {code, cal_done, cal, trimh, triml, dn, up} = %b", $realtime, when, outputs);
    end
  endtask

  always #(PERIOD / 4) if (sampling) sample("running");

  // INPUTS
  int   seed     = 5;
  logic toggling = 1'b0;

  always #7.3 if (toggling) begin
    qh = 1'($random(seed));
    ql = 1'($random(seed));
  end

  task automatic hold_reset(input int unknown_clocks, input int toggling_clocks);
    toggling = 1'b0;
    repeat (unknown_clocks) begin
      @(negedge clk);
      qh = 1'bx;
      ql = 1'bz;
      @(posedge clk);
      qh = 1'bz;
      ql = 1'bx;
    end
    toggling = 1'b1;
    repeat (toggling_clocks) @(posedge clk);
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(PERIOD / 8);
    rst_n = 1'b1;
    sample("at release");
    #0.1;
    sample("after release");
  endtask

  initial begin
    #(PERIOD);
    rst_n = 1'b0;
    #0.1;
    sample("after power-up reset");
    sampling = 1'b1;
    hold_reset(3, 4);
    release_reset();
    repeat (60) @(posedge clk);

    // Reset again during conversion, with the inputs going unknown at the same instant.
    #(PERIOD / 3);
    toggling = 1'b0;
    rst_n    = 1'b0;
    qh       = 1'bx;
    ql       = 1'bx;
    #0.1;
    sample("after reset in conversion");
    hold_reset(2, 3);
    release_reset();
    repeat (20) @(posedge clk);

    // Reset again inside the search.
    #(PERIOD / 5);
    rst_n = 1'b0;
    #0.1;
    sample("after reset in the search");
    hold_reset(1, 2);
    release_reset();
    repeat (60) @(posedge clk);

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "logic reset test: time limit reached");
  end

endmodule
