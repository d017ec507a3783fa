chain_blocker: I output levels around the -10 dBm blocker at one code
* ============================================================================
* chain_blocker.sp : whole-chain I output levels around the blocker
* ============================================================================
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param fblk  = 2.544e9
.param pblk  = -10
.param blocker = 1
.param ablk  = {blocker*sqrt(200*1e-3*10**(pblk/10))}
.param ton   = 300n
.param code  = 32

.include bench/blocker_chain.spice

.param windows = 5
.param reltol  = 1e-3
.csparam windows = {windows}

.save v(bbip) v(bbin)
.options klu reltol={reltol}
* The step is held to 5 ps, about 82 points an LO period and four on each
* 20 ps LO edge. At 10 ps the settled change at code 0 read 7% low; at 5 ps
* it lies within 0.5% of a 2.5 ps run (design note N34).
.tran 0.5n {ton + windows*125n} 0 5p

* ----------------------------------------------------------------------------
* Window levels
* ----------------------------------------------------------------------------
* The chain's static offset still creeps by a few uV a window for a
* microsecond after the LO starts, so the settled change is taken against a
* second run without the blocker (blocker = 0), window by window, and the
* creep cancels (bench/chain_lines.py). Windows of 125 ns hold whole beat,
* LO and blocker periods: one before the blocker and five after it, or as
* many as windows asks for.
.control
run
let ton = 300n
let width = 125n
let bbi = v(bbip) - v(bbin)
let from = ton - width
meas tran level avg bbi from=$&from to=$&ton
let level_uv = 1e6*level
echo "before_uv = $&level_uv"
let previous_uv = 0
let window = 1
while window le windows
  let from = ton + (window - 1)*width
  let to = from + width
  unlet level
  meas tran level avg bbi from=$&from to=$&to
  let level_uv = 1e6*level
  echo "window_$&window = $&level_uv"
  let agreement_uv = level_uv - previous_uv
  let previous_uv = level_uv
  let window = window + 1
end

* This run's own last two windows; the settled change's agreement, against
* the run without the blocker, is printed by im2_check and the lines bench
echo "level_agreement_uv = $&agreement_uv"
.endc
.end
