tia_loops : phase margin of the TIA's differential RC loop and common-mode loop
* ==========================================================================
* tia_loops.sp : TIA loop gains by double injection at the output
* ==========================================================================
.include spice/bias.spice
.include spice/lnta.spice
.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/tia.spice
.include spice/im2_det.spice

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
Vsup    vdd   0     {vdd}
Vbody   vbody 0     {vdd/3}
* The switch gates are AC-coupled, so a static LO cannot turn them on. The
* I mixer's gate bias is raised to the LO pulse peak instead. That turns all
* four switches on and shorts the two TIA inputs through the quad, which
* hides the differential loop, so that loop is measured on the stand-in below.
Vgon    vgon  0     {0.75*vdd/1.8+1.3}

* --------------------------------------------------------------------------
* Circuit A: switch stand-in, for the differential and common-mode loops
* --------------------------------------------------------------------------
XbiasA  vdd 0 vcma vga iba_lnta iba_tia iba_tiaq iba_det bias
XLa1    iba_lnta iba_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLa2    iba_tiaq iba_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* on switch per side from a VDD/2 node held through 1 Mohm
XRha    vcma  srca  0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRhb    vcma  srcb  0 sky130_fd_pr__res_high_po w=0.35 l=1000
XMswa   srca  vdd   ina 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMswb   srcb  vdd   inb 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=8.12 as=8.12 pd=56.58 ps=56.58

XtiaA   ina inb oap oan dap dan vcma iba_tia vdd 0 tia_core
VAp     oap   dap   dc 0 ac 0
VAn     oan   dan   dc 0 ac 0
IAp     0     dap   dc 0 ac 0
IAn     0     dan   dc 0 ac 0
XdetA   oap oan vdd 0 deta iba_det vdd 0 im2_det

* --------------------------------------------------------------------------
* Circuit B: LNTA and I mixer conducting, for the common-mode loop
* --------------------------------------------------------------------------
XbiasB  vdd 0 vcmb vgb ibb_lnta ibb_tia ibb_tiaq ibb_det bias
Rrfp    rfp   0     50
Rrfn    rfn   0     50
Xlnta   rfp rfn rop ron vcmb ibb_lnta vdd 0 lnta
Rlo0    vdd   lo0   50
Rlo180  lo180 0     50
Rlo90   lo90  0     50
Rlo270  lo270 0     50
Xmixi   rop ron bip bin lo0 lo180 vgon vbody vbody vbody vdd 0 mixer
Xmixq   rop ron bqp bqn lo90 lo270 vgb vbody vbody vbody vdd 0 mixer
Xwelli  vbody vbody vbody vdd 0 mixer_wells
Xwellq  vbody vbody vbody vdd 0 mixer_wells
XtiaQ   bqp bqn oqp oqn vcmb ibb_tiaq vdd 0 tia

XtiaB   bip bin obp obn dbp dbn vcmb ibb_tia vdd 0 tia_core
VBp     obp   dbp   dc 0 ac 0
VBn     obn   dbn   dc 0 ac 0
IBp     0     dbp   dc 0 ac 0
IBn     0     dbn   dc 0 ac 0
XdetB   obp obn vdd 0 detb ibb_det vdd 0 im2_det

* The detectors load the TIA outputs through their low-pass inputs, whose
* impedance does not depend on DET_AZ. They are held in auto-zero, as while
* the blocker is off, so that their sampling nodes are tied to the reset
* level and the operating point is defined; their latches start defined.
.nodeset v(xdeta.q)=0 v(xdeta.qb)={vdd} v(xdetb.q)=0 v(xdetb.qb)={vdd}
* Each bias cell also holds a state with no current. Newton starts its two
* copies from the running state, nref about 0.8 V, and then leaves it free.
* With both circuits in one matrix, gmin stepping still fails in about a
* third of the mismatch samples (neither KLU nor a 1 Tohm shunt at every node
* cures it for all of them); those take the transient fallback below, whose
* margins agree with a converged point to 0.001 deg (tt, sample 10).
.nodeset v(xbiasa.nref)=0.8 v(xbiasb.nref)=0.8


.control
* Should Newton, gmin and source stepping all fail, ngspice takes the
* operating point from a transient; it then runs for 200 us, twenty times its
* default, so that slow bias nodes have settled.
optran 1 1 1 0.5u 200u 0
* Both circuits are excited together and read from their own probes.
* differential, voltage then current injection
alter @VAp[acmag] = 1
alter @VAn[acmag] = 1
alter @VAn[acphase] = 180
ac dec 20 10 10g
alter @VAp[acmag] = 0
alter @VAn[acmag] = 0
alter @IAp[acmag] = 1
alter @IAn[acmag] = 1
alter @IAn[acphase] = 180
ac dec 20 10 10g

* common mode, voltage then current injection
alter @IAp[acmag] = 0
alter @IAn[acmag] = 0
alter @VAp[acmag] = 1
alter @VAn[acmag] = 1
alter @VAn[acphase] = 0
alter @VBp[acmag] = 1
alter @VBn[acmag] = 1
ac dec 20 10 10g
alter @VAp[acmag] = 0
alter @VAn[acmag] = 0
alter @VBp[acmag] = 0
alter @VBn[acmag] = 0
alter @IAp[acmag] = 1
alter @IAn[acmag] = 1
alter @IAn[acphase] = 0
alter @IBp[acmag] = 1
alter @IBn[acmag] = 1
ac dec 20 10 10g

* Middlebrook's combination: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(dap) - ac1.v(dan)) / (ac1.v(oap) - ac1.v(oan))
let il = (ac2.i(van) - ac2.i(vap)) / 2
let ti = (1 - il) / il
let t_rc = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(dap) + ac3.v(dan)) / (ac3.v(oap) + ac3.v(oan))
let il = -(ac4.i(vap) + ac4.i(van)) / 2
let ti = (1 - il) / il
let t_cm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(dbp) + ac3.v(dbn)) / (ac3.v(obp) + ac3.v(obn))
let il = -(ac4.i(vbp) + ac4.i(vbn)) / 2
let ti = (1 - il) / il
let t_chain = (tv * ti - 1) / (tv + ti + 2)

let rc_db = db(t_rc)
let rc_ph = 180 + cph(t_rc) * 180 / pi
let cm_db = db(t_cm)
let cm_ph = 180 + cph(t_cm) * 180 / pi
let ch_db = db(t_chain)
let ch_ph = 180 + cph(t_chain) * 180 / pi

meas ac dc_gain_db find rc_db at=10
meas ac ugf_rc_hz when rc_db=0 fall=last
meas ac pm_rc_deg find rc_ph at=ugf_rc_hz
meas ac ugf_cm_hz when cm_db=0 fall=last
meas ac pm_cm_deg find cm_ph at=ugf_cm_hz
meas ac ugf_cm_chain_hz when ch_db=0 fall=last
meas ac pm_cm_chain_deg find ch_ph at=ugf_cm_chain_hz
let margins = vector(3)
let margins[0] = pm_rc_deg
let margins[1] = pm_cm_deg
let margins[2] = pm_cm_chain_deg
let least = vecmin(margins)
echo "pm_deg = $&least"
.endc
.end
