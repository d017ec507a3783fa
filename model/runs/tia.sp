tia: TIA transimpedance, pole and large-signal transfer at 4 MHz
* ============================================================================
* tia.sp : I TIA with its detector and output loads
* ============================================================================
.include spice/rx_top.spice

.include model/runs/tia_load.spice

.param fif   = 4e6
.param istep = 20u
.param nstep = 30
.param nper  = 2

* Bswing adds a 4 MHz input current whose amplitude rises by istep every nper
* periods, at a zero crossing, from istep to nstep*istep. Vswing reads it.
Bswing  inn isw I = {istep} * (1 + floor(time * {fif} / {nper})) * sin({2*pi*fif} * time)
Vswing  isw inp 0

.csparam fif    = {fif}
.csparam nstep  = {nstep}
.csparam nper   = {nper}
.csparam period = {1/fif}
.csparam tstop  = {nstep*nper/fif}

.control
save v(outp) v(outn) i(vswing)
ac dec 20 1k 1g
let zmag = mag(v(outp) - v(outn))
let zt_dc = zmag[0]
meas ac zt_4m find zmag at=4e6
let target = zt_dc/sqrt(2)
meas ac pole_found when zmag=$&target fall=1
echo "zt_ohm = $&zt_dc"
echo "zt_4mhz_ohm = $&zt_4m"
echo "pole_hz = $&pole_found"

* Large signal: fundamental of the input and of the differential output over
* the last period of each step, the output as its sine and cosine parts
tran 0.5n $&tstop 0 0.5n
let vd = v(outp) - v(outn)
let ws = sin(2*pi*fif*time)
let wc = cos(2*pi*fif*time)
let vs = vd*ws
let vc = vd*wc
let is = i(vswing)*ws
let k = 0
while k lt nstep
  let t2 = (k+1)*nper*period
  let t1 = t2 - period
  * A failed meas keeps its old value, so each is cleared first. A window
  * past the end of the run reads zero, which the bench refuses.
  unlet vs_k vc_k is_k
  meas tran vs_k integ vs from=$&t1 to=$&t2
  meas tran vc_k integ vc from=$&t1 to=$&t2
  meas tran is_k integ is from=$&t1 to=$&t2
  let iamp = 2*is_k/period
  let vre = 2*vs_k/period
  let vim = 2*vc_k/period
  echo "swing_$&k = $&iamp $&vre $&vim"
  let k = k + 1
end
.endc
.end
