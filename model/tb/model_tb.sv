// ============================================================================
// model_tb.sv : model gain at the LO and in-band P1dB
// ============================================================================
`timescale 1ns/1ps

module model_tb;

  real emf, f_if_hz, vpin, vout;

  rx_chain chain (.emf(emf), .f_if_hz(f_if_hz), .vpin(vpin), .vout(vout));

  // Differential EMF for an available power in dBm, 100 ohm source
  function automatic real emf_for(input real power_dbm);
    return 2.0 * $sqrt(0.2 * 10.0 ** (power_dbm / 10.0));
  endfunction

  real gain_db, small_db, level_db, p1db;
  bit  found;

  initial begin
    // Gain for a tone at the LO frequency, -40 dBm as in the chain bench
    f_if_hz = 0.0;
    emf     = emf_for(-40.0);
    #1;
    gain_db = 20.0 * $log10(vout / vpin);
    $display("gain_db = %.4f", gain_db);

    // Gain against the IF frequency, -40 dBm
    for (f_if_hz = 1.0e5; f_if_hz < 1.01e8; f_if_hz *= 1.2589254) begin
      #1;
      $display("if_gain %.4e %.4f", f_if_hz, 20.0 * $log10(vout / vpin));
    end

    // In-band P1dB, 4 MHz IF, gain against the available power
    f_if_hz = 4.0e6;
    emf     = emf_for(-60.0);
    #1;
    small_db = 20.0 * $log10(vout / emf);
    found    = 1'b0;
    for (level_db = -60.0; level_db <= 10.0 && !found; level_db += 0.05) begin
      emf = emf_for(level_db);
      #1;
      if (20.0 * $log10(vout / emf) < small_db - 1.0) begin
        p1db  = level_db;
        found = 1'b1;
      end
    end
    if (found)
      $display("p1db_dbm = %.2f", p1db);
    else
      $display("error: no 1 dB compression up to 10 dBm");
    $finish;
  end

endmodule
