// ============================================================================
// mixer.sv : 25% passive mixer, RF current to baseband current
// ============================================================================
`timescale 1ns/1ps

// A switch that conducts for a fraction d of the LO period passes the
// fundamental of its window, 2 sin(pi d) / pi, and the I path takes the
// difference of its two windows. The LNTA's current is read into four I
// switches held on in parallel pairs, and in operation one switch of each
// pair conducts at a time, so the current divides against the LNTA's output
// resistance once more.
module mixer (
  input  real irf_re,
  input  real irf_im,
  output real ibb_re,
  output real ibb_im
);

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;

  real conversion, division;

  always @* begin
    conversion = $sqrt(2.0) / PI * $sin(PI * SWITCH_WINDOW) / $sin(PI / 4.0);
    division   = (LNTA_ROUT_OHM + SWITCH_RON_OHM / 2.0) /
                 (LNTA_ROUT_OHM + SWITCH_RON_OHM);
    ibb_re     = conversion * division * irf_re;
    ibb_im     = conversion * division * irf_im;
  end

endmodule
