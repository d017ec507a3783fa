lnta_loops: phase margin of the LNTA replica and common-mode loops, LO running and stopped
* ==========================================================================
* lnta_loops.sp : LNTA loop gains by Tian's method, LO running and stopped
* ==========================================================================
.include spice/bias.spice
.include spice/lnta.spice
.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/tia.spice

* --------------------------------------------------------------------------
* LNTA with its three loops probed, loaded by both mixers and TIAs
* --------------------------------------------------------------------------
* GATEI is the I mixer's gate bias. Each state is a whole copy with its own
* bias, so probes injected into both at once do not interact.
.subckt lnta_loaded VDD VBODY GATEI VG LO0 LO180 LO90 LO270 GNO GN GPO GP CMS CMI
Xbias  VDD 0 vcm VG ib_lnta ib_tiai ib_tiaq ib_det bias
XLdet  ib_det ib_det VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Rsp    rfp  0    50
Rsn    rfn  0    50
Xlnta  rfp rfn outp outn vcm ib_lnta VDD 0 GNO GN GPO GP CMS CMI lnta_core

Xmixi  outp outn bbip bbin LO0 LO180 GATEI VBODY VBODY VBODY VDD 0 mixer
Xmixq  outp outn bbqp bbqn LO90 LO270 VG VBODY VBODY VBODY VDD 0 mixer
Xwelli VBODY VBODY VBODY VDD 0 mixer_wells
Xwellq VBODY VBODY VBODY VDD 0 mixer_wells
Xtiai  bbip bbin oip oin vcm ib_tiai VDD 0 tia
Xtiaq  bbqp bbqn oqp oqn vcm ib_tiaq VDD 0 tia
Coip   oip  0    1p
Coin   oin  0    1p
Coqp   oqp  0    1p
Coqn   oqn  0    1p
.ends lnta_loaded

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
Vsup   vdd  0    {vdd}
Vbody  vbody 0   {vdd/3}

* The switch gates are AC-coupled, so a static LO cannot turn them on. In the
* running copy the I mixer's gate bias is raised to the LO pulse peak, which
* makes its switches conduct as they do while the LO runs.
Vgon   vgon 0    {0.75*vdd/1.8+1.3}

* --------------------------------------------------------------------------
* LO running: I switches conducting
* --------------------------------------------------------------------------
Rro0   vdd  ro0  50
Rro180 ro180 0   50
Rro90  ro90 0    50
Rro270 ro270 0   50
Xrun   vdd vbody vgon vgr ro0 ro180 ro90 ro270 rgno rgn rgpo rgp rcms rcmi lnta_loaded

Vrpn   rgno rgn  dc 0 ac 0
Irpn   0    rgno dc 0 ac 0
Vrpp   rgpo rgp  dc 0 ac 0
Irpp   0    rgpo dc 0 ac 0
Vrpc   rcms rcmi dc 0 ac 0
Irpc   0    rcms dc 0 ac 0

* --------------------------------------------------------------------------
* LO stopped: four LO pins static low, every switch gate at VG
* --------------------------------------------------------------------------
Rso0   so0  0    50
Rso180 so180 0   50
Rso90  so90 0    50
Rso270 so270 0   50
Xstop  vdd vbody vgs vgs so0 so180 so90 so270 sgno sgn sgpo sgp scms scmi lnta_loaded

Vspn   sgno sgn  dc 0 ac 0
Ispn   0    sgno dc 0 ac 0
Vspp   sgpo sgp  dc 0 ac 0
Ispp   0    sgpo dc 0 ac 0
Vspc   scms scmi dc 0 ac 0
Ispc   0    scms dc 0 ac 0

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
echo "vout_v = $&v(xrun.outp)"
echo "vcms_v = $&v(rcms)"
echo "vout_stopped_v = $&v(xstop.outp)"
echo "vcms_stopped_v = $&v(scms)"

* Tian's method at each probe pair, both copies at once: voltage injection,
* then current injection
alter vrpn ac = 1
alter vspn ac = 1
ac dec 40 1k 10g
let vr1 = v(rgno)
let ir1 = i(vrpn)
let vs1 = v(sgno)
let is1 = i(vspn)
alter vrpn ac = 0
alter vspn ac = 0
alter irpn ac = 1
alter ispn ac = 1
ac dec 40 1k 10g
let tr = -1/(1-1/(2*(ac1.ir1*v(rgno)-ac1.vr1*i(vrpn))+ac1.vr1+i(vrpn)))
let ts = -1/(1-1/(2*(ac1.is1*v(sgno)-ac1.vs1*i(vspn))+ac1.vs1+i(vspn)))
let tdb_0 = db(tr)
let tph_0 = 180/pi*cph(tr)
let tdb_3 = db(ts)
let tph_3 = 180/pi*cph(ts)
alter irpn ac = 0
alter ispn ac = 0

