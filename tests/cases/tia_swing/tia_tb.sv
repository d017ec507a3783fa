// ============================================================================
// tia_tb.sv : TIA model output for a few typed input currents
// ============================================================================
`timescale 1ns/1ps

module tia_tb;

  real iin_re, iin_im, f_if_hz, vout_re, vout_im;

  tia dut (.iin_re(iin_re), .iin_im(iin_im), .f_if_hz(f_if_hz),
           .vout_re(vout_re), .vout_im(vout_im));

  task automatic show(input string name, input real in_re, input real in_im);
    iin_re = in_re;
    iin_im = in_im;
    #1;
    $display("%s = %.6e %.6e", name, vout_re, vout_im);
  endtask

  initial begin
    f_if_hz = 0.0;
    show("small", 50.0e-6, 0.0);
    show("between", 250.0e-6, 0.0);
    show("last_row", 400.0e-6, 0.0);
    show("beyond", 800.0e-6, 0.0);
    show("turned", 0.0, 400.0e-6);
    $finish;
  end

endmodule
