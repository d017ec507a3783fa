* ============================================================================
* blocker_chain.spice : receiver with the calibration blocker switched on
* ============================================================================
* The deck that includes this file sets flo, fblk, ablk, ton and code.

* ----------------------------------------------------------------------------
* Supply, LO and controls
* ----------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
Xlo     lo0 lo90 lo180 lo270 lo_source flo={flo}
Xctl    code5 code4 code3 code2 code1 code0 det_az det_clk rx_controls code={code} az=1

* ----------------------------------------------------------------------------
* Blocker 104 MHz above the LO, switched on at ton
* ----------------------------------------------------------------------------
Vblkp   sp 0 SIN(0 {ablk} {fblk} {ton})
Vblkn   sn 0 SIN(0 {-ablk} {fblk} {ton})
Rsp     sp rfp 50
Rsn     sn rfn 50

* ----------------------------------------------------------------------------
* Receiver and its loads
* ----------------------------------------------------------------------------
Xrx     vdd 0 rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn
+       code5 code4 code3 code2 code1 code0 det_az det_clk det_out rx_top
Cbip    bbip 0 1p
Cbin    bbin 0 1p
Cbqp    bbqp 0 1p
Cbqn    bbqn 0 1p
Cdet    det_out 0 10f

.nodeset v(xrx.xdet.q)=0 v(xrx.xdet.qb)={vdd}
