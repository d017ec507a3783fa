dac_step: trim_dac settling into the mixer wells after a full-scale code step
* ============================================================================
* dac_step.sp : trim_dac settling into the I and Q mixer bodies
* ============================================================================
.include spice/rx_top.spice

.param tstep = 20n
.param tedge = 200p

* ----------------------------------------------------------------------------
* Supply and code pins, code 0 to 63 at tstep through 1 kohm
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Vcode   scode 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
Rcode5  scode code5 1k
Rcode4  scode code4 1k
Rcode3  scode code3 1k
Rcode2  scode code2 1k
Rcode1  scode code1 1k
Rcode0  scode code0 1k

* ----------------------------------------------------------------------------
* Blocks in the order of rx_top, LO pins low, RF and baseband at VCM
* ----------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xmixi   rfp rfn bip bin 0 0 vg vb1 vb2 vmid vdd 0 mixer
Xmixq   rfp rfn bqp bqn 0 0 vg vmid vmid vmid vdd 0 mixer
Xwelli  vb1 vb2 vmid vdd 0 mixer_wells
Xwellq  vmid vmid vmid vdd 0 mixer_wells
Ecm     cm 0 vcm 0 1
Rrfp    rfp cm 100
Rrfn    rfn cm 100
Rbip    bip cm 100
Rbin    bin cm 100
Rbqp    bqp cm 100
Rbqn    bqn cm 100
XLl     ib_lnta ib_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLi     ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq     ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd     ib_det  ib_det  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vb1  vb1  0 20f
Cw_vb2  vb2  0 20f
Cw_vmid vmid 0 30f

.options klu

.control
save v(vb1) v(vb2) v(vmid)
tran 1n 600n 0 2n
let start = v(vb1)[0]
meas tran final find v(vb1) at=600n
let target = start + 0.632*(final - start)
meas tran crossed when v(vb1)=$&target cross=1
let tau = 1e9*(crossed - 20n)
echo "body_start_v = $&start"
echo "body_final_v = $&final"
echo "body_tau_ns = $&tau"
.endc
.end
