s11: input match of the LNTA into its mixer and TIA load
* ============================================================================
* s11.sp : input match of the LNTA into its mixer and TIA load
* ============================================================================
* An .ac analysis sees the LO pins static, where every switch gate sits at VG
* and the switches are off. The I mixer's VG is therefore held at von, the
* peak of the coupled gate pulse, so its switches conduct as in their slot.
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param von = {vdd + 0.2}

* ----------------------------------------------------------------------------
* Supply and controls at reset
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
Vgon    vgon 0 {von}
Vlo     lo 0 0
Rlo0    lo lo0 50
Rlo90   lo lo90 50
Rlo180  lo lo180 50
Rlo270  lo lo270 50

* ----------------------------------------------------------------------------
* Differential port through an ideal balun
* ----------------------------------------------------------------------------
Vemf    emf 0 DC 0 AC 1
Ep      sp 0 emf 0 0.5
En      sn 0 emf 0 -0.5
Rsp     sp rfp 50
Rsn     sn rfn 50

* ----------------------------------------------------------------------------
* LNTA with its loads
* ----------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xlnta   rfp rfn rfop rfon vcm ib_lnta vdd 0 lnta
Xmixi   rfop rfon bbi_p bbi_n lo0 lo180 vgon vb1 vb2 vmid vdd 0 mixer
Xmixq   rfop rfon bbq_p bbq_n lo90 lo270 vg vmid vmid vmid vdd 0 mixer
Xtiai   bbi_p bbi_n bbip bbin vcm ib_tiai vdd 0 tia
Xtiaq   bbq_p bbq_n bbqp bbqn vcm ib_tiaq vdd 0 tia
Xdet    bbip bbin det_az det_clk det_out ib_det vdd 0 im2_det
Cw_rfop rfop 0 25f
Cw_rfon rfon 0 25f
Cdet    det_out 0 10f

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
