// ============================================================================
// rx_model.sv : I path seen by the calibration logic
// ============================================================================
`timescale 1ns/1ps

module rx_model (
  input  logic [5:0] code,
  input  logic       blk_on,
  input  logic       det_az,
  input  logic       det_clk,
  output logic       det_out
);

  `include "model_params.svh"

  im2_term im2 ();

  function automatic real im2_dc_uv(input real trial_code);
    return im2.im2_dc_uv(trial_code);
  endfunction

  // Bodies settle to each new code
  real body_code = 32.0;
  real i_out_uv;

  always #(STEP_NS) begin
    body_code = body_code + (code - body_code) * STEP_NS / BODY_TAU_NS;
    i_out_uv  = STATIC_OFFSET_UV + (blk_on ? im2_dc_uv(body_code) : 0.0);
  end

  im2_det #(
    .TAU1_NS   (DET_TAU1_NS),
    .TAU2_NS   (DET_TAU2_NS),
    .GAIN      (DET_GAIN),
    .OFFSET_UV (DET_OFFSET_UV),
    .STEP_NS   (STEP_NS)
  ) detector (
    .vin_uv  (i_out_uv),
    .det_az  (det_az),
    .det_clk (det_clk),
    .det_out (det_out)
  );

endmodule
