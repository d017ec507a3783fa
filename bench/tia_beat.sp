tia_beat: DC shift of the I TIA under the blocker's beat, drawn against matched
* ============================================================================
* tia_beat.sp : I TIA under the blocker beat at its inputs
* ============================================================================
.include spice/rx_top.spice
.include bench/rx_controls.spice

* ----------------------------------------------------------------------------
* Beat source
* ----------------------------------------------------------------------------
* The chain under the -10 dBm blocker at code 32, LO at 2.44 GHz and no
* mismatch, puts these beats on xrx.bbi_p and xrx.bbi_n (100 ns ending 150 ns
* after the blocker starts, model/runs/chain_blocker.sp cut short):
*
*   blocker    beat      differential        common mode
*   GHz        MHz       tt      ff_cold     tt      ff_cold    (mV)
*   2.48        40       87.7    107.6       0.125   0.475
*   2.544      104       37.8     46.5       0.022   0.022
*   2.60       160       24.7     30.6       0.011   0.008
*
* The source is set as an EMF behind the LNTA's output resistance, so that a
* change of the TIA's input impedance changes the beat at its inputs as in
* the chain. The EMFs below give the levels above at the inputs of the TIA
* as first drawn (two 142 um shunt capacitors). Phase is the common mode's
* lead over the differential EMF. The ss corners take the typical EMFs.
.param fast = {vdd > 1.85 ? 1 : 0}
*                       ff_cold      typical
.param dif40   = {fast ? 1.0695    : 0.9662  }
.param com40   = {fast ? 5.214e-3  : 1.489e-3}
.param lead40  = {fast ? 357.1     : 329.5   }
.param dif104  = {fast ? 1.1126    : 1.0123  }
.param com104  = {fast ? 0.540e-3  : 0.600e-3}
.param lead104 = {fast ? 86.0      : 23.1    }
.param dif160  = {fast ? 1.1258    : 1.0199  }
.param com160  = {fast ? 0.298e-3  : 0.459e-3}
.param lead160 = {fast ? 96.0      : 195.1   }
.csparam dif40   = {dif40}
.csparam com40   = {com40}
.csparam lead40  = {lead40}
.csparam dif104  = {dif104}
.csparam com104  = {com104}
.csparam lead104 = {lead104}
.csparam dif160  = {dif160}
.csparam com160  = {com160}
.csparam lead160 = {lead160}

.param ton   = 125n
.param drawn = 1
.csparam ton = {ton}

* ----------------------------------------------------------------------------
* Supply, static LO and controls
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
Rlo0    lo0   0 50
Rlo90   lo90  0 50
Rlo180  lo180 0 50
Rlo270  lo270 0 50
Rrfp    rfp   0 50
Rrfn    rfn   0 50

* ----------------------------------------------------------------------------
* Blocks in rx_top's order
* ----------------------------------------------------------------------------
* The kit draws mismatch instance by instance in the order the netlist
* expands, so every block ahead of the I TIA is placed exactly as in rx_top.
* The I mixer's baseband pins are tied off on a node of their own. Tied to
* VCM, they would load the reference through the switches and pull it down.
.subckt tia_scoped INP INN OUTP OUTN VCM IB VDD VSS MC_MM_SWITCH=1
Xscoped INP INN OUTP OUTN VCM IB VDD VSS tia
.ends tia_scoped

Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xlnta   rfp rfn rfop rfon vcm ib_lnta vdd 0 lnta
Xmixi   rfop rfon bbx bbx lo0 lo180 vg vb1 vb2 vmid vdd 0 mixer
Xmixq   rfop rfon bbq_p bbq_n lo90 lo270 vg vmid vmid vmid vdd 0 mixer
Xwelli  vb1 vb2 vmid vdd 0 mixer_wells
Xwellq  vmid vmid vmid vdd 0 mixer_wells
Xtiai   bbi_p bbi_n bbip bbin vcm ib_tiai vdd 0 tia_scoped MC_MM_SWITCH={drawn*MC_MM_SWITCH}
Xtiaq   bbq_p bbq_n bbqp bbqn vcm ib_tiaq vdd 0 tia
Xdet    bbip bbin det_az det_clk det_out ib_det vdd 0 im2_det

* wire loads as in rx_top, pin loads as in the chain benches
Cw_rfop rfop  0 25f
Cw_rfon rfon  0 25f
Rtie    bbx   0 1G
Cw_bbip bbi_p 0 10f
Cw_bbin bbi_n 0 10f
Cw_bbqp bbq_p 0 10f
Cw_bbqn bbq_n 0 10f
Cw_oip  bbip  0 20f
Cw_oin  bbin  0 20f
Cw_oqp  bbqp  0 15f
Cw_oqn  bbqn  0 15f
Cbip    bbip  0 1p
Cbin    bbin  0 1p
Cbqp    bbqp  0 1p
Cbqn    bbqn  0 1p
Cdet    det_out 0 10f

