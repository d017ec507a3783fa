detector : IM2 detector sign for +0.4 mV and -0.4 mV steps with 100 MHz residue
* ==========================================================================
* detector.sp : im2_det decisions after auto-zero, blocker residue beneath
* ==========================================================================
.include spice/bias.spice
.include spice/im2_det.spice

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
.param tedge = 200p
.param tramp = 50n
.param taz1  = 4u
.param tclk1 = 8u
.param taz2  = 8.5u
.param tmid2 = 12.5u
.param tclk2 = 16.5u
.param vstep = 0.4m
.param vtone = 0.21

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib bias
XLl     ib_lnta ib_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLi     ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq     ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Input: TIA output resistance, common mode VDD/2, step and tone
* --------------------------------------------------------------------------
* The step and the 100 MHz tone are on while DET_AZ is low, as the blocker is.
* The tone ramps over 50 ns, because a sine switched on at once carries a DC
* area of its own that the low-pass would hold for microseconds.
Vstep   step  0     pwl(0 0 {taz1} 0 {taz1+tedge} {vstep} {taz2} {vstep} {taz2+tedge} 0
+                       {tmid2} 0 {tmid2+tedge} {-vstep})
Vgate   gate  0     pwl(0 0 {taz1} 0 {taz1+tramp} 1 {taz2-tramp} 1 {taz2} 0
+                       {tmid2} 0 {tmid2+tramp} 1)
Bsrcp   srcp  0     v = {vdd/2} + v(step)/2 + {vtone/2}*sin(6.283185e8*time)*v(gate)
Bsrcn   srcn  0     v = {vdd/2} - v(step)/2 - {vtone/2}*sin(6.283185e8*time)*v(gate)
Rsp     srcp  inp   200
Rsn     srcn  inn   200

* --------------------------------------------------------------------------
* Controls through 50 ohm
* --------------------------------------------------------------------------
Vaz     azs   0     pwl(0 {vdd} {taz1} {vdd} {taz1+tedge} 0 {taz2} 0 {taz2+tedge} {vdd}
+                       {tmid2} {vdd} {tmid2+tedge} 0)
Vclk    clks  0     pwl(0 0 {tclk1} 0 {tclk1+tedge} {vdd} {tclk1+250n} {vdd} {tclk1+250n+tedge} 0
+                       {tclk2} 0 {tclk2+tedge} {vdd})
Raz     azs   az    50
Rclk    clks  clk   50

Xdut    inp inn az clk out ib vdd 0 im2_det

* defined start of the output latch
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
save v(vdd) v(out) v(xdut.x3p) v(xdut.x3n) v(xdut.a1p) v(xdut.a1n)
* 1 ns steps, ten to a period of the 100 MHz residue, move the offset by
* under 0.04 uV against 0.5 ns (three seeds at ss_hot and ff_cold) and halve
* the run; 2 ns steps do not hold the residue and are not used.
tran 0.5n 17u 0 1n
let vcmp = v(xdut.x3p) - v(xdut.x3n)

* comparator input difference just before each edge, averaged over nine tone periods
meas tran vcmp1 avg vcmp from=7.91u to=8.0u
meas tran vcmp2 avg vcmp from=16.41u to=16.5u
meas tran vsupply find v(vdd) at=1u
meas tran out1  find v(out) at=8.4u
meas tran out2  find v(out) at=16.9u
let gain = (vcmp1 - vcmp2) / (2 * 0.4m)
* Offset: the two decisions see +/-0.4 mV plus the residual offset, so the mean
* of their comparator inputs over the gain is that offset referred to the input.
let offset = 1e6 * (vcmp1 + vcmp2) / (2 * gain)
let wrong = 0
if out1 < vsupply / 2
  let wrong = wrong + 1
end
if out2 > vsupply / 2
  let wrong = wrong + 1
end
echo "detector_gain = $&gain"
echo "wrong_signs = $&wrong"
echo "offset_uv = $&offset"
.endc
.end
