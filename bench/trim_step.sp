trim_step: settled blocker-induced DC at the I output, codes 0 and 63, two levels
* ============================================================================
* trim_step.sp : settled blocker DC line at -10 and -16 dBm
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
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
.tran 0.5n 925n 0 10p

* ----------------------------------------------------------------------------
* Settled DC change at codes 0 and 63, -10 and -16 dBm
* ----------------------------------------------------------------------------
* As in the model's chain_blocker deck: five 125 ns windows after the
* blocker, each against the same window of a run without it, so the static
* offset's slow creep after LO start cancels. The agreement of the last two
* windows is printed against the step per code at each level. Figures end
* in the blocker level in -dBm.
.control
set levels = ( )
foreach code 0 63
  foreach level 10 16 300
    alterparam code = $code
    alterparam pblk = -$level
    reset
    run
    let ton = 300n
    let width = 125n
    let bbi = v(bbip) - v(bbin)
    foreach window 1 2 3 4 5
      let from = ton + ($window - 1)*width
      let to = from + width
      meas tran level_v avg bbi from=$&from to=$&to
      set levels = ( $levels $&level_v )
    end
    destroy all
  end
end

* levels holds, for code 0 then code 63, five windows at -10 dBm, five at
* -16 dBm and five of the reference
foreach level 10 16
  if $level = 10
    set first = 0
  else
    set first = 5
  end
  foreach code 0 63
    if $code = 0
      set base = 0
    else
      set base = 15
    end
    foreach window 4 5
      let on_index = $base + $first + $window
      let off_index = $base + 10 + $window
      let change = 1e6*($levels[$&on_index] - $levels[$&off_index])
      set change_$window = "$&change"
    end
    let agreement = $change_5 - $change_4
    echo "dc_code{$code}_uv_$level = $change_5"
    set dc_$code = "$change_5"
    set agreement_$code = "$&agreement"
  end
  let step = ($dc_63 - $dc_0)/63
  let null = -$dc_0/step
  let worst = max(abs($agreement_0), abs($agreement_63))
  let worst_pct = 100*worst/abs(step)
  echo "step_uv_$level = $&step"
  echo "null_code_$level = $&null"
  echo "window_agreement_pct_$level = $&worst_pct"
  set step_$level = "$&step"
end

* Square-law IM2 gives a ratio of 4, residue linear in the blocker gives 2
let ratio = $step_10/$step_16
echo "level_ratio = $&ratio"
.endc
.end
