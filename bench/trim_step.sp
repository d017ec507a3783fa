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
.param ton   = 900n
.param code  = 32

.include bench/blocker_chain.spice

.save v(bbip) v(bbin)
* KLU solves the same matrix faster; the deck has no .noise, which KLU breaks
.options klu
.tran 0.5n 1225n 0 10p

* ----------------------------------------------------------------------------
* DC change at -10 and -16 dBm
* ----------------------------------------------------------------------------
* Every window is 125 ns: 13 periods of the 104 MHz blocker-to-LO beat and
* whole LO and blocker periods, so every mixing product averages out. The
* LNTA's common-mode loop takes about a microsecond to settle after the LO
* starts, so the blocker waits until 900 ns. The drift between the
* blocker-off window and the one before it, and between the two blocker-on
* windows, shows how far the chain had settled.
.control
foreach level 10 16
  alterparam pblk = -$level
  reset
  run
  let bbi = v(bbip) - v(bbin)
  meas tran early_off avg bbi from=650n to=775n
  meas tran off_v     avg bbi from=775n to=900n
  meas tran early_on  avg bbi from=975n to=1100n
  meas tran on_v      avg bbi from=1100n to=1225n
  let change    = 1e6*(on_v - off_v)
  let drift     = 1e6*(off_v - early_off)
  let unsettled = 1e6*(on_v - early_on)
  set change_$level = "$&change"
  echo "dc_change_uv_$level = $&change"
  echo "off_drift_uv_$level = $&drift"
  echo "on_drift_uv_$level = $&unsettled"
  destroy all
end

* Figures end in the blocker level in -dBm. Square-law IM2 gives a ratio
* of 4, residue linear in the blocker gives 2.
let ratio = $change_10/$change_16
echo "level_ratio = $&ratio"
.endc
.end
