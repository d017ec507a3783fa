switches: conduction window and on-resistance of each mixer switch
* ==========================================================================
* switches.sp : mixer switch windows and on-resistance at the ports
* ==========================================================================
.include spice/bias.spice
.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/trim_dac.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo = 2.44e9

* --------------------------------------------------------------------------
* Supply, LO and mid code
* --------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1

* --------------------------------------------------------------------------
* Bias cell with its sinks loaded as in the receiver
* --------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
XLlnta  ib_lnta ib_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiai  ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtiaq  ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdet   ib_det  ib_det  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vg   vg  0 30f
Cw_vcm  vcm 0 40f

* --------------------------------------------------------------------------
* Mixer cell and its wells
* --------------------------------------------------------------------------
* Vstep lifts the mixer's gate bias above the bias cell's VG for the
* threshold sweep. It is 0 V in the transient.
Vstep   vgmix vg 0
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xmix    rfp rfn bbp bbn lo0 lo180 vgmix vb1 vb2 vmid vdd 0 mixer
Xwells  vb1 vb2 vmid vdd 0 mixer_wells
Cw_vb1  vb1  0 20f
Cw_vb2  vb2  0 20f
Cw_vmid vmid 0 30f

* The Q mixer shares VG and the mid-code wells, as in the receiver. At LO
* start its gates pump VG as much as the I gates do, which lifts the I gates'
* peaks by about 20 mV. Its RF and baseband pins have ports of their own.
Xmixq   rfqp rfqn bbqp bbqn lo90 lo270 vg vmid vmid vmid vdd 0 mixer
Xwellq  vmid vmid vmid vdd 0 mixer_wells

* --------------------------------------------------------------------------
* Ports at VCM
* --------------------------------------------------------------------------
* The RF pins are driven behind 100 ohm and the baseband pins behind
* 100 ohm and 10 pF, as at the TIA inputs. The sweeps below raise one
* baseband pin, so each conducting switch's current is read at an RF source.
Ecm     cm  0 vcm 0 1
Vrfp    rfp_source cm 0
Vrfn    rfn_source cm 0
Vbbp    bbp_source cm 0
Vbbn    bbn_source cm 0
Rrfp    rfp_source rfp 100
Rrfn    rfn_source rfn 100
Rbbp    bbp_source bbp 100
Rbbn    bbn_source bbn 100
Cw_rfp  rfp 0 25f
Cw_rfn  rfn 0 25f
Cbbp    bbp 0 10p
Cbbn    bbn 0 10p

* Q mixer ports
Rrfqp   cm rfqp 100
Rrfqn   cm rfqn 100
Rbbqp   cm bbqp 100
Rbbqn   cm bbqn 100
Cw_rfqp rfqp 0 25f
Cw_rfqn rfqn 0 25f
Cbbqp   bbqp 0 10p
Cbbqn   bbqn 0 10p

.control
save v(rfp) v(rfn) v(bbp) v(bbn) v(vb1) v(vb2) v(vmid) v(vg)
save v(xmix.gate_p) v(xmix.gate_n) i(vrfp) i(vrfn)

* --------------------------------------------------------------------------
* Gate sweeps
* --------------------------------------------------------------------------
* The LO is static, so both gates sit at the mixer's gate bias. As in the
* vth_span bench, one baseband pin is raised by 10 mV while the gate bias
* is swept. The threshold is the gate-to-RF voltage at which a switch
* passes 10 nA per square of its 28/0.15 um, a conductance of 1.87e-4 S
* at 10 mV, and the on-resistance at any gate level is read from the
* same sweep.
let criterion = ln(1e-8*(28/0.15)/0.01)
set target = "$&criterion"

* The port resistors are shorted for the sweeps, so each pin is held as in
* vth_span and a switch with no voltage across it carries no current.
foreach port rrfp rrfn rbbp rbbn
  alter $port resistance = 1m
end

