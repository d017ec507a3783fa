s11: input match of the LNTA into its mixer and TIA load
* ============================================================================
* s11.sp : input match of the LNTA into its mixer and TIA load
* ============================================================================
* The LNTA drives its mixers and TIAs with the I switches held on at von.
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param von = {vdd + 0.2}

.include bench/rx_held.spice

.ac lin 17 2.40e9 2.48e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let gamma  = 2*(v(rfp) - v(rfn))/v(emf) - 1
let s11db  = db(gamma)
let zin    = 100*(1 + gamma)/(1 - gamma)
let rin    = real(zin)/2
meas ac s11_db max s11db from=2.40e9 to=2.48e9
meas ac rin_side_ohm find rin at=2.44e9
* sweep kept for the datasheet's plot
wrdata s11.txt s11db

* LNTA signal-path devices: drain-source voltage beyond saturation, least
* of each pair written as (a + b - |a - b|)/2
op
let m_np = abs(@m.xlnta.xcore.xmnp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_nn = abs(@m.xlnta.xcore.xmnn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmnn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_pp = abs(@m.xlnta.xcore.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_pn = abs(@m.xlnta.xcore.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_sp = abs(@m.xlnta.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlnta.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
let m_sn = abs(@m.xlnta.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlnta.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let m_tp = abs(@m.xlnta.xcore.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_tn = abs(@m.xlnta.xcore.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xcore.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_cg_n_mv  = 1e3*(m_np + m_nn - abs(m_np - m_nn))/2
let sat_cg_p_mv  = 1e3*(m_pp + m_pn - abs(m_pp - m_pn))/2
let sat_sink_mv  = 1e3*(m_sp + m_sn - abs(m_sp - m_sn))/2
let sat_source_mv = 1e3*(m_tp + m_tn - abs(m_tp - m_tn))/2
let sat_n_mv = (sat_cg_n_mv + sat_sink_mv - abs(sat_cg_n_mv - sat_sink_mv))/2
let sat_p_mv = (sat_cg_p_mv + sat_source_mv - abs(sat_cg_p_mv - sat_source_mv))/2
let sat_margin_mv = (sat_n_mv + sat_p_mv - abs(sat_n_mv - sat_p_mv))/2
print sat_cg_n_mv sat_cg_p_mv sat_sink_mv sat_source_mv sat_margin_mv
.endc
.end
