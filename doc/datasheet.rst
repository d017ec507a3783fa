.. ===========================================================================
.. datasheet.rst : mikip2 receiver front-end datasheet
.. ===========================================================================

=====================================================
mikip2 2.4 GHz receiver front-end with IIP2 trim
=====================================================

1 Design
========

mikip2 is a low-IF receiver front-end for the 2.400 to 2.480 GHz band, built
from SKY130 1.8 V devices for the Bluetooth radio of a chip that shares its
package with an LTE Band 7 transmitter. The antenna signal reaches the
differential RF pins through an off-chip balun from a 50 ohm port. A
complementary cross-coupled common-gate LNTA with capacitive gm boost turns it
into current, two 25% passive mixers commutate that current into I and Q, and a
TIA in each path gives differential baseband at a 4 MHz low IF. Every block is
a transistor-level SPICE subcircuit of kit devices, and nothing idealised
stands in the signal path.

The I mixer trims its own second-order intermodulation. One of its two
switching pairs sits in p-wells isolated by deep n-well, and a 6-bit string DAC
moves the two bodies of that pair in opposite directions around 0.6 V. At
power-up the calibration logic cal_fsm requests a -10 dBm blocker 100 MHz above
the channel, off and then on, and the IM2 detector reports the sign of the DC
change at the I output. A successive-approximation search on the body code
drives that change to zero, which must leave an I-path IIP2 of at least
60 dBm.

The blocks are listed below.

==========  ===============================================================
Cell        Contents
==========  ===============================================================
bias        constant-gm reference with start-up, current sinks, VCM = VDD/2
            and the switch gate bias VG from a switch replica
lnta        cross-coupled complementary common-gate LNTA, replica bias at
            VDD/4 and 0.805 VDD, common-mode loop, on-chip input coupling
mixer       nfet_01v8 quad in isolated p-wells, two-stage LO drivers, MIM
            gate coupling biased at VG (one instance for I, one for Q)
tia         two-stage Miller op-amp with common-mode feedback, RF 3.3 kohm,
            CF 8 pF, 40 pF from each input to ground and 20 pF across the
            inputs (one instance a path)
trim_dac    3+3 segmented res_high_po string with complementary outputs
            VB1, VB2 and VMID
im2_det     two RC low-pass sections, two auto-zeroed gain stages and a
            StrongARM comparator with latch
cal_fsm     synthesised successive-approximation logic, 32 MHz
==========  ===============================================================

In the I mixer the pair on RFP takes the bodies VB1 and VB2, and the pair on
RFN takes VMID. In the Q mixer all four bodies take VMID, so I and Q use the
same cell and mid code leaves no designed offset. A real-number SystemVerilog
model of the gain path takes its parameters from block simulations at the same
corner and is held against the transistors.

Only the mixer is drawn. Its switches are split into halves in a
common-centroid row with dummies at both ends, each half in its own p-well
over one deep n-well. The drawn cell is shown in Figure 1.

.. figure:: mixer_layout.png
   :width: 100%

   Figure 1. The drawn mixer cell. The switch quad sits in the middle, the MIM
   coupling capacitors beside it and the LO drivers at both ends, mirrored
   about the quad's axis.

2 Pins
======

The analog front-end is the subcircuit rx_top, whose pins are listed below.
Digital inputs take 1.8 V CMOS levels.

==================  =========  ================================================
Pin                 Direction  Description
==================  =========  ================================================
VDD                 supply     1.71 to 1.89 V, also ties the deep n-well
VSS                 supply     ground
RFP, RFN            in         RF input, 100 ohm differential from the balun,
                               AC-coupled on chip
LO0, LO180          in         LO phases of the I mixer, 25% duty, 0 to VDD
LO90, LO270         in         LO phases of the Q mixer, 25% duty, 0 to VDD
BBIP, BBIN          out        I baseband, differential, common mode VDD/2,
                               also the IM2 detector's input
BBQP, BBQN          out        Q baseband, differential, common mode VDD/2
CODE5 to CODE0      in         body trim code (CODE5 is the MSB)
DET_AZ              in         detector auto-zero, high while the blocker is off
DET_CLK             in         comparator clock, the rising edge decides
DET_OUT             out        comparator output, high when the I output rose
                               after auto-zero
==================  =========  ================================================

The calibration logic cal_fsm drives CODE, DET_AZ and DET_CLK of rx_top and
reads its DET_OUT. Its ports are listed below with their reset values. Every
output is driven by a register to avoid glitches when the state changes.

