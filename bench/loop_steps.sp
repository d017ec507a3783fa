loop_steps: common-mode loops after a supply step with the LO running
* ============================================================================
* loop_steps.sp : common-mode loops after a supply step with the LO running
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param tstep = 800n
.param dvdd  = 50m

* ----------------------------------------------------------------------------
* Supply stepped by dvdd in 1 ns, LO running, RF port quiet
* ----------------------------------------------------------------------------
Vdd     vdd 0 PWL(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd + dvdd})
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
Rsp     rfp 0 50
Rsn     rfn 0 50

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
.save v(xrx.rfop) v(xrx.rfon) v(bbip) v(bbin) v(bbqp) v(bbqn)
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
.tran 0.5n 2000n 0 10p

* ----------------------------------------------------------------------------
* Common modes for step_response.py
* ----------------------------------------------------------------------------
.control
run
let lnta_cm = (v(xrx.rfop) + v(xrx.rfon))/2
let tia_i_cm = (v(bbip) + v(bbin))/2
let tia_q_cm = (v(bbqp) + v(bbqn))/2
meas tran lnta_early avg lnta_cm from=690n to=700n
meas tran lnta_late  avg lnta_cm from=790n to=800n
let lnta_cm_drift_mv = 1e3*(lnta_late - lnta_early)
print lnta_cm_drift_mv
wrdata step.txt lnta_cm tia_i_cm tia_q_cm
.endc
.end
