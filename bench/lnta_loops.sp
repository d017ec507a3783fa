lnta_loops: phase margin of the LNTA replica and common-mode loops
* ==========================================================================
* lnta_loops.sp : LNTA loop gains by Tian's method, switches conducting
* ==========================================================================
.include spice/bias.spice
.include spice/lnta.spice
.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/tia.spice

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
Vsup   vdd  0    {vdd}
Vbody  vbody 0   {vdd/3}
* The switch gates are AC-coupled, so a static LO cannot turn them on. The
* I mixer's gate bias is raised to the LO pulse peak instead, which makes
* its switches conduct as they do while the LO runs.
Vgon   vgon 0    {0.75*vdd/1.8+1.3}

Xbias  vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
XLdet  ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* LNTA with its three loops probed
* --------------------------------------------------------------------------
Rsp    rfp  0    50
Rsn    rfn  0    50
Xlnta  rfp rfn outp outn vcm ib_lnta vdd 0 gno gn gpo gp cms cmi lnta_core

* probe sources, driving side first
Vpn    gno  gn   dc 0 ac 0
Ipn    0    gno  dc 0 ac 0
Vpp    gpo  gp   dc 0 ac 0
Ipp    0    gpo  dc 0 ac 0
Vpc    cms  cmi  dc 0 ac 0
Ipc    0    cms  dc 0 ac 0

* --------------------------------------------------------------------------
* Load: I mixer conducting into the I TIA, Q mixer idle
* --------------------------------------------------------------------------
Rlo0   vdd  lo0  50
Rlo180 lo180 0   50
Rlo90  lo90 0    50
Rlo270 lo270 0   50
Xmixi  outp outn bbip bbin lo0 lo180 vgon vbody vbody vbody vdd 0 mixer
Xmixq  outp outn bbqp bbqn lo90 lo270 vg vbody vbody vbody vdd 0 mixer
Xwelli vbody vbody vbody vdd 0 mixer_wells
Xwellq vbody vbody vbody vdd 0 mixer_wells
Xtiai  bbip bbin oip oin vcm ib_tiai vdd 0 tia
Xtiaq  bbqp bbqn oqp oqn vcm ib_tiaq vdd 0 tia

* --------------------------------------------------------------------------
* Loop gains and margins
* --------------------------------------------------------------------------
* KLU's pivoting lets gmin stepping converge in the mismatch samples where
* the default solver failed and ngspice took its transient fallback. The
* deck has no .noise, which KLU breaks.
.options klu

.control
* Should Newton, gmin and source stepping all fail, ngspice takes the
* operating point from a transient; it then runs for 200 us, twenty times its
* default, so that slow bias nodes have settled.
optran 1 1 1 0.5u 200u 0
op
echo "vout_v = $&v(outp)"
echo "vcms_v = $&v(cms)"

* Tian's method, voltage then current injection at each probe
alter vpn ac = 1
ac dec 40 1k 10g
let vx1 = v(gno)
let ix1 = i(vpn)
alter vpn ac = 0
alter ipn ac = 1
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac1.ix1*v(gno)-ac1.vx1*i(vpn))+ac1.vx1+i(vpn)))
let tdb_n = db(t)
let tph_n = 180/pi*cph(t)
alter ipn ac = 0

alter vpp ac = 1
ac dec 40 1k 10g
let vx1 = v(gpo)
let ix1 = i(vpp)
alter vpp ac = 0
alter ipp ac = 1
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac3.ix1*v(gpo)-ac3.vx1*i(vpp))+ac3.vx1+i(vpp)))
let tdb_p = db(t)
let tph_p = 180/pi*cph(t)
alter ipp ac = 0

alter vpc ac = 1
ac dec 40 1k 10g
let vx1 = v(cms)
let ix1 = i(vpc)
alter vpc ac = 0
alter ipc ac = 1
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac5.ix1*v(cms)-ac5.vx1*i(vpc))+ac5.vx1+i(vpc)))
let tdb_c = db(t)
let tph_c = 180/pi*cph(t)

* Margin at the first 0 dB crossing; a loop that never reaches 0 dB
* reports 180 degrees.
let dc_db = vector(3)
let pm = vector(3)
let ugf = vector(3)
let j = 0
while j < 3
  if j = 0
    let tdb = ac2.tdb_n
    let tph = ac2.tph_n
  end
  if j = 1
    let tdb = ac4.tdb_p
    let tph = ac4.tph_p
  end
  if j = 2
    let tdb = ac6.tdb_c
    let tph = ac6.tph_c
  end
  let f = real(frequency)
  let dc_db[j] = tdb[0]
  let pm[j] = 180
  let ugf[j] = 0
  let k = 0
  let n = length(tdb) - 1
  let found = 0
  while k < n
    if found = 0
      if tdb[k] >= 0
        if tdb[k+1] < 0
          let a = tdb[k]/(tdb[k]-tdb[k+1])
          let pm[j] = 180 + tph[k] + a*(tph[k+1]-tph[k])
          let ugf[j] = f[k] + a*(f[k+1]-f[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

let pm_n = pm[0]
let pm_p = pm[1]
let pm_cm = pm[2]
let pm_deg = vecmin(pm)
let ugf_n_mhz = ugf[0]/1e6
let ugf_p_mhz = ugf[1]/1e6
let ugf_cm_mhz = ugf[2]/1e6
let t0_n_db = dc_db[0]
let t0_p_db = dc_db[1]
let t0_cm_db = dc_db[2]
echo "pm_nrep_deg = $&pm_n"
echo "pm_prep_deg = $&pm_p"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm_deg"
echo "ugf_nrep_mhz = $&ugf_n_mhz"
echo "ugf_prep_mhz = $&ugf_p_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "dc_gain_nrep_db = $&t0_n_db"
echo "dc_gain_prep_db = $&t0_p_db"
echo "dc_gain_cm_db = $&t0_cm_db"
.endc
.end
