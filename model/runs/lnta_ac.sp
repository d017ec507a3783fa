lnta_ac: LNTA transconductance, input and output impedance at 2.44 GHz
* ============================================================================
* lnta_ac.sp : LNTA into its mixer and TIA load, small signal
* ============================================================================
.include spice/rx_top.spice
.include bench/rx_controls.spice

.param von = {vdd + 0.2}

.include bench/rx_held.spice

.nodeset v(xdet.q)=0 v(xdet.qb)={vdd}
.options klu

.control
ac lin 1 2.44e9 2.44e9
let vpin = v(rfp) - v(rfn)
let iout = (i(vpo) - i(vpn))/2
let iin  = (v(sp) - v(rfp))/50
let gm   = abs(iout/vpin)
let zin  = v(rfp)/iin
let rin  = real(zin)
let xin  = imag(zin)
echo "gm_s = $&gm"
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"
alter vemf acmag = 0
alter izo acmag = 1
ac lin 1 2.44e9 2.44e9
let zout = (v(lop) - v(lon))/(1 - (i(vpo) - i(vpn))/2)
let rout = abs(zout)
echo "rout_ohm = $&rout"
.endc
.end
