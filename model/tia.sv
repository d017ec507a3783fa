// ============================================================================
// tia.sv : TIA, baseband current to output voltage
// ============================================================================
`timescale 1ns/1ps

// vout = Zt(f) S(|iin|) iin. Zt(f) is the transimpedance with one pole. S(a)
// is Z(a) / Z(0), where Z(a) is the output fundamental over the input
// amplitude a in a 4 MHz transient of the transistor TIA, in magnitude and
// phase, and its first row stands for Z(0). S is read at 4 MHz and applied
// at every IF.
module tia (
  input  real iin_re,
  input  real iin_im,
  input  real f_if_hz,
  output real vout_re,
  output real vout_im
);

  `include "model_params.svh"

  // Output fundamental of a table row, in phase or in quadrature
  function automatic real table_vout(input integer row, input bit quadrature);
    return quadrature ? tia_table_vout_im(row) : tia_table_vout_re(row);
  endfunction

  // Transimpedance at the IF for an input amplitude, one part of it
  function automatic real large_signal_z(input real amplitude, input bit quadrature);
    integer k;
    real    fraction;
    if (amplitude <= tia_table_iamp(0))
      return table_vout(0, quadrature) / tia_table_iamp(0);
    for (k = 1; k < TIA_TABLE_ROWS; k++)
      if (amplitude <= tia_table_iamp(k)) begin
        fraction = (amplitude - tia_table_iamp(k-1)) /
                   (tia_table_iamp(k) - tia_table_iamp(k-1));
        return (table_vout(k-1, quadrature) + fraction *
                (table_vout(k, quadrature) - table_vout(k-1, quadrature))) / amplitude;
      end
    // beyond the table: output held at its last value
    return table_vout(TIA_TABLE_ROWS-1, quadrature) / amplitude;
  endfunction

  real amplitude, pole_ratio, gain_re, gain_im;
  real z_re, z_im, small_re, small_im, small_mag2, squeeze_re, squeeze_im;
  real total_re, total_im;

  always @* begin
    amplitude  = $sqrt(iin_re * iin_re + iin_im * iin_im);

    // Small-signal transimpedance
    pole_ratio = f_if_hz / TIA_POLE_HZ;
    gain_re    =  TIA_ZT_OHM / (1.0 + pole_ratio * pole_ratio);
    gain_im    = -TIA_ZT_OHM * pole_ratio / (1.0 + pole_ratio * pole_ratio);

    // Large-signal ratio S
    z_re       = large_signal_z(amplitude, 1'b0);
    z_im       = large_signal_z(amplitude, 1'b1);
    small_re   = large_signal_z(0.0, 1'b0);
    small_im   = large_signal_z(0.0, 1'b1);
    small_mag2 = small_re * small_re + small_im * small_im;
    squeeze_re = (z_re * small_re + z_im * small_im) / small_mag2;
    squeeze_im = (z_im * small_re - z_re * small_im) / small_mag2;

    // Output
    total_re   = gain_re * squeeze_re - gain_im * squeeze_im;
    total_im   = gain_re * squeeze_im + gain_im * squeeze_re;
    vout_re    = total_re * iin_re - total_im * iin_im;
    vout_im    = total_re * iin_im + total_im * iin_re;
  end

endmodule
