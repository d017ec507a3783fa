vth_span: tuned pair threshold difference over the trim code
* ==========================================================================
* vth_span.sp : mixer tuned-pair threshold span from the trim DAC
* ==========================================================================

.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/trim_dac.spice

* --------------------------------------------------------------------------
* Supplies and common level
* --------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vcommon vcm 0 {vdd/2}

* --------------------------------------------------------------------------
* Switch terminals
* --------------------------------------------------------------------------
* Every terminal sits at VDD/2 except one baseband pin, which is raised by
* the drain voltage below. The RFP source then carries the current of the
* one switch under test, because the other switch on RFP has no voltage.

.param drain = 0.01
vrfp rfp vcm 0
vrfn rfn vcm 0
vbbp bbp vcm {drain}
vbbn bbn vcm 0

* --------------------------------------------------------------------------
* LO inputs held low, gate bias swept
* --------------------------------------------------------------------------
vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50
vgate vg 0 0.75

* --------------------------------------------------------------------------
* Trim code through source resistors
* --------------------------------------------------------------------------
vcode5 code5_source 0 0
vcode4 code4_source 0 0
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* --------------------------------------------------------------------------
* Cells
* --------------------------------------------------------------------------
xdac code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
xmixer rfp rfn bbp bbn lop lon vg vb1 vb2 vmid vdd 0 mixer
xwells vb1 vb2 vmid vdd 0 mixer_wells

.control
save i(vrfp) v(vdd)
op
let supply = v(vdd)
set level = "$&supply"

* Constant-current threshold: 10 nA per square of the 28/0.15 um switch at
* the 10 mV drain voltage.
let criterion = ln(1e-8*28/0.15)
set target = "$&criterion"

foreach code 0 31 32 63
  let c = $code
  alter vcode5 dc = $level*(floor(c/32)-2*floor(c/64))
  alter vcode4 dc = $level*(floor(c/16)-2*floor(c/32))
  alter vcode3 dc = $level*(floor(c/8)-2*floor(c/16))
  alter vcode2 dc = $level*(floor(c/4)-2*floor(c/8))
  alter vcode1 dc = $level*(floor(c/2)-2*floor(c/4))
  alter vcode0 dc = $level*(c-2*floor(c/2))

  * switch A, RFP to BBP
  alter vbbp dc = 0.01
  alter vbbn dc = 0
  dc vgate 1.4 1.75 5m
  let current = ln(abs(i(vrfp)) + 1e-15)
  meas dc threshold_a when current=$target
  set threshold_a = "$&threshold_a"

  * switch B, RFP to BBN
  alter vbbp dc = 0
  alter vbbn dc = 0.01
  dc vgate 1.4 1.75 5m
  let current = ln(abs(i(vrfp)) + 1e-15)
  meas dc threshold_b when current=$target
  let difference = ($threshold_a - threshold_b)*1e3
  set delta_$code = "$&difference"
end

* Report
* A higher code raises VB1 and lowers VB2, which lowers the threshold of
* switch A and raises that of switch B, so the difference falls with code
* and each move is taken in that direction.
let delta_mid = ($delta_31 + $delta_32)/2
let move_up = delta_mid - $delta_63
let move_down = $delta_0 - delta_mid
let span = move_up
if move_down < move_up
  let span = move_down
end
echo "delta_0_mv = $delta_0"
echo "delta_31_mv = $delta_31"
echo "delta_32_mv = $delta_32"
echo "delta_63_mv = $delta_63"
echo "span_mv = $&span"
.endc

.end
