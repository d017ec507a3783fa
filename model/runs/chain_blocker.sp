chain_blocker: settled blocker-induced DC at the I output at one code, -10 dBm
* ============================================================================
* chain_blocker.sp : whole-chain settled blocker DC at one code
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param fblk  = 2.544e9
.param pblk  = -10
.param ablk  = {sqrt(200*1e-3*10**(pblk/10))}
.param ton   = 300n
.param code  = 32

.include bench/blocker_chain.spice

.save v(bbip) v(bbin)
.options klu
.tran 0.5n 925n 0 10p

* ----------------------------------------------------------------------------
* Settled DC change
* ----------------------------------------------------------------------------
* The chain's static offset still creeps by a few uV a window for a
* microsecond after the LO starts, so the blocker-off level is read from a
* second run without the blocker, over the same windows, and the creep
* cancels. Windows of 125 ns hold whole beat, LO and blocker periods. The
* last two of the five windows after the blocker must agree.
.control
run
let ton = 300n
let width = 125n
let bbi = v(bbip) - v(bbin)
let from = ton - width
meas tran level avg bbi from=$&from to=$&ton
set before_on = "$&level"
set on_levels = ( )
foreach window 1 2 3 4 5
  let from = ton + ($window - 1)*width
  let to = from + width
  meas tran level avg bbi from=$&from to=$&to
  set on_levels = ( $on_levels $&level )
end
destroy all

alterparam pblk = -300
reset
run
let ton = 300n
let width = 125n
let bbi = v(bbip) - v(bbin)
let from = ton - width
meas tran level avg bbi from=$&from to=$&ton
set before_off = "$&level"
foreach window 1 2 3 4 5
  let from = ton + ($window - 1)*width
  let to = from + width
  meas tran level avg bbi from=$&from to=$&to
  let change = 1e6*($on_levels[$window] - level)
  echo "window_$window = $&change"
  set change_$window = "$&change"
end

let agreement = $change_5 - $change_4
let match = 1e6*($before_on - $before_off)
echo "dc_change_uv = $change_5"
echo "window_agreement_uv = $&agreement"
echo "reference_match_uv = $&match"
.endc
.end
