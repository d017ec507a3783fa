// ============================================================================
// rx_chain.sv : LNTA, mixer and TIA of one path
// ============================================================================
`timescale 1ns/1ps

// The source drives the pins through 50 ohm a side, so the pin voltage is
// the EMF divided against the LNTA's input impedance.
module rx_chain (
  input  real emf,
  input  real f_if_hz,
  output real vpin,
  output real vout
);

  `include "model_params.svh"

  real pin_re, pin_im, divider_re, divider_im, denominator;
  real irf_re, irf_im, ibb_re, ibb_im, out_re, out_im;

  // Pin voltage, EMF over (100 + Zin) differential
  always @* begin
    denominator = (100.0 + 2.0 * LNTA_RIN_OHM) * (100.0 + 2.0 * LNTA_RIN_OHM) +
                  4.0 * LNTA_XIN_OHM * LNTA_XIN_OHM;
    divider_re  = (2.0 * LNTA_RIN_OHM * (100.0 + 2.0 * LNTA_RIN_OHM) +
                   4.0 * LNTA_XIN_OHM * LNTA_XIN_OHM) / denominator;
    divider_im  = (2.0 * LNTA_XIN_OHM * 100.0) / denominator;
    pin_re      = emf * divider_re;
    pin_im      = emf * divider_im;
    vpin        = $sqrt(pin_re * pin_re + pin_im * pin_im);
  end

  lnta  lnta_stage  (.vin_re(pin_re), .vin_im(pin_im), .iout_re(irf_re), .iout_im(irf_im));
  mixer mixer_stage (.irf_re(irf_re), .irf_im(irf_im), .ibb_re(ibb_re), .ibb_im(ibb_im));
  tia   tia_stage   (.iin_re(ibb_re), .iin_im(ibb_im), .f_if_hz(f_if_hz),
                     .vout_re(out_re), .vout_im(out_im));

  always @* vout = $sqrt(out_re * out_re + out_im * out_im);

endmodule
