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
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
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
* static output offsets, the mean of the levels before and after the flip
let i_offset_mv  = 1e3 * (i_before + i_after) / 2
let q_offset_mv  = 1e3 * (q_before + q_after) / 2
print rf_mv bb_mv gain_db power_mw i_offset_mv q_offset_mv

* Phase flip as a step of the TIA loops, for step_response.py
wrdata step.txt bbi bbq
.endc
.end
