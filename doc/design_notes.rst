.. ===========================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ===========================================================================

=====================
mikip2 design notes
=====================

1 Failures and fixes
====================

Each failure met while building the chain is listed below with its cause and
its fix, in the order in which it was met.

.. list-table::
   :header-rows: 1
   :widths: 4 16 40 40

   * - #
     - Block
     - Failure and cause
     - Fix
   * - N1
     - bias
     - The beta multiplier restarted from leakage alone. In weak inversion its
       loop gain is the 4:1 device ratio, so zero current was not a stable
       state and the start-up device made no difference.
     - A 1 Mohm res_high_po bleed from the diode node to ground makes zero
       current stable, so only the start-up device lifts the core. With the
       device removed the reference stays at 1.5 pA.
   * - N2
     - lnta
     - A replica amplifier with a same-type input pair could not reach the
       common-gate device's gate voltage, so the replica loop railed.
     - Follower level shifts (lvt pfets for the NMOS replica, lvt nfets for
       the PMOS replica) ahead of each amplifier.
   * - N3
     - tia
     - The op-amp had a stable wrong state. A low output pulled its input low
       through RF, which cut off the input pair and held the output low.
     - A 40 uA sink on each first-stage node, so the amplifier recovers.
   * - N4
     - detector bench
     - Switching the 100 MHz tone on at once left about 28 uV of false offset
       after auto-zero.
     - The tone ramps on over 50 ns, before auto-zero ends.
   * - N5
     - trim_dac
     - Two binary trees of 126 switches (333 devices) took 70% of every
       whole-chain time step, so the chain bench ran 12 minutes at typical.
     - A 3+3 segmented string with a 192 kohm fine string per output and
       96 devices. The chain bench then ran 7 minutes.
   * - N6
     - mixer
     - The kit's p-well to deep n-well diode scales a 900e-12 ohm series
       resistance by the area in um2. The 4e10 S branch swamps the 25 kohm
       body source in double precision and moved the bodies by 29 to 100 mV.
     - The diode is kept with area 0.0005 um2 and its capacitance moved into
       the perimeter (perim = P + 0.922 A), which leaves a 1 uV error and the
       junction capacitance within 2.5% at every corner.
   * - N7
     - bias, mixer
     - The first whole chain gave 9 dB of gain and 97 degrees of I/Q phase.
       VG and VCM shared one divider of about 117 kohm. At LO start the
       coupling capacitors of both mixers pumped charge into VG, which rose
       0.27 V and dragged VCM and the TIA input common mode to 1.02 V, where
       the op-amps lost their loop gain.
     - VCM has its own weak divider and VG a divider of about 9 kohm output
       resistance. The chain then gave 28.2 dB and 90.7 degrees.
   * - N8
     - nf bench
     - The first estimate counted the noise of the I switches, held on in the
       .ac load, inside the LNTA's noise factor (12.5 dB). Their noise belongs
       to the TIA term.
     - The LNTA's noise factor takes the source, LNTA and bias contributions
       only (9.9 dB at typical).
   * - N9
     - s11, nf and loop benches
     - An .ac analysis sees the LO pins static, and the AC-coupled gates then
       sit at VG with every switch off.
     - These benches hold the I mixer's VG at the pulse peak (VDD + 0.2 V), so
       its four switches conduct. That is a heavier load than one conducting
       pair and is stated in each bench.
   * - N10
     - trim_step bench
     - The blocker's DC change was read over 50 ns windows, which hold 5.2
       periods of the 104 MHz blocker-to-LO beat (9.615 ns, not 10 ns). The
       beat residue, at least 18 mV at the I output, leaked into the figure,
       so at code 32 a 6 dB lower blocker halved the change instead of
       quartering it.
     - Windows of 125 ns, which hold 13 beats and whole LO and blocker
       periods, the change printed at -10 and -16 dBm with their ratio, and
       the drift of each window beside it.
   * - N11
     - trim_step bench, lnta
     - With the new windows the blocker-off level still moved by 221 uV per
       125 ns at codes 0 and 63 before 400 ns. A 1.65 us run at code 32
       showed the LNTA's output common mode falling by 12 mV over the first
       microsecond after the LO starts, which is the LNTA's common-mode loop
       (unity gain near 0.5 MHz) settling from an operating point computed
       with the switches off. The tuned pair turns that drift into a
       differential DC at codes away from 32.
     - The blocker waits until 900 ns and the blocker-off window is 775 to
       900 ns. The calibration holds the chain for 5 us before each blocker
       step, so the loop's speed does not limit the search itself. Notes
       N30 and N31 later made the loop fast and the read settled.
   * - N12
     - tia
     - nf reached 12.3 dB at ss_hot and 11.5 to 12.1 dB at every hot
       crossing. The op-amp's input pair (1.4 mS at 200 uA) gave 53% of the
       TIA's input noise current and the 40 uA keep-alive sinks 33%, half of
       it flicker noise.
     - A 300/1 input pair at a 300 uA tail (3 mS near weak inversion), 16/4
       keep-alive sinks at 30 uA and fixed loads of 10 uA. The sinks still
       outpull the fixed loads, so the recovery of note N3 holds (a scratch
       run forcing the outputs low for 2 us recovered at every corner and
       crossing). nf is 9.3 dB at ss_hot and at most 9.1 dB at the crossings.
   * - N13
     - tia
     - The common-mode loop margin fell to 41.5 to 43 degrees once the
       common-mode loads carried more current, because the pcm node at
       L = 1.5 um was slow. The TIA's DC gain was 47 to 51 dB at fs_hot and
       ff_hot_low, because the lvt second stage left the first-stage loads
       in triode.
     - Common-mode loads at L = 1 um, three times XM11, and a standard-Vt
       second stage (200/0.8). Margins are 61 degrees or more and DC gain
       64 dB or more at every corner and crossing.
   * - N14
     - lnta
     - The PMOS common-gate devices left saturation at ff, 1.71 V, 85 C
       (-40 mV) and the PMOS current sources at fs_hot (-11 mV). XMtp and XMpp
       share the supply less the output common mode, and hot at low supply
       their two saturation voltages add up to more than that. Widening XMpp
       alone cost 2 dB of s11, and once the PMOS replica loop had real gain
       it held psp lower at fs_hot.
     - 0.85 mA a side, XMpp 110 um and XMtp 250 um wide, the PMOS replica
       reference at 0.805 VDD instead of 3VDD/4, and wider replica followers
       and mirror. The least margin is 66 mV, at fs_hot.
   * - N15
     - bias
     - VG was 5/12 of VDD from a divider, so the switch windows followed the
       supply and not the switch threshold (22.6 to 22.8% at the slow corners
       by the model's threshold). A scratch run also showed the divider took
       about 60 ns, not the 30 ns of note N7, to recover from the charge that
       the coupling capacitors pump in at LO start.
     - VG comes from a diode-connected switch half fed 40 uA from the
       reference (0.43 uA per square), so it tracks the threshold. VG is
       0.62 to 0.77 V over corners and settles within 2 mV by 80 ns.
   * - N16
     - switches bench
     - Ron read from the port currents in the transient swung between 37 and
       2300 ohm within one pulse, because the gate edges' displacement
       currents swamp the channel current at 2.44 GHz. Read from a DC sweep
       behind the 100 ohm port resistors, the four conducting switches formed
       a bridge and gave 77 instead of 56 ohm.
     - Ron is read from a DC gate sweep at the gate's transient peak, with
       the port resistors at 1 mohm during the sweep.
   * - N17
     - mixer layout
     - The first DRC run failed on contact spacing at the guard-ring corners,
       on wide-metal2 spacing (met2.3b, 0.27 um from the drain straps to the
       gate via pads) and on small metal1 notches at a via pad.
     - Side contacts only on each ring with metal1 tabs to the rails, the
       strap area shortened for 0.37 um, and the bridge drawn over the pad.
   * - N18
     - mixer
     - With the drawn mixer the chain drew 18.58 mW at tt, over the 18 mW
       limit, against 15.59 mW with the schematic mixer. Every driver is
       split into its fingers with their own wiring and junctions, and the
       four LO chains switch that capacitance at 2.44 GHz.
     - Every LO driver at three quarters of its first width (12/30 um and
       12/48 um). A first try with 1.5 um fingers in the last stage left their
       drains unconnected in the script and failed LVS, so the last stage has
       six 2 um and 8 um fingers. The chain then drew 16.79 mW. The slower
       gate edges took the windows from about 24.8% to 23.5 to 24.8% over
       corners and crossings.
   * - N19
     - mixer layout
     - With the drawn mixer the chain showed 178 mV of static offset at the I
       output and 25 mV at Q at tt, against none on the schematic. The buses
       ran RFP, gate_p, gate_n, RFN, so the extraction coupled each gate bus
       mostly to its neighbouring RF bus (gate_p to RFP 5.7 fF, gate_n to RFN
       6.3 fF, the far pairs 2.7 fF). The LO then reached the RF pair
       differentially, about 3.3 fF times the gate swing, and the mixer
       turned it to DC.
     - The buses run RFP, gate_p, RFN, gate_n, RFP, the second RFP track
       joined to the first by the outer drain stubs, so each gate bus lies
       between an RFP and an RFN track. The extracted pairs are now 5.9 to
       6.3 fF and the differential coupling about 0.3 fF. The chain's static
       offsets fell to 15.6 mV at I and -1.8 mV at Q at tt.
   * - N20
     - benches
     - The clean-clone CI run failed: the chain bench took about 17 minutes
       a corner with the extracted mixer, and on a slower machine it passed
       its 20 minute limit. The LO source's four pulse trains put 16
       breakpoints in every LO period, each restarting the time step, and the
       bench spent 300 ns settling before its flip where under 200 ns is
       needed.
     - The LO phases are smooth tanh-of-cosine waveforms with the same 50%
       points and about 20 ps edges, which cut the time points by 37%. The
       iq bench ends at 460 ns, one IF period after its fit starts, and both
       benches use KLU, which gave the same gain to 7 digits. The chain keeps
       its flip at 400 ns, because its gain is read after 400 ns. ngspice's
       device bypass was tried as well and dropped: it cut the chain's
       small-signal gain from 28.2 dB to -25.6 dB.
   * - N21
     - benches
     - tia_loops, nf and a few lnta_loops samples reached their operating
       point only through ngspice's transient fallback. In tia_loops the
       cause is the detector on the TIA outputs: with both detectors taken
       out, the operating point converges by gmin stepping. The fallback's
       default 10 us transient left the slowest node, a 1 Mohm hold of the
       switch stand-in, 0.11 mV from that converged point.
     - The three benches run the fallback transient for 200 us. At tt the
       slowest node then lies 0.01 mV from the converged point, and the
       phase margins agree within 0.11 degrees over 10 us, 200 us and 3 ms
       transients.
   * - N22
     - bias
     - With the smooth LO phases of note N20 the switch windows fell by
       about 0.7 points, to 22.77% at ss_cold against the 23% limit. The
       tanh phases leave the gates' peaks about 25 mV lower than the
       trapezoid pulses did, and the windows are read near those peaks.
       Sharper tanh edges (10 ps) gave back only 0.1 point.
     - XMvg shortened from 3.5 to 2 um, 3.0 uA per square, which raises VG by
       about 45 mV. The windows are then 23.62% at ss_cold, 24.63% at tt,
       23.98% at sf_cold and 25.70% at ff_hot_low.
   * - N23
     - benches
     - CI still took 32 minutes on a clean clone. Timed one run at a time,
       the whole-chain runs take 3.5 minutes each since note N20, and most of
       the rest went to short benches run hundreds of times: the detector
       bench held a 0.5 ns step over its 17 us (220 runs in CI), and every
       .ac of tia_loops and nf took the 200 us transient fallback of note
       N21. The cause named there was incomplete: with both detectors taken
       out, tia_loops at tt sample 10 still fell back, while its two
       circuits each converge alone. Both bias cells start from a state
       with no current, and the detectors' DET_AZ was tied low, which leaves
       their sampling nodes floating.
     - The detector bench steps at 1 ns at most (ten steps a period of the
       100 MHz residue), which moves the offset by under 0.04 uV at three
       seeds at ss_hot and ff_cold; 2 ns steps lost the residue and are not
       used. tia_loops holds its detectors in auto-zero, whose input
       impedance is the same. tia_loops and nf start both bias cells'
       nref at 0.8 V by .nodeset, and lnta_loops solves with KLU. At tt
       tia_loops and nf then converge by gmin stepping; about a third of
       the tia_loops mismatch samples still take the fallback, whose
       margins agree with a converged point to 0.001 deg.
   * - N24
     - model
     - The model's in-band P1dB is optimistic. At tt it gives -14.0 dBm, but
       the transistor chain (the iq bench at -40, -20 and -14 dBm, as
       ``make iq_p1db`` then ran) is 0.09 dB below linear at -20 dBm and already 5.0 dB (I) and
       3.5 dB (Q) below it at -14 dBm, where it gives 1.15 and 1.37 V
       peak differential against 2.06 V linear. The model's TIA takes its
       swing from a DC sweep, which still gives 1.5 V at 400 uA, while the
       op-amp at 4 MHz swings less.
     - The TIA's large-signal transfer is read from a 4 MHz transient of
       the I TIA with its loads, whose input rises from 20 to 600 uA in
       20 uA steps every two IF periods. The output fundamental is taken in
       phase and in quadrature, and the model scales its one-pole
       transimpedance by that transfer over its small-signal value. At tt
       the output levels off near 1.12 V peak at 4 MHz and its phase turns
       from -49 to -90 deg. The model's P1dB is then -18.0 dBm at tt and
       -21.7 dBm at ss_cold, and at -18 dBm the transistor chain is 1.26 dB
       (I) and 0.24 dB (Q) below linear (run P2).
   * - N25
     - model
     - The IM2 term weighs each switch's threshold by the curvature of its
       gate edge at the crossing. Fitted as time against voltage with a
       cubic over 0.15 V either side of the crossing, the curvature at
       ss_cold came out 17 times the typical one, and the model's step to
       1307 uV a code, because the window reached the rounded top of the
       pulse. The step-based estimate before it was noisy at 5 ps samples.
     - The gate edges are sampled at 1 ps and v(t) is fitted with a
       quadratic over 3 ps either side of each crossing, which gives the
       weight v''/abs(v')^3 directly. The curvature then rises smoothly with
       the level at every corner, and the typical value lies within 1% of
       the one from a settled 100 ns run.
   * - N26
     - model
     - The IM2 term's step per code under the -10 dBm blocker matches the
       chain at tt (75 against 69.3 uV, the chain without mismatch at
       codes 0 and 63, run N) but is half the chain's at ss_hot (82 against
       160) and over twice it at ff_cold (58 against 24). At seed 2 it
       matches the fixed-seed chain (82 against 82 uV a code, null at
       code 33.6 against 35.1), at seed 1 it does not (84 against 64, null
       30.3 against 23.5). The chain also carries a DC change that does not
       depend on the code (about -220 uV at tt), which the model leaves out.
     - Partly mended by note N27, which moved these figures. Open
       (rx_model, model_im2), with the attempts of note N28.
   * - N27
     - model
     - The block runs with the LO running started it from the operating
       point, so the LO coupling capacitors began with the wrong charge.
       The gates' DC then pumped VG down from 818 to 700 mV, and it was
       still 723 mV at 40 ns, where blocker_node read the blocker's product
       (71 uW against 55 uW once settled, tt) and switch_probe read the
       gate edges at 6 ns. The earlier agreement of the step at tt was
       partly this error.
     - The decks start the LO drivers' outputs at their running mean,
       0.265 VDD, by .ic, so the capacitors hold their running charge from
       the first period. The product at 30 ns then lies within 4% of its
       100 ns value, the two gates' curvatures agree within 1% at 4 ns (a
       third apart before), and each gate keeps its own curvature. The
       probe's sweeps step 40 mV, which moves the thresholds by under
       0.2 mV. The step per code is now 51.8, 84.5, 77.4 and 31.4 uV at tt,
       ss_cold, ss_hot and ff_cold against the chain's 69.3, 106.1, 159.7
       and 24.1 uV (runs L2 and I2).
   * - N28
     - model
     - After note N27 the model's step is 25% under the chain's at tt and
       half of it at ss_hot, and the chain's code-independent part is
       still missing (model_im2). Three mechanisms were tried, the last two
       as prototypes outside the benches from the block runs' data. The
       edge curvature at the threshold crossing (note N25) gives the steps
       above. The curvature taken 60 mV above the threshold would match tt,
       but ss_cold then wants 45 mV, ss_hot over 100 mV and ff_cold -60 mV.
       A quasi-static commutation model, in which the LNTA's blocker
       current feeds each RF node's capacitance (299 fF at tt, from the
       blocker run's admittance) and the four I and four Q switches, each
       with its conductance from DC sweeps up to 1.3 V and its gate
       waveform from the probe, averaged over 125 ns of whole LO and
       blocker periods, gives 91.7, 142.6, 171.0 and 55.0 uV a code, 1.07
       to 2.28 times the chain's (run D5). The static offset scaled by the
       chain's compression does not fit either: the chain's static I
       offset is 9.9, 15.8 and 21.5 mV at codes 0, 32 and 63 without
       mismatch (tt), and no single factor takes it to the code-independent
       part at both code ends. The code-independent part keeps its sign
       with the blocker 104 MHz below the LO (-193 against -96 uV settled,
       code 32), so it is not an I/Q rotation term, and it is not the
       LNTA's common-mode shift, which decays over 1.5 us while the I
       output holds (run D2). Holding the wells with 1 nF each moves the
       chain's DC change by under 1% at codes 0, 32 and 63 (run D4), so it
       is not the blocker's coupling into the wells.
     - Open (model_im2, rx_model). The block runs are not the cause: the
       blocker deck run as the chain runs, with 900 ns of LO before the
       blocker, gives the chain's DC change to 0.5% and a product within 3%
       of the 30 ns block run at tt, ss_hot and ff_cold (run D3). The gap
       therefore lies in the edge coefficient, which needs a further
       mechanism that grows at ss_hot. The chain's window 200 to 325 ns after
       the blocker starts still holds 90 uV of its start (-193 against
       -105 uV settled at code 32), within the row's 300 uV.
   * - N29
     - mixer
     - With the LO at full width from its first period, the I switches'
       gate-to-body voltage reached 2.02 V at tt and 1.89 to 2.06 V over
       the four corners and seven crossings, and their gate-to-source
       voltage 1.95 V at ff_cold (switches bench with the I mixer alone,
       commit bfb9808). The SkyWater SKY130 PDK documentation gives 0 to
       1.95 V as the gate-to-source range over which the nfet_01v8 models
       are valid (Device Details, 1.8V NMOS FET). While the LO is idle
       each coupling capacitor holds VG less its driver's idle output. A
       driver that idles low therefore lifts its gate almost VDD above VG
       on the first full pulse, about 0.5 V above the running peak, because
       once running the driver's mean of about 0.29 VDD sits on the
       capacitor. A driver that idles high pulls its gate as far down.
       Either error decays over tens of nanoseconds.
     - The bench LO opens over 60 ns, its half-swing width growing
       linearly from zero to 25%, so the capacitors take much of their
       running charge while the driver pulses are too narrow to reach full
       swing. Section 3 of the datasheet requires this start of the LO.
       The switches bench now also carries the Q mixer, whose gates pump
       the shared VG at LO start as the I gates do, and reads the windows
       from 250 ns, once VG has settled to 1 mV. On that bench the largest
       peak is 1.86 V at tt and 1.72 to 1.90 V over the corners and
       crossings, worst at ff_cold (switch_gate_stress, commit 36a93ee),
       against 2.05 V at tt and 2.08 V at ff_cold with the full-width start
       (the same bench with start = 0, run outside the benches). The chain
       deck run to 200 ns with the same measurements gives 1.86 V at tt,
       and the chain bench 28.33 dB and 16.83 mW at tt as before. A fix
       inside the cell was not taken. Charging the capacitors before the
       LO arrives needs a detector of LO activity, which would also take
       the gates off VG whenever the LO is static, as in vth_span and the
       threshold sweeps, and a clamp on the gates would have to sink about
       10 mA on the first edges. The model's block runs set the drivers'
       running charge by .ic and keep the full-width LO.
   * - N30
     - lnta
     - The whole chain's DC change under the blocker kept moving for over
       a microsecond, with a time constant near 350 ns. At tt, code 0,
       the change moved by 533 uV between the windows 250 to 375 ns and
       1125 to 1250 ns after the blocker (run D7). The LNTA's common-mode
       loop had its unity gain at 0.49 MHz (68 deg, lnta_loops at tt). Its
       sense network (two 800 um res_high_po and a 70 x 70 um MIM
       capacitor) made a pole near 40 kHz, and the outputs' common-mode
       load, the TIA input shunts behind RF, a second one near 1 MHz.
       Shrinking the capacitor alone to 35 x 35 um gave 1.3 MHz at 43 deg
       (run D6), so the second pole set the limit.
     - The sense resistors are 50 um long and the capacitor 5 x 5 um, so
       the load's pole is the loop's dominant one. The unity gain is 8.0
       to 16.9 MHz and the margin 69.9 to 82.3 deg over the four corners
       and seven crossings (run D6). At tt, code 0, the change then moves
       by 9 uV between the same windows and lies within 1.5 uV of its
       final value from 375 ns after the blocker (run D7). At ss_hot a
       tail of about 70 ns remains, 17 to 25 uV between the last two
       windows against a step of 107 uV (run D10), with the PMOS replica's
       gate bias and the wells still settling over the same time. nf falls
       from 7.65 to 7.47 dB at tt, s11 is unchanged.
   * - N31
     - trim_step, im2_check, lines
     - With the loop fast, the blocker-off level still crept by 2 to 8 uV
       a window for a microsecond after the LO started, at every corner
       and with the blocker off throughout (run D8), against 2% of a code
       step of 0.2 to 2 uV. A change read against a window before the
       blocker carries that creep.
     - The settled decks run twice, with and without the blocker, and
       take each of five 125 ns windows after the blocker against the same
       window of the run without it, so the creep cancels. The pre-blocker
       windows of the two runs agree to the printed digit (run D10).
   * - N32
     - benches
     - Read settled, the DC change at ff_cold still wobbled by about
       50 uV from window to window at code 63 and 6 uV at code 0, against
       a step of about 10 uV a code, and at ss_hot by about 15 uV (runs D7
       and D10). The bias nodes (LNTA common mode, VG, GP, the wells)
       stayed within 1 uV over the same windows, and a least-squares fit
       of the DC and the first six beat harmonics gave the same level as
       the plain average to 0.1 uV. The same ff_cold run with reltol
       1e-4 instead of ngspice's 1e-3 wobbled by 6 uV, and its settled DC
       change at code 63 was 507 against 312 uV (run D9). The wobble and
       part of the level are the transient's own error under a beat of
       67 mV at the I output, not a ringing node.
     - Open. The whole-chain blocker figures carry the simulator's error
       of tens of uV at ff_cold and ss_hot at reltol 1e-3. Tighter
       tolerance took four times as long (46 against 11 minutes for the
       ff_cold run), which neither CI nor the per-chip lines can afford.
       Every settled read prints its window agreement against 2% of the
       step (chain_settling, trim_step_settling, lines_settling).
   * - N33
     - model
     - Read against the same product one beat earlier, the blocker
       product of blocker_node still moved by 1.9% at ss_cold without
       mismatch and 2.2% at seed 2 at 40 ns, with the LNTA's output common
       mode and VG still falling (run D13). The drivers' outputs started at
       0.265 VDD, below their running mean, so the coupling capacitors went
       on pumping the gates. Products over single beats were no measure of
       it, because one beat holds 24.46 blocker periods, which alone moves
       a one-beat product by 1 to 2%.
     - The drivers start at 0.29 VDD and the run ends at 40 ns instead of
       30 ns. The product then moves by -0.6 to 1.1% over its last beat at
       the four corners and at seeds 1 and 2 at ss_cold, and the run stops
       when it moves by more than 2% (run D13). A trim sample takes about
       7 s longer.
   * - N34
     - benches
     - The whole chain's DC change under the blocker moved with the time
       step. The LO source has no breakpoints, so the step ran free at its
       10 ps limit, two points on each 20 ps LO edge. Without mismatch at
       tt the settled change at codes 0 and 63 is -1432 and +1253 uV at
       10 ps (runs D12 and B), -1545 and +1327 uV at 5 ps (run T5) and
       -1541 and +1320 uV at 2.5 ps (run D17), a step of 42.6, 45.6 and
       45.4 uV a code. The last two windows differ by 3.5% of the step at
       both 5 and 2.5 ps, so that miss is the chain's own settling and not
       the integration. Diagnostic copies of the deck (runs D14 and D15)
       had started from another state, a static offset of -4.6 mV instead
       of +9.8 mV at code 0. Their benches named no cells, so signoff gave
       them the schematic mixer in place of the extracted one. On the
       schematic the changes are near +-550 uV (-547 uV at 5 ps and
       -531 uV at 2.5 ps at code 0), a step of about 17.5 uV a code, so
       the drawn mixer's parasitics raise the step about 2.6 times.
     - Every chain blocker deck (chain_blocker, through im2_check, the
       lines and trim_step) holds the step to 5 ps, 185 000 points, 1.3 to
       2 times as many as at 10 ps. It lies within 0.5% of the 2.5 ps
       figures. A diagnostic bench must name its cells, as every product
       bench does, or it runs the schematic mixer.
   * - N35
     - chain
     - At ff_cold seed 1's null lies at code -17.9 at a 5 ps step (run
       LF5), outside the range. The chain's step falls to 13.4 uV a code
       there, while the seed's code-independent DC stays near +660 uV, as
       at tt (+519 uV, run LT5). The attribution bench took the mismatch
       out of one rx_top block at a time at code 32 (run AF). Of the
       663.5 uV that mismatch adds, the I TIA carries 195.7 uV and the Q
       mixer 192.7 uV. The LNTA carries -37.7 uV, the I mixer 20.1 uV, the
       bias 10.9 uV and the DAC 0.1 uV, and 281.7 uV is left to the blocks
       not taken out alone (the Q TIA, the detector and the wells) and to
       the shares' interaction. A wrapper that sets the kit's MC_MM_SWITCH
       to 0 in an instance's scope reaches the device cards below it, and
       the other instances keep their draws (run MS). At tt at code 32
       (run AT) the Q mixer carries +303.6 uV of seed 1's 628.3 uV and
       +233.0 uV at seed 2, where the I mixer's -149.6 uV nearly cancels
       it; the I TIA carries 112.8 and 6.0 uV.
     - The span is not widened, because the bodies are held to 0.6 V
       +-0.15 V. The cause is named but not removed. The shares of the I
       TIA and the Q mixer were still to be cut (N36 and N37 follow).
   * - N36
     - tia
     - The I TIA turned the blocker's beat at its inputs into a DC step
       that does not move with the code: 111.4 uV at tt seed 1 and
       194.6 uV at ff_cold seed 1 at 104 MHz in the tia_beat bench (run
       TB1), within 1.3% of the attribution's 112.8 and 195.7 uV (runs AT
       and AF). The step grows with the square of the beat, 5.7 to 5.8
       times from 104 to 40 MHz against a beat ratio squared of 5.4. With
       the mismatch taken out of one device group at a time the first
       stage's loads and keep-alive sinks carry it (+57.0 and -40.9 uV at
       seeds 1 and 2), the input pair about 1 to 3 uV. The beat, 38 mV at
       tt and 47 mV at ff_cold, compresses the weak-inversion input pair's
       transconductance, and the offset of the devices behind the pair,
       referred through the lower transconductance, shifts the output.
     - A 20 pF MIM capacitor (100 x 100 um) is placed between INP and INN,
       which doubles the differential shunt at a quarter of the area
       that grounded capacitors would take. The beat at the inputs falls to
       19.7 mV at tt and 24.4 mV at ff_cold, and the share to 28.3 and
       49.6 uV at 104 MHz and to 175 and 328 uV at 40 MHz (run TB2). That
       is still 1.6 to 1.7 times the 104 MHz share before the change. A
       29 pF capacitor took nf to 11.5 dB at ss_hot, so nf sets the size.
       The loads' matching was the next lever (N42).
   * - N37
     - mixer
     - The Q mixer's mismatch adds +303.4 uV at tt seed 1, +230.4 uV at
       seed 2 and +192.8 uV at ff_cold seed 1 to the I output's blocker
       DC (runs Q1 to Q6), in line with the settled attribution (303.6,
       233.0 and 192.7 uV). It enters through the RF nodes that both
       mixers share. The Q switches' thresholds set how the blocker is
       rectified across them, so with mismatch the differential level
       that the RF nodes' 216 fF hold at the end of a Q quarter differs
       from the matched case, and the I pair that turns on next takes it
       over (Q+ to I-, Q- to I+). With only the Q switches matched the
       share falls by 302.4 uV, with only the Q LO drivers and coupling
       parts matched by 0.7 uV, although the drivers move the Q gate edges
       by up to 0.24 ps. A DC current at the Q baseband reaches the I
       output at under 1%. The share grows 1.52 times when the RF nodes'
       capacitance grows 1.46 times, and 3.8 times from -16 to -10 dBm.
     - Not cut. Separating the I and Q edges would take the switch windows
       to about 21%, and larger Q switches would take the power past
       18 mW. The share stays in the I range until the Q path has its own
       trim. Short runs that compare the drawn and the matched chip at
       equal times, 230 ns after the blocker, give the settled shares to
       1.1%, so an attribution need not run to 925 ns.
   * - N38
     - benches
     - Building the tia_beat bench met three traps. The I mixer's baseband
       pins tied to VCM with the LO static pulled VCM to about 30 mV
       through the switches. Wrapping each device of a block in its own
       MC_MM_SWITCH scope, with its sizes passed as parameters, gave
       another chip at the same seed, because the kit's draws follow the
       netlist's expansion. A SIN source's phase argument puts a DC step
       on the source before its delay.
     - The pins are tied off on a node of their own. Device groups are
       taken out with one wrapper per device at fixed sizes, and only the
       instance-level wrapper is used for shares of the chip itself. The
       beat's phase is set through its start time. Adding XCid to the TIA
       moves the draws of every instance after the I TIA (Q TIA, detector)
       by one device, so a seed is another chip there than before N36.
   * - N39
     - benches
     - The cold corners' settled figures were read at reltol 1e-3 over five
       windows ending 625 ns after the blocker, and it was not known
       whether the windows' disagreement there was the chain settling or
       the simulator. Seed 1 was run at reltol 1e-4 to 2 us after the
       blocker, 16 windows (runs G1 and G2, before N36). At ss_cold the
       change settles by the fourth window, 500 ns after the blocker, and
       the null then reads 4.06 to 4.50 against 4.6 at reltol 1e-3 (run
       LS5). At ff_cold the changes at codes 0 and 63 scatter by 65 and
       63 uV from window to window with no trend over 2 us and no
       correlation between the two codes, so the null reads -19.0 to -15.3
       (step 13.0 to 14.0 uV) against -17.9 at reltol 1e-3 (run LF5). The
       ff_cold scatter is the simulator's, and the chain has settled.
     - The lines stay at reltol 1e-3 and five windows. Each corner's
       tolerance margin, the farthest that a reading at reltol 1e-4 lies
       from the lines' figure, is 0.54 code at ss_cold and 2.6 codes at
       ff_cold, and ``make lines_spread`` takes it off every null's room in
       codes 4 to 59. tt takes 0.12 code (R34), and ss_hot, with no such
       run, takes 2.6 codes.
   * - N40
     - chain
     - At ss_cold seed 1 the code-independent DC is the largest recorded.
       Of the 830.2 uV that mismatch adds at code 32 (run AS, before N36)
       the Q mixer carries 349.5 uV and the I TIA 193.1 uV, the LNTA
       -135.9 uV, the I mixer 39.2 uV, the bias 37.6 uV and the DAC
       -0.2 uV, and 346.9 uV is left to the blocks not taken out alone (Q
       TIA, detector, wells) and to the shares' interaction. The I mixer's
       own part, the one the trim moves, is again the smallest of the three
       signal blocks.
     - The same two shares as at ff_cold and tt lead (N35), so the I TIA's
       share is cut (N36) and the Q mixer's stays in the I range (N37).
   * - N41
     - model
     - With the TIA's floating input capacitor the model_im2 row, met before
       at 277 uV, is missed. Without mismatch at tt the chain's settled
       change is -1508 and +1269 uV at codes 0 and 63 (run I6) against
       -1545 and +1327 uV before (run T5), a step of 44.1 against 45.6 uV a
       code. The model's is -1670 and +1671 uV against -1605 and +1605 uV,
       so the error at code 63 is 401 uV against 300 uV. The model's IM2
       term rose by 4% while the chain's change fell by 2 to 4%. Which of
       the term's block-run inputs moved with the capacitor was not traced.
     - Open. The row is listed (model_im2) until the IM2 term is written
       from the chain's mechanism per seed, which the rx_model item holds.
   * - N42
     - tia
     - With the input capacitor the I TIA's share at 40 MHz was still 175 uV
       at tt seed 1 and 328 uV at ff_cold seed 1 (run TB2). The common-mode
       loads XM3c and XM4c carry 160 uA each at 18 um2, the largest current
       mismatch behind the input pair. At 72 um2 (w=36 l=2, same W/L) the
       40 MHz share fell to 90.7 and 124.1 uV, at half that area with twice
       the length to 87.0 and 144.4 uV, and larger fixed loads XM3 and XM4
       on top gained nothing beyond the windows' scatter (runs LM, 40 MHz
       only). The larger gates put 1.2 pF on pcm, and the common-mode loop's
       phase margin fell from 66 to 44 deg at tt and 39 deg at ff_cold
       (run LM), under the 45 deg of tia_stability.
     - XM3c and XM4c are drawn at w=36 l=2, and the common-mode amplifier
       runs at 220 uA instead of 110 uA, its diodes XM11 and XM12 at the
       loads' length (w=24 l=2), so XM11's gm keeps the pcm pole up. The
       common-mode loop then keeps 60 deg at tt and 57 deg at ff_cold, and
       the least TIA margin over 8 seeds at each locked corner is 50.2 deg
       (RC loop, run LM). The share at 40 MHz is now 90.5 and 43.3 uV at
       tt seeds 1 and 2 and 142.0 and 83.0 uV at ff_cold (run TB3), below
       the 104 MHz share before the capacitor at both seed-1 points (111.4
       and 194.6 uV); at 104 MHz it is 22.3 uV or less and at 160 MHz
       9.3 uV or less. The two common-mode amplifiers add 0.35 mW at tt,
       16.85 to 17.20 mW (runs E2 and E3). At ff_cold seed 2 the 40 MHz share
       hardly moved (85.7 to 83.0 uV), so another device carries it there;
       it was not traced.
   * - N43
     - model
     - After the TIA change of N42 the tone_node block run stopped at
       ff_cold seed 2: the blocker product moved by -5.9% over its last
       beat (run L7). The deck holds the LO drivers' outputs at 0.29 VDD
       for the transient's operating point (N33). With them held, gmin and
       source stepping both failed at that chip, and the fallback started
       the transient with VG falling from 0.80 to 0.64 V in 8 ns, then
       creeping back over 100 ns, with the product following it. The
       operating point without the held drivers, and the same chip with
       the earlier TIA, converge with VG steady at 0.80 V (run TO).
     - The deck sets Newton's start for the two TIAs' common-mode amplifier
       nodes (pcm at VDD - 1.05 V, tcm at 0.19 V, within 0.1 V of the
       solutions at tt, ss_cold and ff_cold). The operating point then
       converges by gmin stepping at ff_cold seed 2, tt seeds 1 and 2 and
       ss_cold seed 1, with VG steady from the start (run TO), and the 20
       trim samples at tt pass the 2% check (run E3). A start set on the
       first stage's drains too failed again, so only these two nodes are
       set. The deck's 2% check is what caught it, and it stays.
   * - N44
     - model
     - The model's null missed the chain's by up to 12.8 codes (run L7).
       At ff_cold seed 8, the worst, the attribution bench at code 32 (run
       AF8) gives -119.5 uV of mismatch DC: the Q mixer carries -115.6 uV,
       the bias 21.2 uV, the I TIA 16.5 uV, the I mixer 10.4 uV, the LNTA
       -1.9 uV, the DAC -0.1 uV, and -50 uV is left to the blocks not taken
       out alone and to interaction. At that chip's step of 10.1 uV a code
       the Q mixer's share alone moves the null by 11.4 codes, and the
       model's IM2 term, written from the I switches' thresholds and edges,
       has no Q term. A copy of the chain deck with zero-volt probes between
       the I mixer and the I TIA (run CD, same chip) shows the output's
       settled change, -439 and +167 uV at codes 0 and 63, is the I mixer's
       differential DC current times the TIA's transimpedance (-408 and
       +228 uV) within 31 and 61 uV; the common-mode current changes by
       only -1.06 uA there, the TIA's input common mode by -3.0 mV and the RF
       nodes' by +1.5 mV. So the IM2 is made in the mixers' currents, I and Q
       switches together, and the TIA's own share is tens of uV.
     - A block run was built for that current: the mixer_current deck (rx_top's
       blocks up to the mixers in its order, the baseband held at VCM, the
       DC read through a Blackman-Harris window over 40 ns). Held to a
       2.5 ps step it follows the chain's step where the edge-curvature term
       did not (run MB): 42.9, 43.4, 51.6 and 28.3 uV a code at tt without
       mismatch and seeds 1 to 3 against the chain's 44.8, 39.3, 53.1 and
       30.6; 9.2 and 13.1 at ff_cold seeds 8 and 1 against 10.1 and 12.4;
       72.5 at ss_hot seed 3 against 77.5; 45.3 at ss_cold seed 1 against
       30.2, where the chain's last windows still differ by 90% of a step.
       Its nulls lie 0.7 to 6.9 codes from the chain's on those eight chips,
       against 1.4 to 12.8 codes for the model. At tt without mismatch the
       changes are -1553 and +1147 uV against the chain's -1531 and
       +1289 uV, inside the 300 uV of model_im2. The step size decides it
       (run MT): at 10 ps the change at code 0 reads -1360 uV, at 5 ps
       -1865 uV, at 4 ps -1598 uV, at 3.3 ps -1539 uV, at 2.5 and 1.25 ps
       -1553 and -1554 uV. Two attempts to let the baseband common mode move
       as in the chain (through the TIA's feedback resistance, and with the
       TIA's input levels and capacitors) did not settle within 40 ns, and a
       split of the common-mode current by its differential share did not
       predict the chain. Not yet carried into the model: four such runs
       (codes 0 and 63, with and without the blocker, at least 3.3 ps with
       the blocker and 5 ps without) take about 110 s of one core more than
       switch_probe, which would put a trim sample near 160 s and CI's trim
       row about 37 CPU-minutes over the present figure (estimate, not
       timed). rx_model and model_im2 stay listed.
   * - N45
     - lnta
     - With the LO stopped the LNTA's common-mode loop oscillated near
       72 MHz. Its margin was -31.0 deg at tt, -23.3 to -34.9 deg at the
       four corners, -15.9 to -33.0 deg at six crossings and -27.4 to
       -33.9 deg over 20 samples at tt, and the whole receiver from a 1 us
       supply ramp carried 603 to 829 mV pp of output common mode at the
       four corners and 18 to 30 mV pp at the RF pins (run S1). Since note
       N30 the loop took its dominant pole from the outputs' common-mode
       load, the TIA input shunts behind the conducting switches. With the
       switches off that load is the devices' own, 6.6 kohm and about
       2.5 pF against 1.4 kohm and 115 pF at tt, so the loop kept 36 dB of
       DC gain and 30 dB more at high frequency, and its unity gain moved to
       116 MHz, past the amplifier's pcm pole near 35 MHz. The loop bench
       held the I switches on (review item R9), and every chain deck opens
       the LO at time zero, so no bench saw the state.
     - A lag on the sense node (3.3 kohm and 18 pF to ground, pole near
       0.34 MHz, zero near 2.7 MHz) takes 18 dB off the loop above a few
       MHz, and the amplifier runs at 180 uA with three times its pair and
       diode widths, so its pcm node stays fast and its DC gain is kept.
       With the LO running the margin is 73.7 to 75.2 deg at the four
       corners and the unity gain 1.5 to 2.9 MHz (it was 8 to 17 MHz).
       With the LO stopped the margin is 61.4 deg (ff_cold) to 78.6 deg,
       64.1 deg or more at the crossings and 65.2 deg or more over 20
       samples at tt, and the ripple 0.04 to 0.39 mV pp (run F1). Power
       rises from 17.20 to 17.40 mW at tt. The slower loop lets the
       chain's DC change under the blocker settle with a time constant near
       55 ns, close to the lag's zero, so im2_check's last two windows
       differ by 24.28% and 24.55% of a step at codes 0 and 63, against
       0.04% and 3.35% before (run F1 against run E3); the detector decides
       4 us after the blocker, long after either has settled. The chain's
       change itself grew to -1905.1 and +1611.0 uV (step 55.81 uV a code,
       from 44.76), and the model's to -1822.6 and +1823.5 uV, which it
       follows within 82.6 and 212.5 uV. Three earlier
       attempts failed (run S2). A Miller capacitor from the sense node
       to pcm read well at the sense probe, which leaves the local loop it
       closes unbroken; with the break on the wires to the current
       sources' gates the stopped margin stayed below 20 deg. A capacitor
       on pcm left the stopped loop at 12 deg or less and the running one
       at 29 to 54 deg, two close poles. Cutting the amplifier's gain to a
       third with extra sinks on its diodes held every margin but let the pair run out of balance at ss_cold,
       where the output common mode fell by 46 mV.

2 Kit and simulator observations
================================

The observations below were met while building the blocks. They concern files
that the project does not edit, so each is recorded with the way it was
handled.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Observation
     - Handling
   * - pfet_01v8_lvt has no model bin below L = 0.35 um.
     - Every lvt pfet is drawn at L >= 0.35 um.
   * - nfet_01v8 at W = 6 um, L = 0.5 um, nf = 3 stops ngspice with "Pclm
       not positive".
     - Other finger counts are used.
   * - The reference current of the bias cell differed between the kit's
       ngspice library and the combined library that signoff loads (7.6 uA
       against 10.6 uA with one resistor).
     - The resistor was sized under signoff, whose libraries every row uses.
   * - The pw2dn and ps2dn cards scale their series resistance by the area in
       um2 (note N6).
     - pw2dn on the body nets uses the perimeter form of note N6. ps2dn sits
       between the supplies, where the trap does no harm.
   * - The mixer and DAC DC sweeps need many gmin steps under the
       ngbehavior=hsa mode that signoff sets.
     - The vth_span sweep uses 5 mV steps and interpolates on ln(I).
   * - Latches in im2_det have no defined operating point.
     - Every deck that contains the detector sets its latch nodes with
       .nodeset, except lo_stopped, which starts every node at 0 V (uic)
       and ramps the supply.