=========  =========  =====  ======================================================
Port       Direction  Reset  Description
=========  =========  =====  ======================================================
CLK        in                32 MHz clock, rising edge active
RST_N      in                asynchronous reset, active low
START      in                a rising edge starts a search
DET_OUT    in                comparator output of rx_top
CODE[5:0]  out        32     body trim code to rx_top, the trial code during a
                             search and the result after it
BLK_ON     out        0      blocker request, high from the release of DET_AZ
                             to the decision
DET_AZ     out        1      detector auto-zero to rx_top
DET_CLK    out        0      comparator clock to rx_top, one clock period high
                             for each bit
DONE       out        0      high from the end of a search until the next START
=========  =========  =====  ======================================================

3 Operating conditions
======================

mikip2 is specified over the conditions below.

==============================  =======  =======  =======  ======
Parameter                       Min      Typ      Max      Unit
==============================  =======  =======  =======  ======
Supply VDD                      1.71     1.80     1.89     V
Temperature                     -40      27       85       C
RF input frequency              2.400             2.480    GHz
LO frequency                    2.40     2.44     2.48     GHz
IF                                       4                 MHz
RF source resistance                     100               ohm
CLK frequency                            32                MHz
Calibration blocker level                -10               dBm
Calibration blocker offset               100               MHz
==============================  =======  =======  =======  ======

The source resistance is differential, 50 ohm on each side of the balun. The
benches drive the LO pins with 0 to VDD phases of about 20 ps edges behind
50 ohm, and the RF pins through an ideal balun that belongs to the bench.
The LO must open gradually, with the half-swing width of every phase growing
from zero to 25% over at least 60 ns, because an LO that starts at full width
can drive the mixer switches' gates beyond the kit's 1.95 V rating until the
coupling capacitors have settled (design note N29).

The receiver can stay powered with the LO pins static for any time, before the
LO opens and whenever it is stopped. Its switches are then off, and the
LNTA's loops hold their margin in that state as well (section 4.1).

The transistor and model rows of section 4 are held at the four corners below.
The passives (res_high_po and MIM) move with the transistors at the slow and fast corners.

=========  =======  =======  =========  ==========  ==========
Corner     Process  VDD (V)  Temp (C)   Resistors   Capacitors
=========  =======  =======  =========  ==========  ==========
tt         tt       1.80     27         typical     typical
ss_cold    ss       1.71     -40        high        high
ss_hot     ss       1.71     85         high        high
ff_cold    ff       1.89     -40        low         low
=========  =======  =======  =========  ==========  ==========

The short benches (s11, nf, switches, lnta_loops, tia_loops, startup, detector
and vth_span) also run at the crossings below, which the supply and
temperature ranges allow beyond the four corners. Their results are in
section 4.4.

============  =======  =======  =========  ==========  ==========
Crossing      Process  VDD (V)  Temp (C)   Resistors   Capacitors
============  =======  =======  =========  ==========  ==========
ff_hot_low    ff       1.71     85         low         low
ss_cold_rlow  ss       1.71     -40        low         low
ff_hot_rhigh  ff       1.71     85         high        high
sf_cold       sf       1.71     -40        typical     typical
sf_hot        sf       1.71     85         typical     typical
fs_cold       fs       1.71     -40        typical     typical
fs_hot        fs       1.71     85         typical     typical
============  =======  =======  =========  ==========  ==========

4 Electrical characteristics
============================

4.1 Summary
-----------

The table below gives every row of the sign-off limits, the specification's
rows first and the project's own rows after them. Worst is the worst value
over the four corners, with the corner or mismatch sample where it falls, and
typical is the value at tt. The mismatch rows are taken over 20 fixed-seed
samples at tt. In the source column, schematic means the block schematics
with junction areas and estimated wire loads, and extracted mixer means the
same with the mixer extracted from its layout (capacitance only), as in every
bench that contains the mixer. Model means the real-number model, RTL the
calibration logic in Icarus, and routed the routed logic block with its
extracted parasitics. The runs are described in the records, section 6.1.

