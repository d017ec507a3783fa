// ============================================================================
// tia.sv : TIA, baseband current to output voltage
// ============================================================================
`timescale 1ns/1ps

// Transimpedance with one pole, and the output swing of a DC sweep of the
// transistor TIA taken as a describing function for the IF tone.
module tia (
  input  real iin_re,
  input  real iin_im,
  input  real f_if_hz,
  output real vout_re,
  output real vout_im
);

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;

  // Static transfer, output against input current
  function automatic real transfer(input real current);
    integer k;
    real    fraction;
    if (current <= tia_table_iin(0))
      return tia_table_vout(0);
    for (k = 1; k < TIA_TABLE_ROWS; k++)
      if (current <= tia_table_iin(k)) begin
        fraction = (current - tia_table_iin(k-1)) /
                   (tia_table_iin(k) - tia_table_iin(k-1));
        return tia_table_vout(k-1) + fraction *
               (tia_table_vout(k) - tia_table_vout(k-1));
      end
    return tia_table_vout(TIA_TABLE_ROWS-1);
  endfunction

  // Fundamental of the transfer for a sine of this amplitude, over its slope
  function automatic real compression(input real amplitude);
    integer step;
    real    phase, sum, slope;
    slope = (transfer(1e-6) - transfer(-1e-6)) / 2e-6;
    if (amplitude < 1e-9)
      return 1.0;
    sum = 0.0;
    for (step = 0; step < 256; step++) begin
      phase = 2.0 * PI * (step + 0.5) / 256.0;
      sum   = sum + transfer(amplitude * $sin(phase)) * $sin(phase);
    end
    return (2.0 * sum / 256.0) / (slope * amplitude);
  endfunction

  real amplitude, gain_re, gain_im, pole_ratio, squeeze;

  always @* begin
    amplitude  = $sqrt(iin_re * iin_re + iin_im * iin_im);
    pole_ratio = f_if_hz / TIA_POLE_HZ;
    gain_re    =  TIA_ZT_OHM / (1.0 + pole_ratio * pole_ratio);
    gain_im    = -TIA_ZT_OHM * pole_ratio / (1.0 + pole_ratio * pole_ratio);
    squeeze    = compression(amplitude * $sqrt(gain_re * gain_re + gain_im * gain_im) / TIA_ZT_OHM);
    vout_re    = squeeze * (gain_re * iin_re - gain_im * iin_im);
    vout_im    = squeeze * (gain_re * iin_im + gain_im * iin_re);
  end

endmodule
