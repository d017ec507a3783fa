lnta: LNTA large-signal transfer at 2.44 GHz
* ============================================================================
* lnta.sp : LNTA into its mixer and TIA load, large signal
* ============================================================================
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param von   = {vdd + 0.2}
.param flo   = 2.44e9
.param amax  = 0.6

* The receiver with its I switches held on at von, as in the s11 and nf
* benches. Bramp adds an RF tone whose EMF ramps from 0 to amax over 40
* periods.
* ----------------------------------------------------------------------------
* Supply and controls at reset
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code=32 az=1
Vgon    vgon 0 {von}
Vlo     lo 0 0
Rlo0    lo lo0 50
Rlo90   lo lo90 50
Rlo180  lo lo180 50
Rlo270  lo lo270 50

* ----------------------------------------------------------------------------
* RF port through an ideal balun
* ----------------------------------------------------------------------------
Vemf    emf0 0 DC 0 AC 1
Bramp   emf emf0 V = {amax} * min(time * {flo} / 40, 1) * sin({2*pi*flo} * time)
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
Izo     lon lop DC 0 AC 0
Xmixi   rfop rfon bbi_p bbi_n lo0 lo180 vgon vb1 vb2 vmid vdd 0 mixer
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
.options klu

.control
* Large signal: fundamental of the output current over each RF period
save v(rfp) v(rfn) i(vpo) i(vpn)
tran 2p 16.4n 0 2p
let period = 1/2.44e9
let vd = v(rfp) - v(rfn)
let id = (i(vpo) - i(vpn))/2
let ws = sin(2*pi*2.44e9*time)
let wc = cos(2*pi*2.44e9*time)
let vs = vd*ws
let vc = vd*wc
let is = id*ws
let ic = id*wc
let k = 4
while k le 39
  let t1 = k*period
  let t2 = (k+1)*period
  meas tran vs_k integ vs from=$&t1 to=$&t2
  meas tran vc_k integ vc from=$&t1 to=$&t2
  meas tran is_k integ is from=$&t1 to=$&t2
  meas tran ic_k integ ic from=$&t1 to=$&t2
  let vamp = 2*sqrt(vs_k^2 + vc_k^2)/period
  let iamp = 2*sqrt(is_k^2 + ic_k^2)/period
  echo "large_$&k = $&vamp $&iamp"
  let k = k + 1
end
.endc
.end