.. list-table::
   :header-rows: 1
   :widths: 24 20 16 20 11 14 5

   * - Parameter
     - Row
     - Limit
     - Worst (where)
     - Typical
     - Source
     - Run
   * - Conversion gain
     - gain
     - >= 25 dB
     - 28.22 dB (ss_hot)
     - 28.36 dB
     - extracted mixer
     - E6
   * - Power, LO drivers included
     - power
     - <= 18 mW at tt
     - 17.40 mW (tt)
     - 17.40 mW
     - extracted mixer
     - E6
   * - Input reflection, 2.40 to 2.48 GHz
     - s11
     - <= -7 dB
     - -8.16 dB (ss_hot)
     - -8.85 dB
     - extracted mixer
     - E6
   * - Noise figure at 4 MHz (estimate)
     - nf
     - <= 11 dB
     - 10.79 dB (ss_hot)
     - 8.61 dB
     - extracted mixer
     - E6
   * - IM2 detector wrong signs, 20 seeds a corner
     - detector
     - 0
     - 0 in 80 runs
     - 0
     - schematic
     - E6
   * - I/Q phase at tt
     - iq_phase_typ
     - 85 to 95 deg
     - 90.87 deg (tt)
     - 90.87 deg
     - extracted mixer
     - E6
   * - I/Q phase
     - iq_phase
     - 85 to 95 deg
     - 91.62 deg (ss_cold)
     - 90.87 deg
     - extracted mixer
     - E6
   * - LNTA loop phase margin
     - lnta_stability
     - >= 45 deg
     - 73.7 deg (ff_cold)
     - 74.6 deg
     - extracted mixer
     - E6
   * - LNTA loop phase margin, LO stopped
     - lnta_stability_lo_stopped
     - >= 45 deg
     - 61.4 deg (ff_cold)
     - 67.7 deg
     - extracted mixer
     - E6
   * - LNTA output common-mode ripple, LO stopped
     - lnta_ripple_lo_stopped
     - <= 1 mV
     - 0.28 mV (ss_hot)
     - 0.09 mV
     - extracted mixer
     - E6
   * - TIA loop phase margin
     - tia_stability
     - >= 45 deg
     - 54.5 deg (ff_cold)
     - 56.4 deg
     - extracted mixer
     - E6
   * - Reference current after start-up
     - startup
     - >= 1 uA
     - 6.23 uA (ss_cold)
     - 9.99 uA
     - schematic
     - E6
   * - Threshold span of the tuned pair, each way
     - vth_span
     - >= 25 mV
     - 41.4 mV (ff_cold)
     - 46.8 mV
     - extracted mixer
     - E6
   * - Model gain against transistors
     - model_agreement
     - <= 1 dB
     - 0.50 dB (ss_hot)
     - 0.42 dB
     - model
     - E6
   * - IIP2 after trim, worst of 20 seeds
     - iip2
     - >= 60 dBm
     - 80.5 dBm (tt, sample 7)
     - 80.5 dBm
     - model
     - E6
   * - Search miss against an exhaustive sweep
     - search
     - <= 1 LSB
     - 1 LSB
     - 1 LSB
     - model
     - E6
   * - IIP2 before trim (stretch)
     - iip2_untrimmed
     - printed
     - 60.0 to 118.1 dBm
     - 60.0 to 118.1 dBm
     - model
     - E6
   * - IIP2 improvement by the trim (stretch), mean of 20 seeds
     - iip2_improvement
     - >= 20 dB
     - 17.5 dB (tt), missed
     - 17.5 dB, missed
     - model
     - E6
   * - Model DC under the blocker against the chain, codes 0 and 63
     - model_im2
     - <= 300 uV
     - 212 uV at code 63
     - 83 uV at code 0
     - model against schematic with extracted mixer
     - E6
   * - Model DC step per code under the blocker
     - code_step
     - >= 10 uV
     - 33.8 uV (ff_cold)
     - 57.9 uV
     - model
     - E6
   * - In-band input P1dB (stretch)
     - p1db
     - >= -25 dBm
     - -22.8 dBm (ss_cold)
     - -18.85 dBm
     - model
     - E6
   * - Failed checks of the logic benches
     - logic
     - 0
     - 0
     -
     - RTL
     - F
   * - Setup slack of cal_fsm
     - setup_slack
     - >= 0 ns
     - 21.753 ns (slow)
     -
     - routed
     - F
   * - Hold slack of cal_fsm
     - hold_slack
     - >= 0 ns
     - 0.295 ns (fast)
     -
     - routed
     - F
   * - Routing and antenna violations
     - route
     - 0
     - 0
     -
     - routed
     - F
   * - LNTA margin beyond saturation
     - lnta_saturation
     - >= 50 mV
     - 119.6 mV (ss_hot)
     - 158.5 mV
     - extracted mixer
     - E6
   * - Narrowest switch conduction window
     - switch_window_min
     - >= 23 %
     - 23.97% (ss_cold)
     - 24.71%
     - extracted mixer
     - E6
   * - Widest switch conduction window
     - switch_window_max
     - <= 27 %
     - 24.75% (tt)
     - 24.75%
     - extracted mixer
     - E6
   * - Largest switch on-resistance
     - switch_ron
     - <= 110 ohm
     - 65.8 ohm (ss_hot)
     - 49.0 ohm
     - extracted mixer
     - E6
   * - Input reflection, mismatch
     - s11_mismatch
     - <= -7 dB
     - -8.75 dB (sample 13)
     -
     - extracted mixer
     - E6
   * - LNTA loop phase margin, mismatch
     - lnta_stability_mismatch
     - >= 45 deg
     - 73.6 deg (sample 17)
     -
     - extracted mixer
     - E6
   * - LNTA loop phase margin, LO stopped, mismatch
     - lnta_stability_lo_stopped_mismatch
     - >= 45 deg
     - 65.2 deg (sample 10)
     -
     - extracted mixer
     - E6
   * - TIA loop phase margin, mismatch
     - tia_stability_mismatch
     - >= 45 deg
     - 53.5 deg (sample 4)
     -
     - extracted mixer
     - E6
   * - Reference current after start-up, mismatch
     - startup_mismatch
     - >= 1 uA
     - 8.90 uA (sample 13)
     -
     - schematic
     - E6
   * - Switch gate voltage to any terminal, LO start to steady state
     - switch_gate_stress
     - <= 1.95 V
     - 1.90 V (ff_cold)
     - 1.86 V
     - schematic
     - E6
   * - Chain's last two blocker windows against the step, codes 0 and 63
     - chain_settling
     - <= 2% of the chain's step
     - 24.55% at code 63, missed
     - 24.28% at code 0
     - schematic with extracted mixer
     - E6
   * - IIP2 after a sign-only search on each chip's settled line, worst of 8
       seeds
     - printed, no row
     - printed
     - 81.8 dBm (tt, seed 2)
     -
     - schematic with extracted mixer
     - LT5
   * - IIP2 of the chain at code 32, 8 seeds
     - printed, no row
     - printed
     - 60.5 to 85.6 dBm
     -
     - schematic with extracted mixer
     - LT5
   * - IIP2 improvement of the chain's own search, mean of 8 seeds
     - printed, no row
     - printed
     - 20.1 dB
     -
     - schematic with extracted mixer
     - LT5

