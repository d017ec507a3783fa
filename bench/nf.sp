nf: noise of the LNTA at the RF and of the TIA at the IF
* ============================================================================
* nf.sp : noise of the LNTA at the RF and of the TIA at the IF
* ============================================================================
* ngspice has no periodic noise analysis. The LNTA is taken at 2.44 GHz into
* its mixer and TIA load, with the I mixer's VG held at von so its switches
* conduct. The TIA is taken at 4 MHz from the switch resistance of one
* conducting switch a side and, across the pair, a resistor equal to the
* magnitude of the LNTA's differential output impedance at 2.44 GHz, which is
* noiseless here because the LNTA's own noise is counted in the first run.
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param von  = {vdd + 0.2}
.param rout = 2k

.include bench/rx_held.spice

* ----------------------------------------------------------------------------
* TIA from one conducting switch pair
* ----------------------------------------------------------------------------
* Each switch is the mixer's, two 14/0.15 halves as drawn, held on at von.
* Their gates follow this copy's VG, as the mixer's do, so the noise of its
* replica is counted.
Xbias2  vdd 0 vcm2 vg2 ib_spare ib_tia2 ib_spare2 ib_det2 bias
Egon2   vgon2 vgon vg2 vg 1
Iin     tsn tsp DC 0 AC 1
Rout    tsp tsn {rout} noisy=0
Xsa1    tsp vgon2 tip vmid sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9
Xsa2    tsp vgon2 tip vmid sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9
Xsc1    tsn vgon2 tin vmid sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9
Xsc2    tsn vgon2 tin vmid sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.31 as=3.325 pd=15.32 ps=22.9
Xtia2   tip tin top ton vcm2 ib_tia2 vdd 0 tia
Xdet2   top ton det_az det_clk det_out2 ib_det2 vdd 0 im2_det
Cdet2   det_out2 0 10f

* Both detectors are in auto-zero; their output latches start defined. Each
* bias cell also holds a state with no current, so Newton starts its two
* copies from the running state, nref about 0.8 V, and then leaves it free.
.nodeset v(xdet.q)=0 v(xdet.qb)={vdd} v(xdet2.q)=0 v(xdet2.qb)={vdd}
.nodeset v(xbias.nref)=0.8 v(xbias2.nref)=0.8
XLsp    ib_spare ib_spare vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLsp2   ib_spare2 ib_spare2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
* Should Newton, gmin and source stepping all fail, ngspice takes the
* operating point from a transient; it then runs for 200 us, twenty times its
* default, so that slow bias nodes have settled.
optran 1 1 1 0.5u 200u 0
* LNTA transconductance, and the magnitude of its differential output
* impedance, at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let lnta_gm_s = abs((i(vpo) - i(vpn))/2)
echo "lnta_gm_s = $&lnta_gm_s"
alter vemf acmag = 0
alter izo acmag = 1
ac lin 1 2.44e9 2.44e9
let zout = (v(lop) - v(lon))/(1 - (i(vpo) - i(vpn))/2)
let rout_ohm = abs(zout)
echo "lnta_rout_ohm = $&rout_ohm"
alter vemf acmag = 1
alter izo acmag = 0
alter rout resistance = $&rout_ohm

* LNTA noise referred to the source EMF
noise v(lop, lon) vemf lin 1 2.44e9 2.44e9 1
let lnta_inoise_v = inoise_spectrum
echo "lnta_inoise_v = $&lnta_inoise_v"
print all > noise_lnta.txt

* TIA noise referred to its input current
noise v(top, ton) iin lin 1 4e6 4e6 1
let tia_inoise_a = inoise_spectrum
echo "tia_inoise_a = $&tia_inoise_a"
print all > noise_tia.txt
echo "source_ohm = 100"
.endc
.end
