blocker_node: blocker current and voltage at the I mixer's RF pins, LO running
* ============================================================================
* blocker_node.sp : blocker current and voltages at the mixer RF pins
* ============================================================================
* The receiver as in the s11 and nf benches, but with its LO running and the
* blocker at 2.544 GHz, at pblk dBm. Each phasor is taken over two
* periods of the 104 MHz beat, which hold whole periods of the blocker and
* of the LO's offset from it.
.include spice/rx_top.spice
.include bench/lo_source.spice
.include bench/rx_controls.spice

.param flo  = 2.44e9
.param fblk = 2.544e9
.param pblk = -10
.param ablk = {sqrt(200*1e-3*10**(pblk/10))}

* ----------------------------------------------------------------------------
* Supply and controls at reset
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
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
* LNTA into its loads, output current read by Vpo and Vpn
* ----------------------------------------------------------------------------
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac    code5 code4 code3 code2 code1 code0 vb1 vb2 vmid vdd 0 trim_dac
Xlnta   rfp rfn lop lon vcm ib_lnta vdd 0 lnta
Vpo     lop rfop 0
Vpn     lon rfon 0
Xmixi   rfop rfon bbi_p bbi_n lo0 lo180 vg vb1 vb2 vmid vdd 0 mixer
Xmixq   rfop rfon bbq_p bbq_n lo90 lo270 vg vmid vmid vmid vdd 0 mixer
Xwelli  vb1 vb2 vmid vdd 0 mixer_wells
Xwellq  vmid vmid vmid vdd 0 mixer_wells
Xtiai   bbi_p bbi_n bbip bbin vcm ib_tiai vdd 0 tia
Xtiaq   bbq_p bbq_n bbqp bbqn vcm ib_tiaq vdd 0 tia
Xdet    bbip bbin det_az det_clk det_out ib_det vdd 0 im2_det
Cw_rfop rfop 0 25f
Cw_rfon rfon 0 25f
Cdet    det_out 0 10f



.nodeset v(xdet.q)=0 v(xdet.qb)={vdd}

* The LO coupling capacitors start charged as they run. Started from the
* op point, they pump VG down by about 120 mV and the gates' DC takes over
* 100 ns to return, which lifts the blocker voltage at the mixer by half.
* The drivers' outputs start at their running mean, about 0.29 VDD. At
* 0.265 VDD the product still crept by 2% a beat at ss_cold at 40 ns.
.ic v(xmixi.lop2)={0.29*vdd} v(xmixi.lon2)={0.29*vdd}
.ic v(xmixq.lop2)={0.29*vdd} v(xmixq.lon2)={0.29*vdd}

* With the drivers held there, Newton's start for the two TIAs' common-mode
* amplifiers decides whether the operating point converges. At ff_cold seed 2
* gmin and source stepping both failed, the fallback started VG 160 mV low and
* the product crept 6% over the last beat (design note N43). The guesses lie
* within 0.1 V of the solutions at tt, ss_cold and ff_cold.
.nodeset v(xtiai.xcore.pcm)={vdd-1.05} v(xtiaq.xcore.pcm)={vdd-1.05}
.nodeset v(xtiai.xcore.tcm)=0.19 v(xtiaq.xcore.tcm)=0.19
.options klu
.save v(rfop) v(rfon) i(vpo) i(vpn)
.tran 0.5n 40n 0 10p

.control
run
let from = 40n - 2/104e6
let span = 40n - from
let wc = cos(2*pi*2.544e9*time)
let ws = sin(2*pi*2.544e9*time)
let current = (i(vpo) - i(vpn))/2
let differential = (v(rfop) - v(rfon))/2
foreach name current differential
  let xc = {$name}*wc
  let xs = {$name}*ws
  meas tran c_$name integ xc from=$&from to=40n
  meas tran s_$name integ xs from=$&from to=40n
end
let ic = 2*c_current/span
let is = 2*s_current/span
let dc = 2*c_differential/span
let ds = 2*s_differential/span
let product = (ic*dc + is*ds)/2
let current_amplitude = sqrt(ic^2 + is^2)
let differential_amplitude = sqrt(dc^2 + ds^2)
echo "blocker_current_a = $&current_amplitude"
echo "blocker_differential_v = $&differential_amplitude"
echo "product_differential_w = $&product"

* ----------------------------------------------------------------------------
* Agreement with the product one beat earlier
* ----------------------------------------------------------------------------
* The same two-beat product read one beat earlier must lie within 2% of it,
* or the run stops. Windows of one beat hold a fractional number of blocker
* periods, which alone moves a one-beat product by 1 to 2%, so they are not
* compared.
let earlier_to = 40n - 1/104e6
let earlier_from = earlier_to - span
foreach name current differential
  let xc = {$name}*wc
  let xs = {$name}*ws
  meas tran c_$name integ xc from=$&earlier_from to=$&earlier_to
  meas tran s_$name integ xs from=$&earlier_from to=$&earlier_to
end
let earlier = 2*(c_current*c_differential + s_current*s_differential)/span^2
let agreement = 100*(product - earlier)/product
echo "product_agreement_pct = $&agreement"
if abs(agreement) > 2
  echo "error: the blocker product moved by $&agreement % over the last beat"
  quit 1
end
.endc
.end