Every row is met except chain_settling, which is open
(section 7), and the stretch row iip2_improvement, which the model misses. The
gate stress row holds for the LO start of section 3. The last three rows are
the transistor chain's own trim figures at tt (section 5.3). The model's trim
figures at the other corners (run K5) were taken before the LNTA's
common-mode loop and the LO start were mended and are not repeated here.

4.2 Conditions of the rows
--------------------------

The conversion gain is the I and Q magnitude for a -40 dBm tone at the LO
frequency (2.44 GHz), read after 400 ns, over the differential RF amplitude at
the pins. The power is drawn from VDD at tt in the same run. At the 4 MHz IF
the TIA's roll-off lowers the gain. The model puts it at 27.07 dB at tt and
25.72 dB at ss_hot for 3.98 MHz (run G, Figure 4), with the TIA pole between
4.1 MHz (ss_hot) and 8.5 MHz (ff_cold) in the block runs of run A.

The noise figure is referred to the 100 ohm differential source at 290 K. The
source's noise counts in both sidebands, and the figure is that of the
image-rejected low IF, whose image is rejected after the I and Q outputs.
Because ngspice has no periodic noise analysis and its devices are silent in
transient, the figure is an estimate from .noise of the LNTA at 2.44 GHz and
of the TIA at 4 MHz with the switch resistance. It is combined as
F = (pi^2/8) F_lnta + F_tia, where pi^2/8 folds the LNTA's white noise from
the LO harmonics and F_tia is the TIA's input noise current over the source's
own noise current at that node. The TIA's input noise current is taken with
one conducting switch a side and, across the pair, a noiseless resistor equal
to the magnitude of the LNTA's differential output impedance at 2.44 GHz as
its source; at tt that magnitude is 2026 ohm (run E8). The signal current it
is compared with is the source's EMF times the LNTA's transconductance at
2.44 GHz with the I switches held on, times sqrt(2)/pi.

The detector row counts wrong decisions for steps of +0.4 and -0.4 mV at the
detector input after auto-zero, with a 100 MHz tone of 0.21 V pk
(differential) beneath them as the blocker's residue. The I/Q phase is taken
with a 2.444 GHz tone at -40 dBm and the LO at 2.44 GHz. Each phase margin is
the least over the loops of its block, broken in place with the I switches
conducting. The LNTA's margin with the LO stopped is taken the same way with
the four LO pins held low through 50 ohm, so every switch gate sits at VG.
Both LNTA margins are taken with 1 pF on each TIA output. The ripple row is
the peak-to-peak common mode of the LNTA outputs in the whole receiver with
the LO pins held low, code 32 and the detector in auto-zero, read 300 to 400
ns after a 2 mV common-mode step on both RF pins, which comes 1.2 us after a 1
us supply ramp from 0 V. The start-up row is the reference current after a 1
ms supply ramp from 0 V. The threshold span is the least move of the tuned
pair's differential threshold from mid code to code 0 and to code 63.

