iq: quadrature of the 4 MHz I and Q outputs
* ============================================================================
* iq.sp : quadrature of the 4 MHz I and Q outputs
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo = 2.44e9
.param frf = 2.444e9
.param prf = -40
.param arf = {sqrt(200*1e-3*10**(prf/10))}

* ----------------------------------------------------------------------------
* Supply, LO and controls at reset
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1

* ----------------------------------------------------------------------------
* RF tone 4 MHz above the LO
* ----------------------------------------------------------------------------
Vrfp    sp 0 SIN(0 {arf} {frf} 0)
Vrfn    sn 0 SIN(0 {-arf} {frf} 0)
Rsp     sp rfp 50
Rsn     sn rfn 50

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
.save v(bbip) v(bbin) v(bbqp) v(bbqn)
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
.tran 0.5n 460n 0 10p

* ----------------------------------------------------------------------------
* Outputs for the phase fit
* ----------------------------------------------------------------------------
.control
run
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
meas tran i_swing pp bbi from=200n to=460n
meas tran q_swing pp bbq from=200n to=460n
linearize bbi bbq
wrdata iq.txt bbi bbq
.endc
.end
