// ============================================================================
// code_law_tb.sv : model's blocker DC at the code ends and its step
// ============================================================================
`timescale 1ns/1ps

module code_law_tb;

  im2_term im2 ();

  initial begin
    #1;
    $display("dc_code0_uv = %.3f", im2.im2_dc_uv(0));
    $display("dc_code63_uv = %.3f", im2.im2_dc_uv(63));
    $display("step_uv = %.4f", (im2.im2_dc_uv(63) - im2.im2_dc_uv(0)) / 63.0);
    $finish;
  end

endmodule