The switch windows are read at each switch's own threshold (10 nA per square
at 10 mV drain-source voltage) in percent of the LO period, and the
on-resistance at the peak of the gate pulse with the LO running. The LNTA
margin is the least drain-source voltage beyond saturation of its signal-path
devices.

The P1dB is the in-band input 1 dB compression point at a 4 MHz IF, in
available power from the 100 ohm source. The model's TIA takes its swing from a
4 MHz transient of the transistor TIA. At the model's tt P1dB of -18.0 dBm the
transistor chain is 1.26 dB (I) and 0.24 dB (Q) below linear (run P2). The IIP2
rows are defined for tones at 2.542 and 2.546 GHz with the LO at 2.440 GHz,
after a search at -10 dBm, over 20 fixed-seed mismatch instances.

The logic row counts failed checks of the search bench around the model and of
the reset test in Icarus, where any unknown output counts. The slack rows come
from the stock OpenROAD flow on sky130hd with a 5% derate, each library corner
timed alone on the routed block. Setup slack is 21.753 ns at the slow library
(ss_n40C_1v60) and 24.078 ns at the fast one (ff_n40C_1v95). Hold slack is
0.295 ns at the fast library and 0.976 ns at the slow one. The block holds 209
instances (27 flip-flops and 46 taps, 1739 um2) on an 80 x 80 um die. LVS and
KLayout DRC of the logic block are not run, because the flow's LVS step fails
as installed on sky130hd.

The same runs give the figures below, which have no limit.

=================================================  =====================================  ===
Figure                                             Value                                  Run
=================================================  =====================================  ===
LNTA input resistance, each side                   31.2 (ff_cold) to 35.7 ohm (ss_cold)   A
Static output offset at tt, I and Q                15.7 mV and -2.7 mV                    A
Largest static output offset, I and Q              17.3 mV (ss_hot), -4.7 mV (ss_cold)    A
Overshoot of the phase-flip step, tt and worst     4.2 % and 12.2 % (ss_cold, Q)          A
Settling of the phase-flip step to 2 %, worst      175 ns (ss_cold)                       A
Detector offset after auto-zero, largest           2.3 uV over 80 runs                    A
=================================================  =====================================  ===

The LNTA's input resistance lies below the 40 to 60 ohm of its design budget,
while s11 and gain are met. The detector offset leaves out the comparator's own
offset divided by the preamplifier gain of about 186.

4.3 Model against transistors
-----------------------------

The model's gain and P1dB are listed below for each corner (run B). The chain
gain comes from one whole-chain transistor run at the same corner inside the
model bench, and equals the gain row of run B to the digits shown. The model
reads high at every corner.

=========  ===========  ===========  ==========  ==========
Corner     Chain (dB)   Model (dB)   Error (dB)  P1dB (dBm)
=========  ===========  ===========  ==========  ==========
tt         28.345       28.784       0.439       -18.15
ss_cold    28.820       28.955       0.135       -22.45
ss_hot     28.104       28.735       0.631       -17.25
ff_cold    28.289       28.546       0.256       -19.00
=========  ===========  ===========  ==========  ==========

The model's IM2 term is held against the whole chain under the -10 dBm
blocker at 2.544 GHz with the LO at 2.44 GHz, without mismatch, read settled
(section 5.3). At tt the model gives -1604.0 and +1604.8 uV at codes 0 and 63
against the chain's -1545.0 and +1327.3 uV at a 5 ps step, a step of 50.9
against 45.6 uV a code, so the model_im2 row is met with 59 and 277 uV (run C;
at a 10 ps step the chain read -1432.4 and +1253.3 uV and the row missed by
352 uV, run B). The chain's null lies at code 33.9 and the model's between codes 31 and 32, because the
model carries no blocker DC that is independent of the code. With the TIA's matched
loads and the LNTA mended for the stopped LO the model gives -1822.6 and
+1823.5 uV against the chain's -1905.1 and +1611.0 uV, so the row is met with
82.6 and 212.5 uV (run E6), while the chain's last two windows still differ by
about 24% of its 55.8 uV step (chain_settling). Figure 2 was
drawn from run A and run I2, before the LNTA's common-mode loop was mended
and before the chain was read settled, and shows the model's code law with
the chain's figures of that time.

