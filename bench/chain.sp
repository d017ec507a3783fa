chain: conversion gain and power of the whole receiver
* ============================================================================
* chain.sp : conversion gain and power of the whole receiver
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param prf   = -40
.param arf   = {sqrt(200*1e-3*10**(prf/10))}
.param tflip = 400n

* ----------------------------------------------------------------------------
* Supply, LO and controls at reset
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1

* ----------------------------------------------------------------------------
* RF tone at the LO frequency, phase flipped at tflip
* ----------------------------------------------------------------------------
* arf is each side's EMF for prf into a 50 ohm port through an ideal 1:2
* balun. tflip is a whole number of RF periods, so the flip is at a zero.
Vrfp1   sp1 0   SIN(0 {arf} {flo} 0)
Vrfp2   sp  sp1 SIN(0 {-2*arf} {flo} {tflip})
Vrfn1   sn1 0   SIN(0 {-arf} {flo} 0)
Vrfn2   sn  sn1 SIN(0 {2*arf} {flo} {tflip})
Rsp     sp  rfp 50
Rsn     sn  rfn 50

* ----------------------------------------------------------------------------
* Receiver and its loads
* ----------------------------------------------------------------------------
Xrx     vdd 0 rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn
+       code5 code4 code3 code2 code1 code0 det_az det_clk det_out rx_top
Cbip    bbip 0 1p
Cbin    bbin 0 1p
Cbqp    bbqp 0 1p
Cbqn    bbqn 0 1p
Cdet    det_out 0 10f

.nodeset v(xrx.xdet.q)=0 v(xrx.xdet.qb)={vdd}
.save v(vdd) v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
.save v(xrx.rfop) v(xrx.rfon) v(xrx.xmixi.gate_p) v(xrx.xmixi.gate_n)
.save @m.xrx.xmixi.xa1.msky130_fd_pr__nfet_01v8[gds] @m.xrx.xmixi.xa2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xrx.xmixi.xb1.msky130_fd_pr__nfet_01v8[gds] @m.xrx.xmixi.xb2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xrx.xmixi.xc1.msky130_fd_pr__nfet_01v8[gds] @m.xrx.xmixi.xc2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xrx.xmixi.xd1.msky130_fd_pr__nfet_01v8[gds] @m.xrx.xmixi.xd2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xrx.xmixi.xa1.msky130_fd_pr__nfet_01v8[vth] @m.xrx.xmixi.xb1.msky130_fd_pr__nfet_01v8[vth]
.save @m.xrx.xmixi.xc1.msky130_fd_pr__nfet_01v8[vth] @m.xrx.xmixi.xd1.msky130_fd_pr__nfet_01v8[vth]
.tran 0.5n 600n 0 10p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let rfd  = v(rfp) - v(rfn)
let rfs  = rfd * sin(2*pi*2.44e9*time)
let rfc  = rfd * cos(2*pi*2.44e9*time)
let bbi  = v(bbip) - v(bbin)
let bbq  = v(bbqp) - v(bbqn)
let pwr  = -v(vdd) * i(vdd)
meas tran rf_sin integ rfs from=300n to=400n
meas tran rf_cos integ rfc from=300n to=400n
meas tran i_before avg bbi from=390n to=400n
meas tran q_before avg bbq from=390n to=400n
meas tran i_after  avg bbi from=590n to=600n
meas tran q_after  avg bbq from=590n to=600n
meas tran supply_w avg pwr from=300n to=400n
let rf_amplitude = 2/100n * sqrt(rf_sin^2 + rf_cos^2)
let bb_amplitude = 0.5 * sqrt((i_after - i_before)^2 + (q_after - q_before)^2)
let gain_db      = 20*log10(bb_amplitude/rf_amplitude)
let power_mw     = 1e3 * supply_w
let rf_mv        = 1e3 * rf_amplitude
let bb_mv        = 1e3 * bb_amplitude
print rf_mv bb_mv gain_db power_mw

* I mixer switches: least Ron of each (two halves) and its conduction window
* at its own threshold, in percent of the LO period
let on_a = (v(xrx.xmixi.gate_p) - v(xrx.rfop) - @m.xrx.xmixi.xa1.msky130_fd_pr__nfet_01v8[vth]) gt 0
let on_b = (v(xrx.xmixi.gate_n) - v(xrx.rfop) - @m.xrx.xmixi.xb1.msky130_fd_pr__nfet_01v8[vth]) gt 0
let on_c = (v(xrx.xmixi.gate_p) - v(xrx.rfon) - @m.xrx.xmixi.xc1.msky130_fd_pr__nfet_01v8[vth]) gt 0
let on_d = (v(xrx.xmixi.gate_n) - v(xrx.rfon) - @m.xrx.xmixi.xd1.msky130_fd_pr__nfet_01v8[vth]) gt 0
let ga = @m.xrx.xmixi.xa1.msky130_fd_pr__nfet_01v8[gds] + @m.xrx.xmixi.xa2.msky130_fd_pr__nfet_01v8[gds]
let gb = @m.xrx.xmixi.xb1.msky130_fd_pr__nfet_01v8[gds] + @m.xrx.xmixi.xb2.msky130_fd_pr__nfet_01v8[gds]
let gc = @m.xrx.xmixi.xc1.msky130_fd_pr__nfet_01v8[gds] + @m.xrx.xmixi.xc2.msky130_fd_pr__nfet_01v8[gds]
let gd = @m.xrx.xmixi.xd1.msky130_fd_pr__nfet_01v8[gds] + @m.xrx.xmixi.xd2.msky130_fd_pr__nfet_01v8[gds]
meas tran window_a avg on_a from=300n to=400n
meas tran window_b avg on_b from=300n to=400n
meas tran window_c avg on_c from=300n to=400n
meas tran window_d avg on_d from=300n to=400n
meas tran gmax_a max ga from=300n to=400n
meas tran gmax_b max gb from=300n to=400n
meas tran gmax_c max gc from=300n to=400n
meas tran gmax_d max gd from=300n to=400n
let window_a_pct = 100*window_a
let window_b_pct = 100*window_b
let window_c_pct = 100*window_c
let window_d_pct = 100*window_d
let ron_a_ohm = 1/gmax_a
let ron_b_ohm = 1/gmax_b
let ron_c_ohm = 1/gmax_c
let ron_d_ohm = 1/gmax_d
print ron_a_ohm ron_b_ohm ron_c_ohm ron_d_ohm
print window_a_pct window_b_pct window_c_pct window_d_pct
.endc
.end
