* ============================================================================
* rx_held.spice : receiver with the I switches held on, for .ac and .noise
* ============================================================================
* An .ac analysis sees the LO pins static, where every switch gate sits at VG
* and the switches are off. The I mixer's VG is held at von, the peak of the
* coupled gate pulse, so its four switches conduct. That is a heavier load
* than the one pair that conducts in each LO slot. The deck that includes
* this file sets von and the AC levels of Vemf and Izo.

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
Vemf    emf 0 DC 0 AC 1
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