.. figure:: plots/im2_code_law.png
   :width: 80%

   Figure 2. DC change at the I output under the -10 dBm blocker over the body
   code, without mismatch. The lines are the model (code_law bench, run A) and
   the points the whole chain with the extracted mixer at codes 0 and 63
   (im2_check bench, tt in run A, the other corners in run I2).

4.4 Crossings
-------------

Every short-bench row is met at every crossing (run E6). The table below gives
the worst and best crossing of each row, and the whole chain at the two
crossings that bound its gain (run C, before the LNTA's common-mode loop and
the LO start were mended).

=========================  ==========  =======================  =======================  ===
Row                        Limit       Worst (crossing)         Best (crossing)          Run
=========================  ==========  =======================  =======================  ===
s11                        <= -7 dB    -8.10 dB (fs_hot)        -9.82 dB (sf_cold)       E6
nf                         <= 11 dB    10.56 dB (ff_hot_rhigh)  7.02 dB (ss_cold_rlow)   E6
lnta_saturation            >= 50 mV    62.3 mV (fs_hot)         207.8 mV (sf_cold)       E6
lnta_stability             >= 45 deg   73.9 deg (fs_cold)       78.2 deg (fs_hot)        E6
lnta_stability_lo_stopped  >= 45 deg   64.1 deg (fs_cold)       86.4 deg (ff_hot_low)    E6
lnta_ripple_lo_stopped     <= 1 mV     0.39 mV (ff_hot_rhigh)   0.06 mV (ss_cold_rlow)   E6
tia_stability              >= 45 deg   52.0 deg (sf_cold)       58.7 deg (fs_hot)        E6
startup                    >= 1 uA     7.12 uA (sf_cold)        14.8 uA (ff_hot_low)     E6
vth_span                   >= 25 mV    40.3 mV (ff_hot_rhigh)   48.8 mV (ss_cold_rlow)   E6
switch_window_min          >= 23 %     24.06 % (sf_cold)        25.64 % (ff_hot_low)     E6
switch_window_max          <= 27 %     25.67 % (ff_hot_low)     24.12 % (sf_cold)        E6
switch_ron                 <= 110 ohm  58.5 ohm (sf_hot)        41.7 ohm (fs_cold)       E6
switch_gate_stress         <= 1.95 V   1.88 V (fs_cold)         1.72 V (sf_hot)          E6
detector                   0           0 in 140 runs                                     E6
gain                       >= 25 dB    27.24 dB (ff_hot_low)    27.65 dB (ss_cold_rlow)  C
power                      (tt only)   18.84 mW (ff_hot_low)    15.32 mW (ss_cold_rlow)  C
=========================  ==========  =======================  =======================  ===

The vth_span row at the crossings is taken on the mixer schematic. The power
limit of 18 mW applies at tt only, and at ff_hot_low the chain drew 18.84 mW
in run C, before the TIA's common-mode amplifiers rose to 220 uA, which add
about 0.35 mW at tt (runs E2 and E3).
At the two chain crossings the phase-flip step overshoots by 2.9% and 16.2% and
settles to 2% within 125 ns (run C). The detector offset after auto-zero stayed
within 3.6 uV of zero over the 140 runs of run X.

4.5 Plots
---------

S11 over the band at the four corners is shown in Figure 3. The worst corner,
ss_hot, rises from -8.36 dB at 2.40 GHz to -8.16 dB at 2.48 GHz.

.. figure:: plots/s11_corners.png
   :width: 80%

   Figure 3. S11 from 2.40 to 2.48 GHz at the four corners, extracted mixer
   (run S). The dashed line is the limit.

The model's conversion gain over the IF is shown in Figure 4. It follows the
TIA's first-order pole and stays within 0.25 dB of its value at the LO
frequency up to 1 MHz.

.. figure:: plots/model_if_gain.png
   :width: 80%

   Figure 4. Conversion gain of the model over the IF frequency at the four
   corners (run G, with the block figures of run A). The dotted line marks
   4 MHz.

The noise figure at the four corners and the seven crossings is shown in
Figure 5.

.. figure:: plots/nf_corners.png
   :width: 80%

   Figure 5. Noise figure estimate at the four corners (blue, run A) and the
   seven crossings (orange, run X). The dashed line is the limit.

The plots of this datasheet are drawn from the runs' outputs by the plot
script beside them (``make model_if`` and ``make plots``).

5 Calibration
=============

5.1 Sequence
------------

