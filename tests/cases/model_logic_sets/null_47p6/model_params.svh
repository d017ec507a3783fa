// ============================================================================
// model_params.svh : hand-made test input, null at code 47.6
// ============================================================================
// The stub's values with the null moved to code 47.6 and a step of 8.0 uV per
// code. Made by hand to test the search, not taken from a block run.
// Thresholds are placed so that the model's IM2 law has that step and null.
localparam real STEP_NS           = 10.0;
localparam real TIA_ZT_OHM        = 6663.0;
localparam real BLOCKER_PRODUCT_W = 7.26e-5;
localparam real EDGE_CURVATURE_P  = -0.19;
localparam real EDGE_CURVATURE_N  = -0.19;
localparam real VTH_A_0           = 0.6752864;
localparam real VTH_A_63          = 0.6698028;
localparam real VTH_B_0           = 0.6670000;
localparam real VTH_B_63          = 0.6724837;
localparam real VTH_C             = 0.6670000;
localparam real VTH_D             = 0.6670000;
localparam real STATIC_OFFSET_UV  = 15700.0;
localparam real BODY_TAU_NS       = 300.0;
localparam real DET_TAU1_NS       = 530.0;
localparam real DET_TAU2_NS       = 530.0;
localparam real DET_GAIN          = 183.0;
localparam real DET_OFFSET_UV     = -0.7;
