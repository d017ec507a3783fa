// ============================================================================
// im2_det.sv : IM2 detector, low-pass, auto-zeroed gain, comparator
// ============================================================================
`timescale 1ns/1ps

module im2_det #(
  parameter real TAU1_NS    = 530.0,
  parameter real TAU2_NS    = 530.0,
  parameter real GAIN       = 180.0,
  parameter real OFFSET_UV  = 0.0,
  parameter real STEP_NS    = 10.0
) (
  input  real  vin_uv,
  input  logic det_az,
  input  logic det_clk,
  output logic det_out
);

  real lowpass1_uv = 0.0;
  real lowpass2_uv = 0.0;
  real stored_uv   = 0.0;
  bit  started     = 1'b0;

  // Two RC sections, forward Euler at STEP_NS, starting settled
  always #(STEP_NS) begin
    if (!started) begin
      lowpass1_uv = vin_uv;
      lowpass2_uv = vin_uv;
      stored_uv   = vin_uv;
      started     = 1'b1;
    end
    lowpass1_uv = lowpass1_uv + (vin_uv - lowpass1_uv) * STEP_NS / TAU1_NS;
    lowpass2_uv = lowpass2_uv + (lowpass1_uv - lowpass2_uv) * STEP_NS / TAU2_NS;
    if (det_az)
      stored_uv = lowpass2_uv;
  end

  // Auto-zeroed gain and comparator
  initial det_out = 1'b0;
  always @(posedge det_clk)
    det_out <= (GAIN * (lowpass2_uv - stored_uv + OFFSET_UV) > 0.0);

endmodule