cal_fsm trims the I-path IIP2 by a successive-approximation search on
CODE[5:0]. After reset it holds CODE at 32 and waits for a rising edge of
START. START is ignored while a search runs, and a START held high gives one
search.

The bits are tried from CODE[5] down to CODE[0]. For each bit the trial code is
the result so far with that bit set and the lower bits clear. The bodies settle
to the trial code and the detector is auto-zeroed with the blocker off. DET_AZ
is then released, BLK_ON requests the blocker, and one DET_CLK pulse makes the
comparator decide. A higher code makes the blocker's DC change at the I output
more positive, so a high DET_OUT means that the trial code lies above the null
and the bit is cleared. A low DET_OUT keeps it. After CODE[0] the result is held
on CODE, BLK_ON stays low and DONE is asserted.

5.2 Timing
----------

The steps of one bit are listed below in cycles of the 32 MHz clock. They are
the defaults of the parameters SETTLE_CYCLES, AUTOZERO_CYCLES and
BLOCKER_CYCLES.

===========  ======  ========  ======  ======  =======  ==========================================
Step         Cycles  Time      BLK_ON  DET_AZ  DET_CLK  Purpose
===========  ======  ========  ======  ======  =======  ==========================================
settle code  32      1.00 us   0       1       0        bodies settle to the trial code
auto-zero    128     4.00 us   0       1       0        detector stores the blocker-off level
blocker on   128     4.00 us   1       0       0        I output and both low-pass sections settle
decide       1       31.25 ns  1       0       1        comparator decides on the rising edge
===========  ======  ========  ======  ======  =======  ==========================================

One bit takes 289 cycles (9.03 us), and DONE rises 1734 cycles (54.19 us)
after the clock edge that samples START. CODE, BLK_ON and DET_AZ change
together at the clock edge that ends a decision. DET_OUT is read at the clock
edge that ends the DET_CLK pulse, one period after DET_CLK rises, and must be
settled by then. It is ignored at every other edge, so the comparator's output
may be unknown before its first decision.

5.3 Blocker DC change over the code
-----------------------------------

Each chip's settled DC change at the I output under the -10 dBm blocker is a
straight line in the code, and it is the transistor reference of the trim.
Every run of this section was made before the LNTA's common-mode loop was
mended for the stopped LO (design note N45), which at tt without mismatch
moved the chain's change at codes 0 and 63 from -1531.2 and +1288.8 uV to
-1905.1 and +1611.0 uV (runs E3 and F1). The lines are not rerun yet.
It is read on the whole chain on transistors with the extracted mixer, in
125 ns windows up to 625 ns after the blocker, each against the same window
of a run without the blocker (records, section 4.1). The lines of fixed seeds
1 to 8 at tt are summarised below, with a sign-only search run on each line
as cal_fsm runs it, including the detector's residual offset, and the IIP2
referred to the input as in section 5.4 (run LT5, at a 5 ps step). Steps are
in uV a code and IIP2 in dBm.

====  ===========  =====  ===========  ===============  ===========  ==========  ===================
Seed  Step         Null   Search code  IIP2 there       IIP2 at 32   Model code  IIP2 at model code
====  ===========  =====  ===========  ===============  ===========  ==========  ===================
1     40.2         18.6   18           87.6             60.5         30          61.9
2     53.5         33.8   33           81.8             75.0         33          81.8
3     31.5         39.8   39           87.4             67.3         34          69.9
4     45.6         31.4   31           90.6             85.6         25          65.7
5     49.3         42.1   42           100.0            61.2         33          62.1
6     55.4         38.3   38           89.8             64.3         32          64.3
7     41.6         36.5   36           88.8             69.8         34          74.9
8     35.9         28.4   28           91.3             73.0         30          80.2
====  ===========  =====  ===========  ===============  ===========  ==========  ===================

On its own line the sign-only search leaves every chip at 81.8 dBm or more,
against 60.5 to 85.6 dBm at code 32, a mean improvement of 20.1 dB over the
eight seeds. The nulls lie at codes 18.6 to 42.1, at least 18.6 codes inside
the range. Code 32, run at seeds 1 and 2, lies within 2.2 uV of the line
through codes 0 and 63. The model does not yet follow these lines. At the code
its own search finds for the same seed the chain gives 61.9 to 81.8 dBm,
because the model's null lies up to 12.2 codes from the chain's.

The same lines at the other three corners, seeds 1 to 4 at a 5 ps step (runs
LF5 and LS5, records section 4.2), give the transistor figures of the trim
below, IIP2 in dBm.

