switch_probe: I switch thresholds at the code ends and gate edges with the LO running
* ============================================================================
* switch_probe.sp : I switch thresholds, body law and gate edges
* ============================================================================
* The bias cell, trim_dac, LNTA and I mixer come first and in the order of
* rx_top, so that a sample draws the same mismatch in the I mixer as the
* whole-chain decks do. Every other kit device follows the mixer.
.include spice/rx_top.spice
.include bench/lo_source.spice

.param flo = 2.44e9

Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo} start=0
Vhigh   high 0 {vdd}
Vcode5  code5 0 0
Vcode4  code4 0 0
Vcode3  code3 0 0
Vcode2  code2 0 0
Vcode1  code1 0 0
Vcode0  code0 0 0

* ----------------------------------------------------------------------------
* Blocks in the order of rx_top
* ----------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Rrfp    rfin_p 0 50
Rrfn    rfin_n 0 50
Xlnta   rfin_p rfin_n lnta_p lnta_n vcm ib_lnta vdd 0 lnta
Vstep   vgmix vg 0
Xmix    rfp rfn bbp bbn lo0 lo180 vgmix vb1 vb2 vmid vdd 0 mixer
Xwells  vb1 vb2 vmid vdd 0 mixer_wells

* ----------------------------------------------------------------------------
* Loads after the mixer
* ----------------------------------------------------------------------------
Rlp     lnta_p lnta_cm 1k
Rln     lnta_n lnta_cm 1k
Elcm    lnta_cm 0 vcm 0 1
XLtiai  ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiaq  ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdet   ib_det  ib_det  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vg   vg  0 30f
Cw_vcm  vcm 0 40f
Cw_vb1  vb1  0 20f
Cw_vb2  vb2  0 20f
Cw_vmid vmid 0 30f

* ----------------------------------------------------------------------------
* Switch ports at VCM
* ----------------------------------------------------------------------------
Ecm     cm  0 vcm 0 1
Vrfp    rfp_source cm 0
Vrfn    rfn_source cm 0
Vbbp    bbp_source cm 0
Vbbn    bbn_source cm 0
Rrfp2   rfp_source rfp 100
Rrfn2   rfn_source rfn 100
Rbbp    bbp_source bbp 100
Rbbn    bbn_source bbn 100
Cw_rfp  rfp 0 25f
Cw_rfn  rfn 0 25f
Cbbp    bbp 0 10p
Cbbn    bbn 0 10p

* LO coupling capacitors start charged as they run, so that VG and the
* gates' DC hold their running levels from the first LO period
.ic v(xmix.lop2)={0.265*vdd} v(xmix.lon2)={0.265*vdd}
.options klu

.control
save v(rfp) v(rfn) v(bbp) v(bbn) v(vb1) v(vb2) v(vmid) v(vg) v(vgmix) v(high)
save v(xmix.gate_p) v(xmix.gate_n) i(vrfp) i(vrfn)

* Threshold: 10 nA per square of 28/0.15 um at 10 mV, as in the switches bench
let criterion = ln(1e-8*(28/0.15)/0.01)
set target = "$&criterion"
foreach port rrfp2 rrfn2 rbbp rbbn
  alter $port resistance = 1m
end

* Codes 0 and 63, both switch pairs, code pins at the supply or ground
op
let level = v(high)
set high = "$&level"
foreach code 0 63
  foreach bit vcode5 vcode4 vcode3 vcode2 vcode1 vcode0
    if $code = 63
      alter $bit dc = $high
    else
      alter $bit dc = 0
    end
  end
  alter vbbp dc = 0.01
  alter vbbn dc = 0
  dc vstep 0.55 0.95 40m
  let lga = ln(abs(i(vrfp))/abs(v(bbp) - v(rfp)) + 1e-15)
  let lgd = ln(abs(i(vrfn))/abs(v(bbp) - v(rfn)) + 1e-15)
  let vgs_a = v(xmix.gate_p) - v(rfp)
  let vgs_d = v(xmix.gate_n) - v(rfn)
  meas dc vth_a find vgs_a when lga=$target
  meas dc vth_d find vgs_d when lgd=$target
  meas dc body_a find v(vb1) at=0.55
  set vth_a_keep = "$&vth_a"
  set vth_d_keep = "$&vth_d"
  echo "vth_a_$code = $&vth_a"
  echo "vth_d_$code = $&vth_d"
  echo "body_a_$code = $&body_a"
  alter vbbp dc = 0
  alter vbbn dc = 0.01
  dc vstep 0.55 0.95 40m
  let lgb = ln(abs(i(vrfp))/abs(v(bbn) - v(rfp)) + 1e-15)
  let lgc = ln(abs(i(vrfn))/abs(v(bbn) - v(rfn)) + 1e-15)
  let vgs_b = v(xmix.gate_n) - v(rfp)
  let vgs_c = v(xmix.gate_p) - v(rfn)
  meas dc vth_b find vgs_b when lgb=$target
  meas dc vth_c find vgs_c when lgc=$target
  meas dc body_b find v(vb2) at=0.55
  echo "vth_b_$code = $&vth_b"
  echo "vth_c_$code = $&vth_c"
  echo "body_b_$code = $&body_b"
  let imbalance = 1e3*(($vth_a_keep - vth_b) - (vth_c - $vth_d_keep))
  set imbalance_$code = "$&imbalance"
  alter vbbn dc = 0
end

* Code at which the A and D thresholds balance those of B and C, on the
* straight line between the code ends
let first = $imbalance_0
let last  = $imbalance_63
let null_code = 63*first/(first - last)
echo "imbalance_0_mv = $&first"
echo "imbalance_63_mv = $&last"
echo "threshold_null_code = $&null_code"
foreach port rrfp2 rrfn2 rbbp rbbn
  alter $port resistance = 100
end

* Gate edges with the LO running at mid code, two periods at 1 ps from 4 ns.
* With the coupling capacitors started as they run, the curvature at 4 ns
* lies within 1% of that at 6 ns (tt). The settled gate averages to VG.
alter vcode5 dc = $high
foreach bit vcode4 vcode3 vcode2 vcode1 vcode0
  alter $bit dc = 0
end
tran 1p 4.8197n 4n 1p
wrdata gates.txt v(xmix.gate_p) v(xmix.gate_n) v(rfp) v(rfn) v(vgmix) v(bbn)
.endc
.end
