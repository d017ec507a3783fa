// ============================================================================
// model_params.svh : hand-typed parameter set for the logic bench's first cut
// ============================================================================
// Thresholds placed so that the model's IM2 law has the step and null of run
// T2 at seed 1 (63.9 uV a code, null at code 23.5, tt, -10 dBm), with block
// figures typed from the tt block runs and the detector bench at tt. The
// trim bench writes such a file for every sample from its own block runs.
localparam real STEP_NS           = 10.0;
localparam real TIA_ZT_OHM        = 6663.0;
localparam real BLOCKER_PRODUCT_W = 7.26e-5;
localparam real EDGE_CURVATURE_P  = -0.19;
localparam real EDGE_CURVATURE_N  = -0.19;
localparam real VTH_A_0           = 0.6996767;
localparam real VTH_A_63          = 0.6558760;
localparam real VTH_B_0           = 0.6670000;
localparam real VTH_B_63          = 0.7108007;
localparam real VTH_C             = 0.6670000;
localparam real VTH_D             = 0.6670000;
localparam real STATIC_OFFSET_UV  = 15700.0;
localparam real BODY_TAU_NS       = 300.0;
localparam real DET_TAU1_NS       = 530.0;
localparam real DET_TAU2_NS       = 530.0;
localparam real DET_GAIN          = 183.0;
localparam real DET_OFFSET_UV     = -0.7;
