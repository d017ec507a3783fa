// ============================================================================
// im2_term.sv : I-path IM2 under the blocker against the body code
// ============================================================================
`timescale 1ns/1ps

module im2_term;

  `include "model_params.svh"

  // Switch thresholds at a code. trim_dac and the body effect are taken as
  // straight lines between the code ends, where the thresholds are read.
  function automatic real threshold_a(input real trial_code);
    return VTH_A_0 + (VTH_A_63 - VTH_A_0) * trial_code / 63.0;
  endfunction

  function automatic real threshold_b(input real trial_code);
    return VTH_B_0 + (VTH_B_63 - VTH_B_0) * trial_code / 63.0;
  endfunction

  // IM2 under the blocker. The blocker voltage at a switch's source moves
  // its window edges, and the charge that the blocker current carries over
  // a moved edge leaves a DC. Over the edges of a gate this weighs each
  // switch's threshold by the curvature of that gate's edge at its crossing,
  // EDGE_CURVATURE_P and _N, f_LO times the sum over the edges of
  // (d|slope|/dV)/slope^2. A and C share gate_p, B and D gate_n, and half
  // the product's differential current reaches the TIA.
  function automatic real im2_dc_uv(input real trial_code);
    return 1.0e6 * TIA_ZT_OHM * 0.5 * BLOCKER_PRODUCT_W *
           (EDGE_CURVATURE_P * (threshold_a(trial_code) - VTH_C) -
            EDGE_CURVATURE_N * (threshold_b(trial_code) - VTH_D));
  endfunction

endmodule