* switches A (RFP to BBP) and D (RFN to BBP)
alter vbbp dc = 0.01
dc vstep 0.3 1.7 10m
let ga = abs(i(vrfp))/abs(v(bbp) - v(rfp))
let gd = abs(i(vrfn))/abs(v(bbp) - v(rfn))
let lga = ln(ga + 1e-15)
let lgd = ln(gd + 1e-15)
let ron_a = 1/(ga + 1e-15)
let ron_d = 1/(gd + 1e-15)
let vgs_a = v(xmix.gate_p) - v(rfp)
let vgs_d = v(xmix.gate_n) - v(rfn)
let gate_a = v(xmix.gate_p)
let gate_d = v(xmix.gate_n)
meas dc vth_a find vgs_a when lga=$target
meas dc vth_d find vgs_d when lgd=$target
set vth_a = "$&vth_a"
set vth_d = "$&vth_d"
set sweep_ad = "$curplot"

* switches B (RFP to BBN) and C (RFN to BBN)
alter vbbp dc = 0
alter vbbn dc = 0.01
dc vstep 0.3 1.7 10m
let gb = abs(i(vrfp))/abs(v(bbn) - v(rfp))
let gc = abs(i(vrfn))/abs(v(bbn) - v(rfn))
let lgb = ln(gb + 1e-15)
let lgc = ln(gc + 1e-15)
let ron_b = 1/(gb + 1e-15)
let ron_c = 1/(gc + 1e-15)
let vgs_b = v(xmix.gate_n) - v(rfp)
let vgs_c = v(xmix.gate_p) - v(rfn)
let gate_b = v(xmix.gate_n)
let gate_c = v(xmix.gate_p)
meas dc vth_b find vgs_b when lgb=$target
meas dc vth_c find vgs_c when lgc=$target
set vth_b = "$&vth_b"
set vth_c = "$&vth_c"
set sweep_bc = "$curplot"
alter vbbn dc = 0
foreach port rrfp rrfn rbbp rbbn
  alter $port resistance = 100
end

* --------------------------------------------------------------------------
* LO running
* --------------------------------------------------------------------------
* The run starts as the LO opens over its 60 ns start, so the coupling
* capacitors take their charge as they do in the receiver. VG and the gates'
* DC settle to 1 mV about 250 ns after LO start (tt), so windows are read
* over 20 periods from 250 ns. Each window is timed between the crossings of
* the switch's own threshold by its gate over the lower of its two pins.
* 5 ps steps move the windows by under 0.05 points against 3 ps (tt)
tran 5p 260n
set transient = "$curplot"
let low_a = v(rfp)*(v(rfp) le v(bbp)) + v(bbp)*(v(rfp) gt v(bbp))
let low_b = v(rfp)*(v(rfp) le v(bbn)) + v(bbn)*(v(rfp) gt v(bbn))
let low_c = v(rfn)*(v(rfn) le v(bbn)) + v(bbn)*(v(rfn) gt v(bbn))
let low_d = v(rfn)*(v(rfn) le v(bbp)) + v(bbp)*(v(rfn) gt v(bbp))
let over_a = v(xmix.gate_p) - low_a - $vth_a
let over_b = v(xmix.gate_n) - low_b - $vth_b
let over_c = v(xmix.gate_p) - low_c - $vth_c
let over_d = v(xmix.gate_n) - low_d - $vth_d

* Each window opens at a rising crossing and closes at the next falling one
let period = 1/2.44e9
let settled = 610*period
foreach switch a b c d
  let open = 0
  set from = "$&settled"
  foreach pulse 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    meas tran opens when over_{$switch}=0 rise=1 td=$from
    set opens = "$&opens"
    meas tran closes when over_{$switch}=0 fall=1 td=$opens
    set from = "$&closes"
    let open = open + closes - opens
  end
  let window_{$switch}_pct = 100*open/(20*period)
end

* Gate peaks over the same periods
meas tran peak_p max v(xmix.gate_p) from=$&settled to=260n
meas tran peak_n max v(xmix.gate_n) from=$&settled to=260n
set peak_p = "$&peak_p"
set peak_n = "$&peak_n"
meas tran vg_settled avg v(vg) from=$&settled to=260n

