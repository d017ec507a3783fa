* ============================================================================
* rx_controls.spice : static trim code and detector controls
* ============================================================================
* Each control pin is driven through 1 kohm, as from a logic output.
.subckt rx_controls CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DET_AZ DET_CLK code=32 az=1
Vcode5  s5  0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4  s4  0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3  s3  0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vcode2  s2  0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vcode1  s1  0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vcode0  s0  0 {vdd*(code - 2*floor(code/2))}
Rcode5  s5  CODE5 1k
Rcode4  s4  CODE4 1k
Rcode3  s3  CODE3 1k
Rcode2  s2  CODE2 1k
Rcode1  s1  CODE1 1k
Rcode0  s0  CODE0 1k
Vaz     saz 0 {vdd*az}
Raz     saz DET_AZ 1k
Vclk    sclk 0 0
Rclk    sclk DET_CLK 1k
.ends rx_controls
