trim_step: blocker-induced DC at the I output against the trim code
* ============================================================================
* trim_step.sp : blocker-induced DC at the I output against the trim code
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param fblk  = 2.544e9
.param pblk  = -10
.param ablk  = {sqrt(200*1e-3*10**(pblk/10))}
.param ton   = 300n
.param code  = 0

* ----------------------------------------------------------------------------
* Supply, LO and controls
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code={code} az=1

* ----------------------------------------------------------------------------
* Blocker 100 MHz above the channel, switched on at ton
* ----------------------------------------------------------------------------
* The blocker starts at ton from a zero crossing
Vblkp   sp 0 SIN(0 {ablk} {fblk} {ton})
Vblkn   sn 0 SIN(0 {-ablk} {fblk} {ton})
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
.save v(bbip) v(bbin)
.tran 0.5n 600n 0 10p

* ----------------------------------------------------------------------------
* DC change at codes 0, 32 and 63
* ----------------------------------------------------------------------------
* Each window is a whole number of blocker-to-LO beat periods (10 ns).
.control
foreach step 0 32 63
  alterparam code = $step
  reset
  run
  let bbi = v(bbip) - v(bbin)
  meas tran off_v avg bbi from=250n to=300n
  meas tran on_v  avg bbi from=550n to=600n
  let change_uv = 1e6*(on_v - off_v)
  echo dc_change_uv_code$step = $&change_uv
  destroy all
end
.endc
.end
