// ============================================================================
// cal_fsm_reset_tb.sv : reset values and unknown outputs of cal_fsm
// ============================================================================
`timescale 1ns/1ps

module cal_fsm_reset_tb;

  localparam real PERIOD_NS     = 31.25;
  localparam int  RUN_CYCLES    = 5000;
  localparam int  RESET_AT      = 2600;
  localparam int  RELEASE_AT    = 2610;
  localparam int  START_AT      = 40;
  localparam int  RESTART_AT    = 2000;
  localparam int  HELD_START_AT = 3000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       det_out;
  logic [5:0] code;
  logic       blk_on;
  logic       det_az;
  logic       det_clk;
  logic       done;

  cal_fsm dut (
    .CLK     (clk),
    .RST_N   (rst_n),
    .START   (start),
    .DET_OUT (det_out),
    .CODE    (code),
    .BLK_ON  (blk_on),
    .DET_AZ  (det_az),
    .DET_CLK (det_clk),
    .DONE    (done)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Comparator stand-in
  // --------------------------------------------------------------------------
  // DET_OUT is unknown except while DET_CLK is high, so any path from an
  // undecided comparator into the outputs shows up as X.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge det_clk)
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  assign det_out = det_clk ? lfsr[0] : 1'bx;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int failures = 0;
  bit reported_unknown = 1'b0;
  bit checking = 1'b0;

  task automatic expect_reset_values(input string check);
    if (code !== 6'd32 || blk_on !== 1'b0 || det_az !== 1'b1 || det_clk !== 1'b0 || done !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL %s: at %0.3f ns CODE %b BLK_ON %b DET_AZ %b DET_CLK %b DONE %b", check, $realtime,
               code, blk_on, det_az, det_clk, done);
    end
  endtask

  // Every edge once reset is first released
  always @(clk) begin
    if (checking && rst_n === 1'b1 && !reported_unknown && ^{code, blk_on, det_az, det_clk, done} === 1'bx) begin
      reported_unknown = 1'b1;
      failures = failures + 1;
      $display("FAIL unknown_output: at %0.3f ns CODE %b BLK_ON %b DET_AZ %b DET_CLK %b DONE %b", $realtime,
               code, blk_on, det_az, det_clk, done);
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  int cycle = 0;
  int decisions = 0;
  int searches = 0;

  always @(posedge det_clk) decisions = decisions + 1;
  always @(posedge done)    searches  = searches + 1;

  initial begin
    // Reset from power-up, released between clock edges
    #(PERIOD_NS * 3.3);
    expect_reset_values("reset_values");
    rst_n = 1'b1;
    checking = 1'b1;
    @(negedge clk);
    expect_reset_values("reset_values_after_release");

    while (cycle < RUN_CYCLES) begin
      @(negedge clk);
      cycle = cycle + 1;

      // Idle until START
      if (cycle == START_AT - 1)
        expect_reset_values("idle_before_start");
      start = (cycle == START_AT) || (cycle == RESTART_AT) || (cycle >= HELD_START_AT);

      // Reset in mid-search, between clock edges
      if (cycle == RESET_AT) begin
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        expect_reset_values("asynchronous_reset");
      end
      if (cycle == RELEASE_AT) begin
        expect_reset_values("reset_held");
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
      end
    end

    // Two whole searches, one cut by reset, none repeated by a held START
    if (searches != 2 || decisions < 13) begin
      failures = failures + 1;
      $display("FAIL activity: %0d searches and %0d decisions, 2 and at least 13 expected", searches, decisions);
    end

    $display("failed checks: %0d", failures);
    $finish;
  end

endmodule
