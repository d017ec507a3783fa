startup: bias and LNTA from a 1 ms supply ramp
* ==========================================================================
* startup.sp : reference and LNTA replicas after a slow supply ramp
* ==========================================================================
.include spice/bias.spice
.include spice/lnta.spice

* --------------------------------------------------------------------------
* Supply, 1 ms ramp behind 0.5 ohm
* --------------------------------------------------------------------------
Vramp  vsrc 0    pwl(0 0 1m {vdd} 1.3m {vdd})
Rsrc   vsrc vdd  0.5
Ehalf  half 0    vdd 0 0.5

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------
Xbias  vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xlnta  rfp rfn outp outn vcm ib_lnta vdd 0 lnta

* RF pins at 0 V DC through the source resistance
Rsp    rfp  0    50
Rsn    rfn  0    50

* Bias loads: each sink feeds a pfet diode as in the receiving block. The
* detector's sink is read through Vdet, a copy of the reference current.
Vdet   vdd  ldet 0
XLdet  ib_det  ib_det  ldet ldet sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiai ib_tiai ib_tiai vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiaq ib_tiaq ib_tiaq vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Stand-in for the mixer and TIA, one conducting switch a side into VDD/2
XSwp   outp vdd bbp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSwn   outn vdd bbn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRlp   bbp  half 0  sky130_fd_pr__res_high_po w=5 l=8
XRln   bbn  half 0  sky130_fd_pr__res_high_po w=5 l=8
XClp   bbp  0       sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCln   bbn  0       sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* --------------------------------------------------------------------------
* Ramp and readings at the end
* --------------------------------------------------------------------------
.control
save v(xlnta.xcore.rns) v(xlnta.xcore.rps) v(vcm) v(vg) v(outp) v(outn) i(vdet) i(vramp)
tran 2u 1.3m
meas tran iref_a  find i(vdet) at=1.29m
meas tran vrepn_v find v(xlnta.xcore.rns) at=1.29m
meas tran vrepp_v find v(xlnta.xcore.rps) at=1.29m
meas tran vcm_v   find v(vcm) at=1.29m
meas tran vg_v    find v(vg) at=1.29m
meas tran vout_v  find v(outp) at=1.29m
meas tran isup_a  find i(vramp) at=1.29m
let iref_ua = iref_a*1e6
let isup_ma = -isup_a*1e3
echo "iref_ua = $&iref_ua"
echo "supply_ma = $&isup_ma"
.endc
.end
