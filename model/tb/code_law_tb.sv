// ============================================================================
// code_law_tb.sv : model's blocker DC at every code and its step
// ============================================================================
`timescale 1ns/1ps

module code_law_tb;

  im2_term im2 ();

  initial begin
    #1;
    for (int code = 0; code < 64; code++)
      $display("dc_code%0d_uv = %.3f", code, im2.im2_dc_uv(code));
    $display("step_uv = %.4f", (im2.im2_dc_uv(63) - im2.im2_dc_uv(0)) / 63.0);
    $finish;
  end

endmodule
