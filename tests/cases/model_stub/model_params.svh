// ============================================================================
// model_params.svh : hand-typed parameter set for the logic bench's first cut
// ============================================================================
// Values typed from run T2 (tt, seed 1, -10 dBm) and the detector bench at tt;
// the trim bench generates these per seed from block runs.
localparam real STEP_NS          = 10.0;
localparam real IM2_STEP_UV      = 63.9;
localparam real IM2_NULL_CODE    = 23.5;
localparam real STATIC_OFFSET_UV = 15700.0;
localparam real BODY_TAU_NS      = 300.0;
localparam real DET_TAU1_NS      = 530.0;
localparam real DET_TAU2_NS      = 530.0;
localparam real DET_GAIN         = 183.0;
localparam real DET_OFFSET_UV    = -0.7;
