// ============================================================================
// lnta.sv : LNTA, RF voltage at the pins to output current
// ============================================================================
`timescale 1ns/1ps

// Phasors at the RF carry their amplitude and phase as (re, im) pairs. The
// large-signal transfer is the fundamental of the output current against
// the pin amplitude, read from an RF transient of the transistor LNTA.
module lnta (
  input  real vin_re,
  input  real vin_im,
  output real iout_re,
  output real iout_im
);

  `include "model_params.svh"

  // Fundamental transconductance at a pin amplitude
  function automatic real large_signal_gm(input real amplitude);
    integer k;
    real    fraction;
    if (amplitude <= lnta_table_vamp(0))
      return lnta_table_iamp(0) / lnta_table_vamp(0);
    for (k = 1; k < LNTA_TABLE_ROWS; k++)
      if (amplitude <= lnta_table_vamp(k)) begin
        fraction = (amplitude - lnta_table_vamp(k-1)) /
                   (lnta_table_vamp(k) - lnta_table_vamp(k-1));
        return (lnta_table_iamp(k-1) + fraction *
                (lnta_table_iamp(k) - lnta_table_iamp(k-1))) / amplitude;
      end
    // beyond the table: current held at its last value
    return lnta_table_iamp(LNTA_TABLE_ROWS-1) / amplitude;
  endfunction

  real amplitude, gm;

  always @* begin
    amplitude = $sqrt(vin_re * vin_re + vin_im * vin_im);
    gm        = LNTA_GM_S * large_signal_gm(amplitude) / large_signal_gm(0.0);
    iout_re   = gm * vin_re;
    iout_im   = gm * vin_im;
  end

endmodule
