det_filter: corner of the detector's two-section low-pass
* ============================================================================
* det_filter.sp : detector low-pass from the TIA's output resistance
* ============================================================================
.include spice/rx_top.spice

Vdd     vdd 0 {vdd}
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
XLl     ib_lnta ib_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLi     ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq     ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIA outputs at VCM behind 200 ohm, as in the detector bench
Ecm     cm 0 vcm 0 1
Vinp    srcp cm DC 0 AC 0.5
Vinn    srcn cm DC 0 AC -0.5
Rsp     srcp inp 200
Rsn     srcn inn 200
Xdet    inp inn vdd 0 out ib_det vdd 0 im2_det
Cout    out 0 10f

.nodeset v(xdet.q)=0 v(xdet.qb)={vdd}

.control
ac dec 40 1k 100meg
let filtered = mag(v(xdet.f2p) - v(xdet.f2n))
let passband = filtered[0]
let target = passband/sqrt(2)
meas ac corner when filtered=$&target fall=1
echo "lowpass_hz = $&corner"
.endc
.end
