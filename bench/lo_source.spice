* ============================================================================
* lo_source.spice : four 25% LO phases behind 50 ohm
* ============================================================================
* Pulses of vdd with 25 ps edges, 25% wide at half swing, so neighbouring
* phases meet at their 50% points.
.subckt lo_source LO0 LO90 LO180 LO270 flo=2.44e9
.param period = {1/flo}
.param edge   = 25p
.param flat   = {period/4 - edge}
Vlo0    s0   0 PULSE(0 {vdd} {0*period/4} {edge} {edge} {flat} {period})
Vlo90   s90  0 PULSE(0 {vdd} {1*period/4} {edge} {edge} {flat} {period})
Vlo180  s180 0 PULSE(0 {vdd} {2*period/4} {edge} {edge} {flat} {period})
Vlo270  s270 0 PULSE(0 {vdd} {3*period/4} {edge} {edge} {flat} {period})
Rlo0    s0   LO0   50
Rlo90   s90  LO90  50
Rlo180  s180 LO180 50
Rlo270  s270 LO270 50
.ends lo_source
