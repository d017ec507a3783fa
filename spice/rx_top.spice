* ============================================================================
* rx_top.spice : mikip2 receiver chain, blocks and wiring
* ============================================================================
.include spice/bias.spice
.include spice/lnta.spice
.include spice/mixer.spice
.include spice/mixer_wells.spice
.include spice/tia.spice
.include spice/trim_dac.spice
.include spice/im2_det.spice

.subckt rx_top VDD VSS RFP RFN LO0 LO90 LO180 LO270 BBIP BBIN BBQP BBQN
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DET_AZ DET_CLK DET_OUT

* ----------------------------------------------------------------------------
* Bias and references
* ----------------------------------------------------------------------------
Xbias    VDD VSS vcm vg ib_lnta ib_tiai ib_tiaq ib_det bias
Xdac     CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 vb1 vb2 vmid VDD VSS trim_dac

* ----------------------------------------------------------------------------
* RF path
* ----------------------------------------------------------------------------
Xlnta    RFP RFN rfop rfon vcm ib_lnta VDD VSS lnta

* I mixer carries the tuned pair, Q mixer sits at mid code
Xmixi    rfop rfon bbi_p bbi_n LO0 LO180 vg vb1 vb2 vmid VDD VSS mixer
Xmixq    rfop rfon bbq_p bbq_n LO90 LO270 vg vmid vmid vmid VDD VSS mixer
Xwelli   vb1 vb2 vmid VDD VSS mixer_wells
Xwellq   vmid vmid vmid VDD VSS mixer_wells

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------
Xtiai    bbi_p bbi_n BBIP BBIN vcm ib_tiai VDD VSS tia
Xtiaq    bbq_p bbq_n BBQP BBQN vcm ib_tiaq VDD VSS tia
Xdet     BBIP BBIN DET_AZ DET_CLK DET_OUT ib_det VDD VSS im2_det

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* LNTA to both mixers, about 150 um of paired metal 3
Cw_rfop  rfop  VSS 25f
Cw_rfon  rfon  VSS 25f
* mixer outputs to TIA inputs, short
Cw_bbip  bbi_p VSS 10f
Cw_bbin  bbi_n VSS 10f
Cw_bbqp  bbq_p VSS 10f
Cw_bbqn  bbq_n VSS 10f
* TIA outputs to the pins and the detector
Cw_outip BBIP  VSS 20f
Cw_outin BBIN  VSS 20f
Cw_outqp BBQP  VSS 15f
Cw_outqn BBQN  VSS 15f
* references across the die
Cw_vcm   vcm   VSS 40f
Cw_vg    vg    VSS 30f
Cw_vb1   vb1   VSS 20f
Cw_vb2   vb2   VSS 20f
Cw_vmid  vmid  VSS 30f
Cw_ibl   ib_lnta VSS 10f
Cw_ibti  ib_tiai VSS 10f
Cw_ibtq  ib_tiaq VSS 10f
Cw_ibd   ib_det  VSS 15f
.ends rx_top
