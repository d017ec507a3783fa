mixer_current: the mixers' DC current under the blocker, baseband held at VCM
* ============================================================================
* mixer_current.sp : DC current of the I mixer with its baseband held
* ============================================================================
* The blocks of rx_top up to the mixers, in its order, so that a sample draws
* the same mismatch in the LNTA and both mixers as the whole-chain decks do.
* The I and Q baseband pins are held at VCM by ideal sources in place of the
* TIAs' virtual grounds, and the I pins' currents are read through them. The
* blocker (on = 1) or none (on = 0) runs from the start with the LO, as in
* the blocker_node deck. The DC is read with a four-term Blackman-Harris
* window over the whole run: its side lobes lie 92 dB down past 100 MHz for a
* 40 ns run, so the 104 MHz beat and the LO's and blocker's products leave
* under a nanoampere, where a plain average over a window that does not hold
* whole 125 ns periods leaves microamperes. The step is held to 2.5 ps: at
* 5 ps the change at code 0 lay 312 uV off at tt, at 4 ps 45 uV, and at 3.3 ps
* within 20 uV of the 2.5 and 1.25 ps figures, which agree within 11 uV.
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo   = 2.44e9
.param fblk  = 2.544e9
.param pblk  = -10
.param code  = 32
.param on    = 1
.param tstop = 40n
.param tmax  = 2.5p
.param ablk  = {on*sqrt(200*1e-3*10**(pblk/10))}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Supply, controls and LO
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code={code} az=1
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo} start=0

* ----------------------------------------------------------------------------
* RF port through an ideal balun
* ----------------------------------------------------------------------------
Vemf    emf 0 SIN(0 {2*ablk} {fblk} 0)
Ep      sp 0 emf 0 0.5
En      sn 0 emf 0 -0.5
Rsp     sp rfp 50
Rsn     sn rfn 50

* ----------------------------------------------------------------------------
* Blocks in the order of rx_top
* ----------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xlnta   rfp rfn rfop rfon vcm ib_lnta vdd 0 lnta
Xmixi   rfop rfon bbi_p bbi_n lo0 lo180 vg vb1 vb2 vmid vdd 0 mixer
Xmixq   rfop rfon bbq_p bbq_n lo90 lo270 vg vmid vmid vmid vdd 0 mixer
Xwelli  vb1 vb2 vmid vdd 0 mixer_wells
Xwellq  vmid vmid vmid vdd 0 mixer_wells

* ----------------------------------------------------------------------------
* Baseband held at VCM; bias outputs into diode loads
* ----------------------------------------------------------------------------
Ecm     bbcm 0 vcm 0 1
Vip     bbi_p bbcm 0
Vin     bbi_n bbcm 0
Vqp     bbq_p bbcm 0
Vqn     bbq_n bbcm 0
XLtiai  ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiaq  ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdet   ib_det  ib_det  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_rfop rfop 0 25f
Cw_rfon rfon 0 25f

* The LO drivers start at their running mean, as in the blocker_node deck
.ic v(xmixi.lop2)={0.29*vdd} v(xmixi.lon2)={0.29*vdd}
.ic v(xmixq.lop2)={0.29*vdd} v(xmixq.lon2)={0.29*vdd}
.options klu
.save i(vip) i(vin)
.tran 0.5n {tstop} 0 {tmax}

.control
run
let x = time/tstop
let w = 0.35875 - 0.48829*cos(2*pi*x) + 0.14128*cos(4*pi*x) - 0.01168*cos(6*pi*x)
let wd = w*(i(vip) - i(vin))/2
let wc = w*(i(vip) + i(vin))/2
meas tran sw integ w from=0 to=$&tstop
meas tran sd integ wd from=0 to=$&tstop
meas tran sc integ wc from=0 to=$&tstop
let differential = sd/sw
let common = sc/sw
echo "differential_a = $&differential"
echo "common_a = $&common"

.endc
.end
