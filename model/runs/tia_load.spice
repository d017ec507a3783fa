* ============================================================================
* tia_load.spice : I TIA behind the LNTA's output resistance, with its loads
* ============================================================================
.param rsrc = 2k

Vdd     vdd 0 {vdd}
Xbias   vdd 0 vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
XLl     ib_lnta ib_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq     ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Differential input current behind the LNTA's output resistance
* ----------------------------------------------------------------------------
Iin     inn inp DC 0 AC 1
Rsrc    inp inn {rsrc}
Ecm     cmsrc 0 vcm 0 1
Rcmp    inp cmsrc 1G
Rcmn    inn cmsrc 1G
Xtia    inp inn outp outn vcm ib_tiai vdd 0 tia
Xdet    outp outn vdd 0 det_out ib_det vdd 0 im2_det
Cw_outp outp 0 20f
Cw_outn outn 0 20f
Cbp     outp 0 1p
Cbn     outn 0 1p
Cdet    det_out 0 10f

.nodeset v(xdet.q)=0 v(xdet.qb)={vdd}
.options klu

