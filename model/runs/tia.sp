tia: TIA transimpedance, pole and output transfer
* ============================================================================
* tia.sp : I TIA with its detector and output loads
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

* Output transfer against a DC input current
dc iin -400u 400u 10u
let vout = v(outp) - v(outn)
let n = 0
while n lt length(vout)
  let x = -400e-6 + 10e-6*n
  let y = vout[n]
  echo "transfer_$&n = $&x $&y"
  let n = n + 1
end
.endc
.end
