chain_blocker: blocker-induced DC at the I output at one code, -10 dBm
* ============================================================================
* chain_blocker.sp : whole-chain blocker DC at one code, -10 dBm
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
.options klu
.tran 0.5n 1225n 0 10p

* ----------------------------------------------------------------------------
* DC change over 125 ns windows, as in the trim_step bench
* ----------------------------------------------------------------------------
.control
run
let bbi = v(bbip) - v(bbin)
meas tran off_v    avg bbi from=775n to=900n
meas tran early_on avg bbi from=975n to=1100n
meas tran on_v     avg bbi from=1100n to=1225n
let change    = 1e6*(on_v - off_v)
let unsettled = 1e6*(on_v - early_on)
echo "dc_change_uv = $&change"
echo "on_drift_uv = $&unsettled"
.endc
.end
