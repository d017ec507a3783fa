tia_ac: TIA transimpedance and pole
* ============================================================================
* tia_ac.sp : I TIA transimpedance and pole
* ============================================================================
.include spice/rx_top.spice

.include model/runs/tia_load.spice

.control
ac dec 20 1k 1g
let zmag = mag(v(outp) - v(outn))
let zt_dc = zmag[0]
meas ac zt_4m find zmag at=4e6
let target = zt_dc/sqrt(2)
meas ac pole_found when zmag=$&target fall=1
echo "zt_ohm = $&zt_dc"
echo "zt_4mhz_ohm = $&zt_4m"
echo "pole_hz = $&pole_found"

.endc
.end