* Gate-to-terminal peaks over the whole run, LO start included. The RF pin
* is taken as each switch's source, as in the sweeps.
let vgs_peak_v = 0
let vgd_peak_v = 0
let vgb_peak_v = 0
foreach gate gate_p gate_n
  foreach pin rfp rfn
    let stress = abs(v(xmix.$gate) - v($pin))
    meas tran peak max stress
    let vgs_peak_v = vgs_peak_v*(vgs_peak_v ge peak) + peak*(vgs_peak_v lt peak)
  end
  foreach pin bbp bbn
    let stress = abs(v(xmix.$gate) - v($pin))
    meas tran peak max stress
    let vgd_peak_v = vgd_peak_v*(vgd_peak_v ge peak) + peak*(vgd_peak_v lt peak)
  end
end
foreach body vb1 vmid
  let stress = abs(v(xmix.gate_p) - v($body))
  meas tran peak max stress
  let vgb_peak_v = vgb_peak_v*(vgb_peak_v ge peak) + peak*(vgb_peak_v lt peak)
end
foreach body vb2 vmid
  let stress = abs(v(xmix.gate_n) - v($body))
  meas tran peak max stress
  let vgb_peak_v = vgb_peak_v*(vgb_peak_v ge peak) + peak*(vgb_peak_v lt peak)
end

* --------------------------------------------------------------------------
* On-resistance
* --------------------------------------------------------------------------
* Each switch's least on-resistance is its sweep's Ron at the gate's peak
* with the LO running. At 2.44 GHz the ports also carry the displacement
* currents of the gate edges, which swamp the channel current, so the
* transient's port currents are not used.
setplot $sweep_ad
meas dc ron_a_ohm find ron_a when gate_a=$peak_p
meas dc ron_d_ohm find ron_d when gate_d=$peak_n
set ron_a = "$&ron_a_ohm"
set ron_d = "$&ron_d_ohm"
setplot $sweep_bc
meas dc ron_b_ohm find ron_b when gate_b=$peak_n
meas dc ron_c_ohm find ron_c when gate_c=$peak_p
set ron_b = "$&ron_b_ohm"
set ron_c = "$&ron_c_ohm"

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
setplot $transient
let window_min_pct = window_a_pct
let window_max_pct = window_a_pct
foreach switch b c d
  let window = window_{$switch}_pct
  let window_min_pct = window_min_pct*(window_min_pct le window) + window*(window_min_pct gt window)
  let window_max_pct = window_max_pct*(window_max_pct ge window) + window*(window_max_pct lt window)
end
let vth_a_v = $vth_a
let vth_b_v = $vth_b
let vth_c_v = $vth_c
let vth_d_v = $vth_d
let ron_a_ohm = $ron_a
let ron_b_ohm = $ron_b
let ron_c_ohm = $ron_c
let ron_d_ohm = $ron_d
let ron_max_ohm = ron_a_ohm
foreach switch b c d
  let ron = ron_{$switch}_ohm
  let ron_max_ohm = ron_max_ohm*(ron_max_ohm ge ron) + ron*(ron_max_ohm lt ron)
end
let gate_peak_v = max($peak_p, $peak_n)
let vg_v = vg_settled
let gate_stress_peak_v = vgs_peak_v
foreach stress vgd_peak_v vgb_peak_v
  let gate_stress_peak_v = gate_stress_peak_v*(gate_stress_peak_v ge $stress) + $stress*(gate_stress_peak_v lt $stress)
end
print vth_a_v vth_b_v vth_c_v vth_d_v
print ron_a_ohm ron_b_ohm ron_c_ohm ron_d_ohm
print window_a_pct window_b_pct window_c_pct window_d_pct
print window_min_pct window_max_pct ron_max_ohm
print vg_v gate_peak_v vgs_peak_v vgd_peak_v vgb_peak_v gate_stress_peak_v
.endc
.end