* ----------------------------------------------------------------------------
* Beat source behind the LNTA's output resistance
* ----------------------------------------------------------------------------
* 2 kohm differential, as in the TIA's model runs (model/runs/tia_load.spice).
* Each side carries half the differential beat and the whole common mode.
* One source drives both halves, so they stay exactly opposite.
Ecm     cmsrc 0 vcm 0 1
Vcom    cmsrc cc  DC 0 AC 0 SIN(0 0 104e6 125n)
Vdif    dsrc  0   DC 0 AC 0 SIN(0 0 104e6 125n)
Edp     sp    cc  dsrc 0 0.5
Edn     sn    cc  dsrc 0 -0.5
Rsp     sp    bbi_p 1k
Rsn     sn    bbi_n 1k

.nodeset v(xdet.q)=0 v(xdet.qb)={vdd}

* The bias cell also holds a state with no current. Newton starts from the
* running one, and the run stops if the common mode is not up.
.nodeset v(xbias.nref)=0.8
.options klu
.save v(bbip) v(bbin) v(bbi_p) v(bbi_n) v(vcm)

.control
* input pair's threshold draw, to compare with the same instance in rx_top
op
if v(vcm) < 0.5
  echo "error: the bias cell sits in its state with no current"
  quit 1
end
let pair = @m.xtiai.xscoped.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] - @m.xtiai.xscoped.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]
let pair_uv = 1e6*pair
echo "pair_delvto_uv = $&pair_uv"
destroy all

let value = ton - 125n
set before = "$&value"

* The floating input capacitor slows the DC settling, so the level is read
* from 500 ns after the beat starts.
let value = ton + 500n
set settled = "$&value"
let value = ton + 625n
set middle = "$&value"
let value = ton + 750n
set stop = "$&value"

* ----------------------------------------------------------------------------
* Drawn TIA, then the TIA with its own mismatch taken out
* ----------------------------------------------------------------------------
* The TIA's share is the difference, as in the chain's attribution, because
* a matched TIA still moves by some tens of uV here. Results are kept in
* shell variables, which outlive each run's plot.
foreach pass drawn matched
  foreach name 40 104 160
    let value = $name*1e6
    set frequency = "$&value"
    let value = dif$name
    set amplitude_dif = "$&value"
    let value = com$name
    set amplitude_com = "$&value"

    * A phase is set by the start time, not by SIN's phase, which would
    * put a DC step on the inputs ahead of the start.
    let turn = -lead$name/360
    let value = ton + (turn - floor(turn))/$frequency
    set start_com = "$&value"
    alter @vdif[sin] = [ 0 $amplitude_dif $frequency $&ton ]
    alter @vcom[sin] = [ 0 $amplitude_com $frequency $start_com ]

    tran 0.2n $stop 0 0.2n
    let out = v(bbip) - v(bbin)
    meas tran before avg out from=$before to=$&ton
    meas tran first avg out from=$settled to=$middle
    meas tran second avg out from=$middle to=$stop
    let value = 1e6*((first + second)/2 - before)
    set shift_{$pass}_{$name} = "$&value"
    let value = 1e6*(second - first)
    set drift_{$pass}_{$name} = "$&value"

    * differential beat reached at the inputs
    let input = v(bbi_p) - v(bbi_n)
    let wc = input*cos(2*pi*$frequency*time)
    let ws = input*sin(2*pi*$frequency*time)
    meas tran cosine integ wc from=$settled to=$stop
    meas tran sine integ ws from=$settled to=$stop
    let value = 1e3*sqrt(cosine^2 + sine^2)/125n
    set level_{$pass}_{$name} = "$&value"
  end
  alterparam drawn = 0
  reset
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let share = $shift_drawn_40 - $shift_matched_40
let agreement = $drift_drawn_40 - $drift_matched_40
echo "share_40mhz_uv = $&share"
echo "share_agreement_40mhz_uv = $&agreement"
echo "dc_drawn_40mhz_uv = $shift_drawn_40"
echo "dc_matched_40mhz_uv = $shift_matched_40"
echo "input_beat_40mhz_mv = $level_drawn_40"

let share = $shift_drawn_104 - $shift_matched_104
let agreement = $drift_drawn_104 - $drift_matched_104
echo "share_104mhz_uv = $&share"
echo "share_agreement_104mhz_uv = $&agreement"
echo "dc_drawn_104mhz_uv = $shift_drawn_104"
echo "dc_matched_104mhz_uv = $shift_matched_104"
echo "input_beat_104mhz_mv = $level_drawn_104"

let share = $shift_drawn_160 - $shift_matched_160
let agreement = $drift_drawn_160 - $drift_matched_160
echo "share_160mhz_uv = $&share"
echo "share_agreement_160mhz_uv = $&agreement"
echo "dc_drawn_160mhz_uv = $shift_drawn_160"
echo "dc_matched_160mhz_uv = $shift_matched_160"
echo "input_beat_160mhz_mv = $level_drawn_160"
.endc
.end
