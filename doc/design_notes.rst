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
       .nodeset.
