* ============================================================================
* lo_source.spice : four 25% LO phases behind 50 ohm
* ============================================================================
* Each phase is vdd/2 * (1 + tanh(k * (cos(wt - phi) - cos(a)))): high while
* its phase lies within a of its centre. Once running, a = pi/4, so each
* phase is 25% wide at half swing and neighbouring phases meet at their 50%
* points. k = 10 gives 10-90% edges of about 20 ps at 2.44 GHz. The waveform
* is smooth and has no breakpoints, so the transient is not forced to
* restart its step at every edge of four pulse trains.
*
* The LO opens as section 3 of the datasheet requires. The angle a grows
* linearly from zero, so the half-swing width of every phase grows from zero
* to 25% over start. With start = 0 the phases run at full width from the
* first instant, for decks that set the drivers' running charge by .ic.
.subckt lo_source LO0 LO90 LO180 LO270 flo=2.44e9 start=60n
.param sharp = 10
.param open  = {start > 0 ? 1/start : 0}
.param ready = {start > 0 ? 0 : 1}
Blo0    s0   0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {0.25*pi}) - cos({0.25*pi}*min(1, {ready} + time*{open})))))
Blo90   s90  0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {0.75*pi}) - cos({0.25*pi}*min(1, {ready} + time*{open})))))
Blo180  s180 0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {1.25*pi}) - cos({0.25*pi}*min(1, {ready} + time*{open})))))
Blo270  s270 0 V = {vdd/2} * (1 + tanh({sharp} * (cos({2*pi*flo}*time - {1.75*pi}) - cos({0.25*pi}*min(1, {ready} + time*{open})))))
Rlo0    s0   LO0   50
Rlo90   s90  LO90  50
Rlo180  s180 LO180 50
Rlo270  s270 LO270 50
.ends lo_source
