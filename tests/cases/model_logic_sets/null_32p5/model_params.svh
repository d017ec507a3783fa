// ============================================================================
// model_params.svh : hand-made test input, null at code 32.5
// ============================================================================
// The stub's values with the null moved to code 32.5 and a step of 120.0 uV per
// code. Made by hand to test the search, not taken from a block run.
localparam real STEP_NS          = 10.0;
localparam real IM2_STEP_UV      = 120.0;
localparam real IM2_NULL_CODE    = 32.5;
localparam real STATIC_OFFSET_UV = 15700.0;
localparam real BODY_TAU_NS      = 300.0;
localparam real DET_TAU1_NS      = 530.0;
localparam real DET_TAU2_NS      = 530.0;
localparam real DET_GAIN         = 183.0;
localparam real DET_OFFSET_UV    = -0.7;
