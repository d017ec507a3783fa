// ============================================================================
// trim_tb.sv : search, exhaustive sweep and IIP2 of one sample
// ============================================================================
`timescale 1ns/1ps

module trim_tb;

  `include "model_params.svh"

  localparam real PERIOD_NS = 31.25;
  localparam real PI        = 3.14159265358979;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] code;
  logic       blk_on, det_az, det_clk, det_out, done;

  cal_fsm search (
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

  // Pin voltage for an available power, source 100 ohm differential
  function automatic real pin_volts(input real power_dbm);
    real emf, zr, zx;
    emf = 2.0 * $sqrt(0.2 * 10.0 ** (power_dbm / 10.0));
    zr  = 2.0 * LNTA_RIN_OHM;
    zx  = 2.0 * LNTA_XIN_OHM;
    return emf * $sqrt((zr * zr + zx * zx) / ((100.0 + zr) * (100.0 + zr) + zx * zx));
  endfunction

  // Two-tone IIP2. Two equal tones give an IM2 product at their 4 MHz spacing
  // of twice the DC that one of them leaves, and it passes the TIA at 4 MHz.
  // The fundamental is referred through the in-band gain at 4 MHz.
  function automatic real iip2_for_dc_dbm(input real dc_uv);
    real fundamental, product;
    fundamental = $sqrt(2.0) / PI * LNTA_GM_S * TIA_ZT_4MHZ_OHM * pin_volts(TONE_DBM);
    product     = 2.0 * 1.0e-6 * (TONE_PRODUCT_W / BLOCKER_PRODUCT_W) *
                  (dc_uv < 0 ? -dc_uv : dc_uv) * TIA_ZT_4MHZ_OHM / TIA_ZT_OHM;
    return TONE_DBM + 20.0 * $log10(fundamental / product);
  endfunction

  function automatic real iip2_dbm(input real trial_code);
    return iip2_for_dc_dbm(model.im2_dc_uv(trial_code));
  endfunction

  integer trial, best_code, searched;
  real    least_uv, magnitude_uv;

  initial begin
    #(10 * PERIOD_NS) rst_n = 1'b1;
    #(4 * PERIOD_NS)  start = 1'b1;
    #(PERIOD_NS)      start = 1'b0;
    wait (done === 1'b1);
    searched = code;

    // Exhaustive sweep of the model's DC over the 64 codes
    least_uv  = 1.0e30;
    best_code = 0;
    for (trial = 0; trial < 64; trial++) begin
      magnitude_uv = model.im2_dc_uv(trial) < 0 ? -model.im2_dc_uv(trial) : model.im2_dc_uv(trial);
      if (magnitude_uv < least_uv) begin
        least_uv  = magnitude_uv;
        best_code = trial;
      end
    end

    $display("searched_code = %0d", searched);
    $display("best_code = %0d", best_code);
    $display("search_miss_lsb = %0d", searched > best_code ? searched - best_code : best_code - searched);
    $display("dc_searched_uv = %.3f", model.im2_dc_uv(searched));
    $display("step_uv = %.3f", (model.im2_dc_uv(63) - model.im2_dc_uv(0)) / 63.0);
    $display("dc_code0_uv = %.3f", model.im2_dc_uv(0));
    $display("dc_code63_uv = %.3f", model.im2_dc_uv(63));
    $display("iip2_dbm = %.3f", iip2_dbm(searched));
    $display("iip2_untrimmed_dbm = %.3f", iip2_dbm(32));
    $display("iip2_gain_db = %.3f", iip2_dbm(searched) - iip2_dbm(32));
    // IIP2 that 1 uV of blocker DC at the I output stands for, so that a
    // transistor line can be referred to the input in the same way
    $display("iip2_1uv_dbm = %.3f", iip2_for_dc_dbm(1.0));
    $display("det_offset_uv = %.4f", DET_OFFSET_UV);
    $finish;
  end

  // A search that never ends is a failure, not a hang
  initial begin
    #(4000 * PERIOD_NS);
    $display("error: no DONE after 4000 cycles");
    $finish;
  end

endmodule
