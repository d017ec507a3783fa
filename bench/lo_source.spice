* ============================================================================
* lo_source.spice : four 25% LO phases behind 50 ohm
* ============================================================================
* Each phase is vdd/2 * (1 + tanh(k * (cos(wt - phi) - cos(pi/4)))): high
* while its phase lies within 45 degrees of its centre, so it is 25% wide at
* half swing and neighbouring phases meet at their 50% points. k = 10 gives
* 10-90% edges of about 20 ps at 2.44 GHz. The waveform is smooth and has no
* breakpoints, so the transient is not forced to restart its step at every
* edge of four pulse trains.
.subckt lo_source LO0 LO90 LO180 LO270 flo=2.44e9
.param sharp = 10
.param half  = 0.70710678
Blo0    s0   0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {0.25*pi}) - {half})))
Blo90   s90  0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {0.75*pi}) - {half})))
Blo180  s180 0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {1.25*pi}) - {half})))
Blo270  s270 0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {1.75*pi}) - {half})))
Rlo0    s0   LO0   50
Rlo90   s90  LO90  50
Rlo180  s180 LO180 50
Rlo270  s270 LO270 50
.ends lo_source