alter vrpp ac = 1
alter vspp ac = 1
ac dec 40 1k 10g
let vr1 = v(rgpo)
let ir1 = i(vrpp)
let vs1 = v(sgpo)
let is1 = i(vspp)
alter vrpp ac = 0
alter vspp ac = 0
alter irpp ac = 1
alter ispp ac = 1
ac dec 40 1k 10g
let tr = -1/(1-1/(2*(ac3.ir1*v(rgpo)-ac3.vr1*i(vrpp))+ac3.vr1+i(vrpp)))
let ts = -1/(1-1/(2*(ac3.is1*v(sgpo)-ac3.vs1*i(vspp))+ac3.vs1+i(vspp)))
let tdb_1 = db(tr)
let tph_1 = 180/pi*cph(tr)
let tdb_4 = db(ts)
let tph_4 = 180/pi*cph(ts)
alter irpp ac = 0
alter ispp ac = 0

alter vrpc ac = 1
alter vspc ac = 1
ac dec 40 1k 10g
let vr1 = v(rcms)
let ir1 = i(vrpc)
let vs1 = v(scms)
let is1 = i(vspc)
alter vrpc ac = 0
alter vspc ac = 0
alter irpc ac = 1
alter ispc ac = 1
ac dec 40 1k 10g
let tr = -1/(1-1/(2*(ac5.ir1*v(rcms)-ac5.vr1*i(vrpc))+ac5.vr1+i(vrpc)))
let ts = -1/(1-1/(2*(ac5.is1*v(scms)-ac5.vs1*i(vspc))+ac5.vs1+i(vspc)))
let tdb_2 = db(tr)
let tph_2 = 180/pi*cph(tr)
let tdb_5 = db(ts)
let tph_5 = 180/pi*cph(ts)

* Margin at the first 0 dB crossing; a loop that never reaches 0 dB
* reports 180 degrees. Loops 0 to 2 run, 3 to 5 stopped: NMOS replica,
* PMOS replica, common mode.
let dc_db = vector(6)
let pm = vector(6)
let ugf = vector(6)
let j = 0
while j < 6
  if j = 0
    let tdb = ac2.tdb_0
    let tph = ac2.tph_0
  end
  if j = 1
    let tdb = ac4.tdb_1
    let tph = ac4.tph_1
  end
  if j = 2
    let tdb = ac6.tdb_2
    let tph = ac6.tph_2
  end
  if j = 3
    let tdb = ac2.tdb_3
    let tph = ac2.tph_3
  end
  if j = 4
    let tdb = ac4.tdb_4
    let tph = ac4.tph_4
  end
  if j = 5
    let tdb = ac6.tdb_5
    let tph = ac6.tph_5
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
let pm_run = vector(3)
let pm_run[0] = pm[0]
let pm_run[1] = pm[1]
let pm_run[2] = pm[2]
let pm_deg = vecmin(pm_run)
let pm_sn = pm[3]
let pm_sp = pm[4]
let pm_scm = pm[5]
let pm_stop = vector(3)
let pm_stop[0] = pm[3]
let pm_stop[1] = pm[4]
let pm_stop[2] = pm[5]
let pm_stopped_deg = vecmin(pm_stop)
let ugf_n_mhz = ugf[0]/1e6
let ugf_p_mhz = ugf[1]/1e6
let ugf_cm_mhz = ugf[2]/1e6
let ugf_scm_mhz = ugf[5]/1e6
let t0_n_db = dc_db[0]
let t0_p_db = dc_db[1]
let t0_cm_db = dc_db[2]
let t0_scm_db = dc_db[5]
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
echo "pm_nrep_stopped_deg = $&pm_sn"
echo "pm_prep_stopped_deg = $&pm_sp"
echo "pm_cm_stopped_deg = $&pm_scm"
echo "pm_stopped_deg = $&pm_stopped_deg"
echo "ugf_cm_stopped_mhz = $&ugf_scm_mhz"
echo "dc_gain_cm_stopped_db = $&t0_scm_db"
.endc
.end
