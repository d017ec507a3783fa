lo_stopped: LNTA output common mode of the whole receiver with the LO stopped
* ============================================================================
* lo_stopped.sp : receiver from a supply ramp with its LO stopped
* ============================================================================
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param tramp = 1u
.param tstep = 2.2u
.param tend  = 2.6u

* ----------------------------------------------------------------------------
* Supply ramp, controls at reset, LO pins static low
* ----------------------------------------------------------------------------
Vsrc    vsrc 0 pwl(0 0 {tramp} {vdd})
Rsrc    vsrc vdd 0.5
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
Rlo0    lo0   0 50
Rlo90   lo90  0 50
Rlo180  lo180 0 50
Rlo270  lo270 0 50

* ----------------------------------------------------------------------------
* RF port: 2 mV common-mode step on both pins at tstep
* ----------------------------------------------------------------------------
Vcm     scm 0 pwl(0 0 {tstep} 0 {tstep+1n} 2m)
Rsp     scm rfp 50
Rsn     scm rfn 50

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

.save v(xrx.rfop) v(xrx.rfon) v(rfp) v(rfn) v(vdd)
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
* No initial condition: the state grows from the ramp alone. VCM settles for
* about a microsecond after the ramp, so the step comes 1.2 us after it.
.tran 1n {tend} 0 1n uic

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let cm_out = (v(xrx.rfop) + v(xrx.rfon))/2
let cm_pin = (v(rfp) + v(rfn))/2
meas tran ripple_before pp cm_out from=2.1u to=2.2u
meas tran ripple_out pp cm_out from=2.5u to=2.6u
meas tran ripple_pin pp cm_pin from=2.5u to=2.6u
meas tran cm_level avg cm_out from=2.5u to=2.6u
let ripple_before_mv = 1e3*ripple_before
let ripple_mv        = 1e3*ripple_out
let pin_ripple_mv    = 1e3*ripple_pin
let cm_level_v       = cm_level
print ripple_before_mv ripple_mv pin_ripple_mv cm_level_v
.endc
.end
