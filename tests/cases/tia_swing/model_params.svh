// ============================================================================
// model_params.svh : typed TIA table with known answers
// ============================================================================
// Small-signal transimpedance 4000 - j3000 ohm at the table's first rows,
// the same magnitude turned by -16.26 deg at 300 uA, and half of it turned
// by -53.13 deg at 400 uA.
localparam real TIA_ZT_OHM  = 5000.0;
localparam real TIA_POLE_HZ = 1.0e9;

localparam integer TIA_TABLE_ROWS = 4;
function automatic real tia_table_iamp(input integer row);
  case (row)
    0: return 100.0e-6;
    1: return 200.0e-6;
    2: return 300.0e-6;
    3: return 400.0e-6;
    default: return 0.0;
  endcase
endfunction
function automatic real tia_table_vout_re(input integer row);
  case (row)
    0: return 0.4;
    1: return 0.8;
    2: return 0.9;
    3: return 0.0;
    default: return 0.0;
  endcase
endfunction
function automatic real tia_table_vout_im(input integer row);
  case (row)
    0: return -0.3;
    1: return -0.6;
    2: return -1.2;
    3: return -1.0;
    default: return 0.0;
  endcase
endfunction