=======  ============================  ============  ================  ==================
Corner   Worst after sign-only search  At code 32    Mean improvement  Worst at model code
=======  ============================  ============  ================  ==================
tt       81.8                          60.5 to 85.6  20.1 dB           61.9
ss_cold  80.2                          55.8 to 80.2  17.5 dB           56.5
ss_hot   82.9                          60.0 to 68.6  23.4 dB           62.0
ff_cold  66.7                          57.8 to 86.1  15.6 dB           58.1
=======  ============================  ============  ================  ==================

At ff_cold the chain's step falls to 9.5 to 15.3 uV a code, and seed 1's null
lay at code -17.9, outside the range, so its search ended at code 0. That
seed's code-independent DC came mostly from the mismatch of the I TIA and of
the Q mixer (design note N35). The tt row is from eight seeds (run LT5).

The I TIA's share was then cut by a floating 20 pF capacitor across its inputs
and by common-mode loads of four times the area (design notes N36 and N42).
The lines were run again on that design at seeds 1 to 8 at ss_cold and
ff_cold and seeds 1 to 4 at tt and ss_hot (run L7, records section 4.5), with
the transistor figures of the trim below, IIP2 in dBm. Every null lies inside
codes 4 to 59 by its numerical margin, the nearest by 12.6 codes (least room,
in codes).

=======  =====  ============================  ============  ================  ==================  ==========
Corner   Chips  Worst after sign-only search  At code 32    Mean improvement  Worst at model code  Least room
=======  =====  ============================  ============  ================  ==================  ==========
tt       4      86.3                          66.4 to 94.8  14.6 dB           68.6                17.9
ss_cold  8      83.3                          64.4 to 77.9  19.5 dB           66.2                16.1
ss_hot   4      85.2                          59.2 to 65.6  24.8 dB           61.6                15.8
ff_cold  8      91.5                          70.3 to 79.9  23.6 dB           69.5                12.6
=======  =====  ============================  ============  ================  ==================  ==========

5.4 IIP2 after trim
-------------------

After trim every sample of the model meets the 60 dBm limit at tt, the worst
at 81.0 dBm (sample 4), and the mean improvement is 11.8 dB (run B). Before
trim every sample lies above the limit, the lowest at 62.3 dBm (sample 9). At
eight samples the search ends on the best code and at the other 12 one code
below it, within the 1 LSB of the search row. At sample 13 mid code is near
the null, so the trim lowers the IIP2 from 99.1 to 82.8 dBm. These figures are
the model's, with the fault of its IM2 term given in section 7, and the
chain's own are in section 5.3. Figure 6 shows the same samples as run A gave
them, before the LNTA's common-mode loop and the blocker runs were mended,
within 0.3 dB of these figures.

.. figure:: plots/iip2_trim.png
   :width: 80%

   Figure 6. I-path IIP2 of the model at mid code (code 32) and after the
   search for the 20 fixed-seed samples at tt (trim bench, run A). The dashed
   line is the limit.

6 Runs
======

The runs named in this datasheet are listed with their commands, contents,
commits and dates in the records, section 6.1.

7 Open items
============

The items below are open.

- The model's IM2 term does not follow the transistor chain. Without
  mismatch at tt its step is 50.9 uV a code against the settled chain's
  45.6 uV at a 5 ps step, and its DC change at code 63 lies 277 uV from the
  chain's, within the 300 uV of the model_im2 row (run C), before the TIA's
  input capacitor. Per chip at tt its
  null lies up to 12.2 codes from the chain's (run LT5, records section 4.2).
  The IIP2 figures of section 5.4 are the model's, with that fault, and
  section 5.3 gives the chain's own.
- The whole chain's settled blocker figures agree within 0.5% between a
  5 ps and a 2.5 ps step (runs T5 and D17, design note N34), but their last
  two windows differ by 3 to 7% of a code step at tt, 3.4 to 20.0% at the
  other corners (runs LF5 and LS5), against the 2% of the settling rows.
  Since the LNTA's common-mode loop was mended for the stopped LO, the
  im2_check windows at tt differ by about 24% of a step (chain_settling,
  design note N45).
- The lines of section 5.3 were taken before that mend and are not rerun.
- One trim sample takes about 56 s on one core, against the 30 s aimed at.
- The Q mixer's share of the code-independent DC stays in the I range until
  the Q path has its own trim (design note N37).
- The detector's block run in the trim bench is a deck of its own, so it draws
  other mismatch than the detector in rx_top at the same seed.
- The LNTA's input resistance is 31 to 36 ohm a side, against 40 to 60 ohm in
  its design budget (runs A and S). S11 and gain are met.
- LVS and KLayout DRC of the routed logic block are not run (section 4.2).
