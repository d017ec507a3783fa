// ============================================================================
// cal_fsm_tb.sv : calibration search around the model, self-checking
// ============================================================================
`timescale 1ns/1ps

module cal_fsm_tb;

  // --------------------------------------------------------------------------
  // Timing targets
  // --------------------------------------------------------------------------
  localparam real PERIOD_NS       = 31.25;
  localparam int  SETTLE_CYCLES   = 32;
  localparam int  AUTOZERO_CYCLES = 128;
  localparam int  BLOCKER_CYCLES  = 128;
  localparam int  BITS            = 6;
  localparam int  TIMEOUT_CYCLES  = 4000;
  localparam int  HOLD_CYCLES     = 500;
  localparam int  SEARCHES        = 2;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  localparam int CHECK_ORDER      = 0;
  localparam int CHECK_SETTLE     = 1;
  localparam int CHECK_BLOCKER    = 2;
  localparam int CHECK_DECIDE     = 3;
  localparam int CHECK_BIT_COUNT  = 4;
  localparam int CHECK_TRIAL_CODE = 5;
  localparam int CHECK_BIT_RULE   = 6;
  localparam int CHECK_CODE_MOVE  = 7;
  localparam int CHECK_TIMEOUT    = 8;
  localparam int CHECK_HOLD       = 9;
  localparam int CHECK_SEARCH     = 10;
  localparam int CHECK_RESTART    = 11;
  localparam int CHECKS           = 12;

  function automatic string check_name(input int check);
    case (check)
      CHECK_ORDER:      return "blocker_autozero_order";
      CHECK_SETTLE:     return "settle_autozero_time";
      CHECK_BLOCKER:    return "blocker_time";
      CHECK_DECIDE:     return "decide_order";
      CHECK_BIT_COUNT:  return "bit_count";
      CHECK_TRIAL_CODE: return "trial_code";
      CHECK_BIT_RULE:   return "bit_rule";
      CHECK_CODE_MOVE:  return "code_moved";
      CHECK_TIMEOUT:    return "timeout";
      CHECK_HOLD:       return "hold_after_done";
      CHECK_SEARCH:     return "search_miss";
      CHECK_RESTART:    return "restart";
      default:          return "unknown_check";
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Design and model
  // --------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] code;
  logic       blk_on;
  logic       det_az;
  logic       det_clk;
  logic       det_out;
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

  rx_model model (
    .code    (code),
    .blk_on  (blk_on),
    .det_az  (det_az),
    .det_clk (det_clk),
    .det_out (det_out)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Failure count
  // --------------------------------------------------------------------------
  // Each check counts once for each search, so a broken sequence is not
  // counted again at every following clock.
  int failures = 0;
  int search_number = 0;
  bit reported [CHECKS];

  task automatic fail(input int check, input string detail);
    if (!reported[check]) begin
      reported[check] = 1'b1;
      failures = failures + 1;
      $display("FAIL %s: search %0d, %s", check_name(check), search_number, detail);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence monitor, sampled mid-cycle
  // --------------------------------------------------------------------------
  bit         searching   = 1'b0;
  bit         finished    = 1'b0;
  int         quiet_run   = 0;
  int         quiet_held  = 0;
  int         blocker_run = 0;
  int         decisions   = 0;
  int         cycles      = 0;
  bit         pending     = 1'b0;
  bit         movable     = 1'b0;
  logic [5:0] trial       = 6'd32;
  logic [5:0] result      = 6'd0;
  logic [5:0] last_code   = 6'd32;
  logic       last_det_clk = 1'b0;

  task automatic begin_search();
    for (int check = 0; check < CHECKS; check++)
      reported[check] = 1'b0;
    searching    = 1'b1;
    finished     = 1'b0;
    quiet_run    = 0;
    quiet_held   = 0;
    blocker_run  = 0;
    decisions    = 0;
    cycles       = 0;
    pending      = 1'b0;
    movable      = 1'b1;
    trial        = 6'd32;
    result       = 6'd0;
    last_code    = code;
    last_det_clk = det_clk;
  endtask

  always @(negedge clk) begin
    if (searching && !finished) begin
      cycles = cycles + 1;

      // Code moves at START and after each decision, with the blocker off
      if (code !== last_code) begin
        if (!movable)
          fail(CHECK_CODE_MOVE, $sformatf("code %0d to %0d with no decision", last_code, code));
        if (blk_on !== 1'b0 || det_az !== 1'b1)
          fail(CHECK_CODE_MOVE, $sformatf("code %0d to %0d under the blocker", last_code, code));
        pending   = 1'b0;
        movable   = 1'b0;
        quiet_run = 0;
      end

      // Blocker and auto-zero never overlap
      if (blk_on === 1'b1 && det_az !== 1'b0)
        fail(CHECK_ORDER, $sformatf("BLK_ON high with DET_AZ %b at code %0d", det_az, code));
      if (blk_on !== 1'b1 && det_az !== 1'b1)
        fail(CHECK_ORDER, $sformatf("DET_AZ %b with BLK_ON %b at code %0d", det_az, blk_on, code));

      // Settle and auto-zero, then the blocker
      if (blk_on === 1'b0 && det_az === 1'b1 && det_clk === 1'b0) begin
        quiet_run   = quiet_run + 1;
        blocker_run = 0;
      end else if (blk_on === 1'b1 && det_az === 1'b0 && det_clk === 1'b0) begin
        if (blocker_run == 0)
          quiet_held = quiet_run;
        blocker_run = blocker_run + 1;
        quiet_run   = 0;
      end

      // Decision
      if (det_clk === 1'b1 && last_det_clk !== 1'b1) begin
        if (blk_on !== 1'b1 || det_az !== 1'b0)
          fail(CHECK_DECIDE, $sformatf("DET_CLK rose with BLK_ON %b and DET_AZ %b", blk_on, det_az));
        if (quiet_held < SETTLE_CYCLES + AUTOZERO_CYCLES)
          fail(CHECK_SETTLE, $sformatf("%0d cycles of settle and auto-zero before bit %0d, %0d needed",
                                       quiet_held, BITS - 1 - decisions, SETTLE_CYCLES + AUTOZERO_CYCLES));
        if (blocker_run < BLOCKER_CYCLES)
          fail(CHECK_BLOCKER, $sformatf("%0d cycles of blocker before bit %0d, %0d needed",
                                        blocker_run, BITS - 1 - decisions, BLOCKER_CYCLES));
        if (pending)
          fail(CHECK_DECIDE, $sformatf("second DET_CLK at code %0d", code));
        if (decisions >= BITS) begin
          fail(CHECK_BIT_COUNT, $sformatf("decision %0d at code %0d", decisions + 1, code));
        end else begin
          trial = result | (6'd1 << (BITS - 1 - decisions));
          if (code !== trial)
            fail(CHECK_TRIAL_CODE, $sformatf("code %0d at bit %0d, %0d expected", code, BITS - 1 - decisions, trial));
          if (det_out === 1'b0)
            result = result | (6'd1 << (BITS - 1 - decisions));
          else if (det_out !== 1'b1)
            fail(CHECK_BIT_RULE, $sformatf("DET_OUT %b at bit %0d", det_out, BITS - 1 - decisions));
        end
        decisions   = decisions + 1;
        pending     = 1'b1;
        movable     = 1'b1;
        quiet_held  = 0;
        blocker_run = 0;
      end

      if (done === 1'b1) begin
        finished = 1'b1;
        if (decisions != BITS)
          fail(CHECK_BIT_COUNT, $sformatf("%0d decisions before DONE", decisions));
        if (code !== result)
          fail(CHECK_BIT_RULE, $sformatf("code %0d at DONE, %0d from the decisions", code, result));
      end

      last_code    = code;
      last_det_clk = det_clk;
    end
  end

  // --------------------------------------------------------------------------
  // Exhaustive sweep of the model
  // --------------------------------------------------------------------------
  int best_code;

  initial begin
    real least_uv;
    least_uv  = 1.0e30;
    best_code = 0;
    for (int candidate = 0; candidate < 64; candidate++) begin
      if ((model.im2_dc_uv(candidate) < 0 ? -model.im2_dc_uv(candidate) : model.im2_dc_uv(candidate)) < least_uv) begin
        least_uv  = model.im2_dc_uv(candidate) < 0 ? -model.im2_dc_uv(candidate) : model.im2_dc_uv(candidate);
        best_code = candidate;
      end
    end
  end

  // --------------------------------------------------------------------------
  // One search from START to DONE, then the hold
  // --------------------------------------------------------------------------
  task automatic run_search();
    int waited;
    logic [5:0] held_code;

    // The bench acts 1 ps after each falling edge, once the monitor has sampled
    search_number = search_number + 1;
    @(negedge clk);
    #1;
    begin_search();
    start = 1'b1;
    @(negedge clk);
    #1;
    start = 1'b0;
    if (done !== 1'b0)
      fail(CHECK_RESTART, "DONE high after START");

    waited = 0;
    while (!finished && waited < TIMEOUT_CYCLES) begin
      @(negedge clk);
      waited = waited + 1;
    end
    if (!finished) begin
      fail(CHECK_TIMEOUT, $sformatf("no DONE within %0d cycles", TIMEOUT_CYCLES));
      searching = 1'b0;
      return;
    end

    $display("search %0d: code %0d after %0d cycles, best code %0d (%0.1f uV there, %0.1f uV at the searched code)",
             search_number, code, cycles, best_code, model.im2_dc_uv(best_code), model.im2_dc_uv(code));
    if (code > best_code + 1 || code + 1 < best_code)
      fail(CHECK_SEARCH, $sformatf("code %0d, best code %0d", code, best_code));
    else if (code != best_code)
      $display("miss: search %0d, code %0d, best code %0d, one LSB, within the limit", search_number, code, best_code);

    held_code = code;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (code !== held_code || done !== 1'b1 || blk_on !== 1'b0 || det_clk !== 1'b0)
        fail(CHECK_HOLD, $sformatf("CODE %0d DONE %b BLK_ON %b DET_CLK %b after DONE, code %0d held",
                                   code, done, blk_on, det_clk, held_code));
    end
    searching = 1'b0;
  endtask

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    for (int round = 0; round < SEARCHES; round++)
      run_search();

    $display("failed checks: %0d", failures);
    $finish;
  end

endmodule
