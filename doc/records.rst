.. ===========================================================================
.. records.rst : mikip2 characterisation records and runs
.. ===========================================================================

=================================
mikip2 characterisation records
=================================

1 Locked corners
================

The worst and typical figure of every row at the four locked corners (tt,
ss_cold, ss_hot and ff_cold) is given in the datasheet, section 4.1. The
benches of run A also print the figures below.

The detector's offset after auto-zero stays within 2.3 uV of zero over all 80
runs of run A. The chain bench also reads its phase flip as a step of the TIA
loops. The overshoot is 4.2% at tt and at most 12.2% (ss_cold, on the Q
output, whose step there is 82 mV), and every output settles to 2% within
175 ns (run A). The static output offsets, printed by the same bench, are
15.7 mV at I and -2.7 mV at Q at tt and at most 17.3 mV (I, ss_hot) and
-4.7 mV (Q, ss_cold). The input resistance of the LNTA, printed by the s11
bench, is 31 to 36 ohm a side (runs A and X), below the plan's 40 to 60 ohm,
while s11 and gain are met.

2 Model and trim
================

2.1 Model
---------

The model's gain path follows the transistor chain within 0.56 dB at every
corner (run A). Its TIA carries the large-signal transfer of a 4 MHz transient
of the transistor TIA, and at the model's tt P1dB input of -18 dBm the
transistor chain is 1.26 dB (I) and 0.24 dB (Q) below linear (run P2, design
note N24).

Its IM2 term reads each I switch's threshold at codes 0 and 63, the curvature
of each gate's edges at the thresholds with the LO running, and the product of
the blocker's current and voltage at the mixer's RF pins (design notes N25 to
N28). Those are block runs of each sample, in the order of rx_top, so that a
seed draws the same mismatch in the I mixer as the whole-chain decks. Every
deck with the LO running starts its coupling capacitors at their running
charge (note N27). trim_dac's settling comes from a code step into the mixer
wells (49 ns at tt).

cal_fsm then searches around the model in Icarus, and the searched code is
compared with an exhaustive sweep of the model's DC over the 64 codes. IIP2 is
taken for two tones of -30 dBm each, from the model's product at that level,
and referred to the input through the in-band gain at 4 MHz. With the tones
6 dB lower, at -36 dBm each, the IIP2 of seeds 1 and 2 moves from 82.39 and
85.01 dBm (run A) to 82.43 and 85.04 dBm (``make trim_tone``, run U), under
the 0.5 dB allowed.

2.2 Trim at every corner
------------------------

The locked rows draw their 20 seeds at the typical corner. The trim bench at
the other three corners, 20 seeds each, ran outside CI (run K5). The results
are listed below.

=========  ============  =================  ============  ============  ===
Corner     iip2, worst   iip2 before trim   Improvement,  Search        Run
           of 20                            mean          misses of
                                                          1 LSB
=========  ============  =================  ============  ============  ===
tt         81.1 dBm      62.4 to 99.3 dBm   11.8 dB       12 of 20      A
ss_cold    76.7 dBm      58.4 to 90.2 dBm   13.7 dB       12 of 20      K5
ss_hot     78.6 dBm      59.9 to 94.1 dBm   16.2 dB       9 of 20       K5
ff_cold    85.1 dBm      65.0 to 108.6 dBm  14.3 dB       9 of 20       K5
=========  ============  =================  ============  ============  ===

The search lands on the last code below the model's null, so it is one code
from the best code whenever the null lies in the upper half of a code. The
improvement misses the 20 dB stretch row because the seeds' untrimmed IIP2 at
mid code is often already high and the searched code can leave up to one step.
The logic bench searches the same 20 seeds' parameter files
(``tests/cases/model_seeds``, written by ``make model_seeds`` from run L3) and
agrees with the trim bench's codes.

The non-uniform tap law for trim_dac (design review, item R23) was not taken.
The model puts the worst IIP2 after trim 16.7 dB or more above the 60 dBm
limit at every corner, more than the 5 dB that would call for it, and its
worst residual is one code step. That analysis leans on the model, whose IM2
step is a quarter under the chain's at tt and half of it at ss_hot
(section 2.3). A step twice the model's would lower the worst IIP2 by about
6 dB, still above 70 dBm.

2.3 IM2 term against the chain
------------------------------

The model's IM2 term is checked against the whole transistor chain under the
-10 dBm blocker at codes 0 and 63 without mismatch (im2_check in run A at tt,
run I2 at the other corners, whose chain figures are unchanged since). At tt
the step per code is 51.8 uV against the chain's 69.3 uV, and the DC changes
are -1631 and +1632 uV against -2405 and +1964 uV, so the model_im2 row misses
by 774 uV at code 0 against its 300 uV limit. The chain also carries a DC
change of about -190 uV that does not depend on the code, which the model
leaves out.

Before note N27 the model gave 75.2 uV a code at tt and missed by 404 uV, but
its block runs then read the blocker's product while VG was still pumped down
at LO start. The blocker deck run as the chain runs gives the chain's DC
change to 0.5% and a product within 3% of the block run (run D3), so the
remaining gap is in the IM2 coefficient (note N28). The figures at every
corner are listed below.

=========  ==========  ==========  ================  ================  ================
Corner     Model step  Chain step  Model DC at 0     Chain DC at 0     Runs
                                   and 63            and 63
=========  ==========  ==========  ================  ================  ================
tt         51.8 uV     69.3 uV     -1631, +1632 uV   -2405, +1964 uV   A
ss_cold    84.5 uV     106.1 uV    -2662, +2663 uV   -4021, +2657 uV   A (code_law), I2
ss_hot     77.4 uV     159.7 uV    -2436, +2437 uV   -5850, +4208 uV   A (code_law), I2
ff_cold    31.4 uV     24.1 uV     -989, +989 uV     -746, +773 uV     A (code_law), I2
=========  ==========  ==========  ================  ================  ================

At fixed seeds 1 and 2 at tt the model gives 54.9 and 53.5 uV a code with
nulls at codes 30.8 and 33.6 (run L3), against the fixed-seed chain's 63.9 and
81.5 uV with nulls at 23.5 and 35.1 (run T2). Seed 2's null agrees within 1.5
codes, and seed 1's does not. The I switch thresholds alone balance at codes
30.8 and 33.7 at those seeds (run W), so the chain's seed-1 null is set by
something the model does not carry. These misses are open (model_im2 and
rx_model in ``signoff/pending``).

3 Crossings
===========

The short benches also run at the crossings of the specification's ranges,
all at 1.71 V. These are ff at 85 C with low and with high passives, ss at
-40 C with low passives, and sf and fs at -40 C and 85 C with typical
passives. Every row of ``signoff/crossings.toml`` is met (run X). The worst
and best crossing of each row are listed below.

===================================  =============  =======================  =======================
Row                                  Limit          Worst (crossing)         Best (crossing)
===================================  =============  =======================  =======================
s11                                  <= -7 dB       -8.11 dB (fs_hot)        -9.81 dB (sf_cold)
nf                                   <= 11 dB       9.10 dB (ff_hot_rhigh)   6.40 dB (ss_cold_rlow)
lnta_saturation                      >= 50 mV       65.8 mV (fs_hot)         207.2 mV (sf_cold)
lnta_stability                       >= 45 deg      68.9 deg (fs_cold)       75.3 deg (sf_cold)
tia_stability                        >= 45 deg      61.0 deg (ss_cold_rlow)  66.5 deg (ff_hot_rhigh)
startup                              >= 1 uA        7.12 uA (sf_cold)        14.8 uA (ff_hot_low)
vth_span, schematic                  >= 25 mV       40.3 mV (ff_hot_rhigh)   48.8 mV (ss_cold_rlow)
switch_window_min                    >= 23%         23.94% (sf_cold)         25.67% (ff_hot_low)
switch_window_max                    <= 27%         25.70% (ff_hot_low)      23.97% (sf_cold)
switch_ron                           <= 110 ohm     59.4 ohm (sf_hot)        42.2 ohm (fs_cold)
detector, 20 seeds at each crossing  0 wrong signs  0 in all 140 runs
===================================  =============  =======================  =======================

The detector's offset after auto-zero stays within 3.6 uV of zero over those
140 runs (run X).

4 Blocker step
==============

4.1 Settled read
----------------

Every whole-chain blocker figure is now read settled. The deck runs the chain
twice from LO start, with the -10 dBm blocker from 300 ns and without it, and
takes the I output's DC change in each of five 125 ns windows after the
blocker against the same window of the run without it. The figure is the last
window, and the difference of the last two is printed as the window
agreement, which the settling rows hold to 2% of the step per code. Without
mismatch at tt the settled change is -1545 uV at code 0 and +1327 uV at code
63 at a 5 ps step, a step of 45.6 uV a code and a null at code 33.9, and the
last two windows differ by 3.5% of the step (run T5). At a 10 ps step the same
read gave -1432.4 and +1253.3 uV (run D12); the deck now holds the step to
5 ps (design note N34). Before the LNTA's common-mode loop
was mended, the same change at code 0 still moved by 533 uV between 250 and
1250 ns after the blocker (run D7, design note N30).

4.2 Each chip's line
--------------------

The lines bench (``make lines``, run LT5, at a 5 ps step) runs that read at
codes 0 and 63 for fixed seeds 1 to 8 at tt, and the trim bench's block runs
and model search for the same seed. It prints each chip's step and null, the
code that a sign-only search on its line reaches with the detector's residual
offset, and the chain's IIP2 at that code, at code 32 and at the model's
searched code, each referred to the input as the trim bench refers it (two
-30 dBm tones). The results are listed below, steps in uV a code and IIP2 in
dBm. Agreement is the larger difference of the last two windows at the two
codes over the chain's step.

======  ====  ====  ====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========
Corner  Seed  Step  Null  Model null  Model step  Search  IIP2 at search  IIP2 at 32  Model code  IIP2 at model code  Agreement
======  ====  ====  ====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========
tt      1     40.2  18.6  30.8        52.2        18      87.6            60.5        30          61.9                4.0%
tt      2     53.5  33.8  33.6        52.5        33      81.8            75.0        33          81.8                3.2%
tt      3     31.5  39.8  34.5        44.0        39      87.4            67.3        34          69.9                7.1%
tt      4     45.6  31.4  26.0        51.5        31      90.6            85.6        25          65.7                4.3%
tt      5     49.3  42.1  33.3        52.6        42      100.0           61.2        33          62.1                5.3%
tt      6     55.4  38.3  32.6        53.5        38      89.8            64.3        32          64.3                2.7%
tt      7     41.6  36.5  34.2        50.9        36      88.8            69.8        34          74.9                4.1%
tt      8     35.9  28.4  30.8        45.0        28      91.3            73.0        30          80.2                6.7%
======  ====  ====  ====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========

Over the eight seeds the chain's step is 31.5 to 55.4 uV a code and its null
lies at codes 18.6 to 42.1, at least 18.6 codes inside the range. The
sign-only search on each chip's own line leaves 81.8 dBm or more, against
60.5 to 85.6 dBm at code 32, a mean improvement of 20.1 dB. At the code that
the model's search finds for the same seed the chain gives 61.9 to 81.8 dBm,
because the model's null lies up to 12.2 codes from the chain's (seed 1) and
the chain's step is 0.72 to 1.04 times the model's. At seeds 1 and 2 the chain
was also run at code 32, which lies 1.6 and -2.2 uV from the line through codes
0 and 63 (0.04 of a step). The detector's residual offset in the search is
-1.11 to +0.66 uV. The last two windows agree within 2.7 to 7.1% of the step,
against the 2% of lines_settling (design note N34). Run LT, the same bench at
a 10 ps step, gave steps of 28.8 to 52.2 uV, nulls at 18.0 to 42.6, 81.0 dBm
or more after the search and a mean improvement of 24.0 dB.

The same lines at ss_cold, ss_hot and ff_cold, seeds 1 to 4, at a 5 ps step
(runs LF5 and LS5, ``make lines_corners`` run one corner set at a time), are
listed below.

=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========
Corner   Seed  Step   Null   Model null  Model step  Search  IIP2 at search  IIP2 at 32  Model code  IIP2 at model code  Agreement
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========
ff_cold  1     13.4   -17.9  30.8        31.7        0       66.7            57.8        30          58.1                9.7%
ff_cold  2     15.3   30.4   33.9        31.5        30      98.5            86.1        33          81.9                8.5%
ff_cold  3     9.5    36.6   34.9        26.1        36      99.7            81.6        34          86.6                15.8%
ff_cold  4     13.2   40.6   25.3        30.3        40      96.0            72.9        25          67.7                10.5%
ss_cold  1     31.3   4.6    30.9        77.1        4       88.6            55.8        30          56.5                7.7%
ss_cold  2     48.4   33.0   33.7        75.0        32      80.2            80.2        33          117.4               9.4%
ss_cold  3     23.5   38.4   34.4        63.0        38      96.3            71.1        34          74.4                20.0%
ss_cold  4     39.4   33.3   26.2        69.9        33      91.1            79.2        26          64.4                17.7%
ss_hot   1     90.7   25.5   30.8        77.3        25      82.9            60.0        30          63.2                5.6%
ss_hot   2     131.2  34.3   33.6        78.6        34      83.7            65.7        33          70.7                3.5%
ss_hot   3     75.9   38.3   34.3        63.6        38      87.3            61.8        34          65.1                6.1%
ss_hot   4     113.3  30.1   26.3        77.0        30      95.9            68.6        26          62.0                3.4%
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========

At ff_cold the step is 9.5 to 15.3 uV a code, and seed 1's null lies at code
-17.9, outside the range, so its search ends at code 0 with 66.7 dBm. The
seed's code-independent DC, about +660 uV, is as large as at tt, while the
step is a third of tt's (design note N35). At ss_cold seed 1's null lies at
code 4.6, inside the range. The sign-only search leaves 66.7 dBm or more at
ff_cold, 80.2 dBm or more at ss_cold and 82.9 dBm or more at ss_hot, against
57.8 to 86.1, 55.8 to 80.2 and 60.0 to 68.6 dBm at code 32, a mean improvement
of 15.6, 17.5 and 23.4 dB. At the model's searched code the chain gives 58.1,
56.5 and 62.0 dBm at the worst seed of each corner. The detector's residual
offset in the search is -2.06 to +0.81 uV. The last two windows differ by 8.5
to 15.8% of the step at ff_cold, 7.7 to 20.0% at ss_cold and 3.4 to 6.1% at
ss_hot, against the 2% of lines_settling. In absolute terms that is 1.3 to
7.0 uV, against 1.5 to 2.6 uV at tt. At ss_hot the chain's step is 1.17 to
1.67 times the model's, and at ss_cold and ff_cold 0.36 to 0.64 times.

Run LC, the same bench at seeds 1 and 2 at a 10 ps step, had put ff_cold seed
1's null at code -41.5 and ss_cold seed 1's at 6.8.

The switch probe of the trim bench and the chain decks draw the same chip at a
seed. At seed 1 the thresholds of the 32 I switch fingers at the operating
point, which spread over 64 mV, differ between the two decks by one offset per
body group (0.36, 0.73 and -20.83 mV, set by the two decks' operating points),
the same for every finger of a group to 1 uV (run W2).

4.3 Earlier blocker records
---------------------------

The records below were read before the chain settled (design review, R24).
The trim_step bench (outside CI) runs the whole chain with a blocker at
2.544 GHz, off from 0 to 900 ns and on after. It prints the change of the I
output's DC between 125 ns windows at 775 to 900 ns and 1100 to 1225 ns, at
-10 and at -16 dBm. Each window holds 13 periods of the 104 MHz blocker-to-LO
beat and whole LO and blocker periods. Run T2 (``make trim_step_seed``, on
2026-12-22) is the final design at tt on the extracted mixer, at the
fixed-seed mismatch samples 1 and 2. It ran before the deck took KLU, which
gave the chain's figures to 7 digits. Its results are listed below.

======  ====  ========  ========  =====  ==============
Sample  Code  -10 dBm   -16 dBm   Ratio  Blocker-on
                                         drift at
                                         -10 dBm
======  ====  ========  ========  =====  ==============
1       0     -1502 uV  -361 uV   4.16   +628 uV
1       32    +538 uV   +60 uV    8.96   +568 uV
1       63    +2521 uV  +471 uV   5.36   +508 uV
2       0     -2858 uV  -665 uV   4.30   +506 uV
2       32    -252 uV   -102 uV   2.48   +456 uV
2       63    +2275 uV  +446 uV   5.10   +406 uV
======  ====  ========  ========  =====  ==============

The change is a straight line in the code. At both levels and both samples
the code-32 figure lies within 5 uV of the line through codes 0 and 63. At
-10 dBm the step is 63.9 uV a code (sample 1) and 81.5 uV a code (sample 2),
and the line crosses zero at codes 23.5 and 35.1. At -16 dBm the steps are
13.2 and 17.6 uV a code and the zero moves to codes 27.3 and 37.7.

The ratio of the two levels does not fall short of 4 at codes 0 and 63. It is
4.16 to 5.36, and the slope per code scales by 4.84 and 4.63 between the
levels. The code-independent part grows faster than the square law, so the
zero moves by 2.6 to 3.8 codes between -10 and -16 dBm. The blocker-on
windows still move by 400 to 630 uV between 75 to 200 ns and 200 to 325 ns
after the blocker starts, at every code, so part of the excess may be chain
that has not settled under the blocker. The runs do not separate the two. The
code found at -10 dBm is therefore a few codes from the null for weaker tones,
and the model must carry the level dependence of both parts rather than a
square law.

Earlier records come from designs before this one. Run T1 (tt, extracted
mixer with the first bus order and first driver sizes, -10 dBm only) gave
-5564, -1915 and +1567 uV at codes 0, 32 and 63. Run T0 (schematic mixer,
earlier blocks) gave ratios of 4.24, 1.88 and 4.71. The bench's former 50 ns
windows gave -3984, -1024 and +1845 uV. Without mismatch the final design
gives -2405 and +1964 uV at codes 0 and 63 at tt, -5850 and +4208 uV at
ss_hot and -746 and +773 uV at ff_cold, at -10 dBm (run N).

4.4 Range with the TIA's input capacitor
----------------------------------------

The lines bench was run again after the TIA gained its floating 20 pF input
capacitor (design note N36), at seeds 1 to 4 at ss_cold and ff_cold (run L6).
Seed 2 ran under ``signoff sim`` and seeds 1, 3 and 4 directly with
signoff's header and netlist for the seed, to run more chips side by side.
The capacitor moves the mismatch draws of the Q TIA and the detector by one
device, so a seed is the same chip as in runs LF5 and LS5 in every block up to
the I TIA and another chip in the two blocks after it. The results are
listed below, steps in uV a code and IIP2 in dBm. Room is the null's distance
from the nearer of codes 4 and 59, less the chip's own window disagreement
and the corner's tolerance margin (0.54 code at ss_cold and 2.6 codes at
ff_cold, design note N39).

=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====
Corner   Seed  Step   Null   Model null  Model step  Search  IIP2 at search  IIP2 at 32  Model code  IIP2 at model code  Agreement  Room
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====
ff_cold  1     12.4   21.1   30.8        32.7        21      110.0           71.8        30          73.5                10.9%      14.4
ff_cold  2     14.6   17.4   33.9        32.8        17      98.8            67.4        33          66.8                11.6%      10.7
ff_cold  3     8.6    33.2   34.9        27.0        33      110.1           94.1        34          97.4                18.5%      23.0
ff_cold  4     12.4   22.3   25.3        31.5        22      103.7           72.4        25          83.4                13.7%      15.5
ss_cold  1     29.5   21.9   30.9        80.5        21      86.4            65.0        30          66.9                93.3%      16.4
ss_cold  2     46.9   26.3   33.7        78.7        26      90.1            65.3        33          63.9                155.5%     20.2
ss_cold  3     21.7   34.2   34.4        66.0        34      100.9           80.9        34          100.9               184.3%     22.4
ss_cold  4     38.3   24.6   26.2        73.1        24      86.2            64.5        26          79.0                215.0%     17.9
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====

Every null lies inside codes 4 to 59 by its margins, the nearest by 10.7
codes (ff_cold seed 2). Seed 1's null, at -17.9 at ff_cold and 4.6 at ss_cold
before the capacitor, now lies at 21.1 and 21.9. The rms of the nulls about
mid code is 9.93 codes at ff_cold and 6.61 codes at ss_cold, against the 9
codes of the plan's budget, from four chips each. The sign-only search leaves
98.8 dBm or more at ff_cold and 86.2 dBm or more at ss_cold, against 67.4 to
94.1 and 64.5 to 80.9 dBm at code 32, a mean improvement of 29.2 and 22.0 dB.
At the model's searched code the chain gives 66.8 and 63.9 dBm at the worst
seed, because the model's null lies up to 16.5 and 9.0 codes from the chain's.
At ss_cold the capacitor slows the TIA's DC settling, and the last two windows
still differ by 28 to 82 uV (0.9 to 2.2 codes), so the ss_cold nulls carry
that much more uncertainty than the margin of run G2, which was taken before
the capacitor. Seeds 5 to 8 and the tt and ss_hot lines were not run on this
design (lines_count).

4.5 Range with the TIA's matched loads
--------------------------------------

The lines bench was run again after the TIA's common-mode loads were matched
and its common-mode amplifier raised to 220 uA (design note N42), at seeds 1
to 8 at ss_cold and ff_cold and seeds 1 to 4 at tt and ss_hot (run L7). Some
seeds ran directly with signoff's header and netlist for the seed (records,
section 6.1). The loads' sizes do not change the order of the mismatch draws,
so each seed is the same chip as in run L6 with other load draws scaled to the
new areas. The columns are those of section 4.4: steps in uV a code, IIP2 in
dBm, and Room the null's distance from the nearer of codes 4 and 59 less the
chip's own window disagreement and the corner's tolerance margin (0.12 code at
tt, 0.54 at ss_cold, 2.6 at ff_cold and ss_hot, design note N39).

=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====
Corner   Seed  Step   Null   Model null  Model step  Search  IIP2 at search  IIP2 at 32  Model code  IIP2 at model code  Agreement  Room
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====
tt       1     39.3   27.4   30.8        54.5        27      90.2            70.1        30          75.1                1.5%       23.3
tt       2     53.1   32.2   33.6        54.9        32      94.8            94.8        33          82.2                5.5%       26.6
tt       3     30.6   40.9   34.5        45.9        40      86.3            66.4        34          68.6                5.2%       17.9
tt       4     45.0   28.4   26.0        53.8        28      89.1            70.8        25          71.1                6.2%       24.2
ss_cold  1     30.2   21.5   30.9        80.2        21      90.9            64.4        30          66.2                89.8%      16.1
ss_cold  2     47.6   28.1   33.7        78.3        28      98.8            68.4        33          66.4                148.8%     22.1
ss_cold  3     22.2   38.5   34.4        65.7        38      93.3            71.3        34          74.5                174.5%     18.2
ss_cold  4     38.6   26.8   26.2        72.8        26      83.4            67.5        26          83.4                213.1%     20.2
ss_cold  5     43.0   34.8   33.3        80.0        34      83.9            72.7        33          76.6                200.8%     21.7
ss_cold  6     52.0   30.7   32.8        84.4        30      83.3            77.9        32          77.9                58.1%      25.6
ss_cold  7     34.9   28.1   34.0        78.1        28      100.8           72.0        33          70.0                114.2%     22.5
ss_cold  8     27.9   36.8   30.8        66.2        36      87.5            71.7        30          68.7                321.7%     18.5
ss_hot   1     93.6   28.2   30.8        80.7        28      92.4            64.3        30          70.6                22.3%      21.3
ss_hot   2     134.3  34.2   33.6        81.7        34      85.2            65.6        33          70.8                23.9%      21.9
ss_hot   3     77.5   40.3   34.3        66.4        40      88.9            59.2        34          61.6                29.6%      15.8
ss_hot   4     116.3  29.2   26.3        80.2        29      87.0            65.0        26          63.7                29.5%      22.3
ff_cold  1     12.4   19.9   30.8        32.7        19      92.9            70.8        30          72.4                11.9%      13.2
ff_cold  2     14.7   21.6   33.9        32.8        21      94.4            70.3        33          69.5                10.9%      14.9
ff_cold  3     8.7    41.1   34.9        27.0        41      113.1           76.3        34          78.4                14.9%      15.1
ff_cold  4     12.5   26.5   25.3        31.5        26      98.8            77.2        25          88.8                12.8%      19.7
ff_cold  5     15.1   38.3   33.4        33.5        38      102.6           74.8        33          76.3                11.2%      18.0
ff_cold  6     16.6   28.8   32.6        33.6        28      91.5            79.9        32          79.9                7.8%       22.2
ff_cold  7     12.5   27.5   34.4        31.3        27      98.4            79.5        34          76.3                10.4%      20.8
ff_cold  8     10.1   43.6   30.7        27.5        43      98.8            72.9        30          71.5                17.8%      12.6
=======  ====  =====  =====  ==========  ==========  ======  ==============  ==========  ==========  ==================  =========  =====

Every null of the 24 chips (4 at tt, 8 at ss_cold, 4 at ss_hot, 8 at ff_cold)
lies inside codes 4 to 59 by its margins; the nearest lies 12.6 codes inside
(ff_cold seed 8). The rms of the nulls about mid code is 5.35 codes at tt,
5.40 codes at ss_cold, 5.02 codes at ss_hot, 8.39 codes at ff_cold, against
the 9 codes of the plan's budget. The sign-only search leaves 83.3 dBm or more
on every chip. At the model's searched code the chain gives 61.6 dBm at the
worst chip, because the model's null lies up to 12.8 codes from the chain's
(rx_model). The last two windows differ by 58 to 322% of a step at ss_cold,
7.8 to 17.8% at ff_cold, 22.3 to 29.6% at ss_hot and 1.5 to 6.2% at tt, and
the room above already takes each chip's own disagreement off.

5 Other runs outside CI
=======================

The whole chain at two crossings (``make chain_crossings``, run C, final
design) gives the figures below.

============  ========  ========  ==============  ===============
Crossing      Gain      Power     Step overshoot  Settling to 2%
============  ========  ========  ==============  ===============
ff_hot_low    27.24 dB  18.84 mW  2.9%            100 ns
ss_cold_rlow  27.65 dB  15.32 mW  16.2%           125 ns
============  ========  ========  ==============  ===============

The power limit holds at typical only. At ff, 1.71 V, 85 C with low passives
the chain draws 18.84 mW.

The chain at tt on the schematic mixer (``signoff sim signoff/mikip2.toml
chain --corner tt --schematic``, final design) gives 28.62 dB and 14.25 mW,
against 28.33 dB and 16.83 mW on the extracted mixer (``make chain``, run C).
The static output offsets printed by the chain bench are 15.7 mV at I and
-2.7 mV at Q at tt (run C), from 178 and 25 mV before the mixer's buses were
reordered (design note N19).

The operating points of the loop benches are described in design note N23. At
tt, tia_loops and nf converge by gmin stepping once the detectors are held in
auto-zero and the bias cells start from their running state. The margin of
tia_loops is then 65.8143 deg against 65.8148 deg from the 200 us fallback
transient. In run A the fallback still ran in 11 of the 20 tia_loops mismatch
samples and at ss_hot. In run X it ran in tia_loops at four crossings, in nf
at sf_cold and ss_cold_rlow, and in lnta_loops at sf_cold.

The whole chain was run at the model's P1dB input (run P2, tt). At -18 dBm the
I output is 1125.8 mV and the Q output 1277.5 mV, 1.26 dB (I) and 0.24 dB (Q)
below the linear extension of the -40 dBm outputs (103.3 and 104.3 mV), where
the model gives its 1 dB point (run A, design note N24). Before the model's
TIA took a 4 MHz transient the model gave -14 dBm, where the chain was already
5.0 dB (I) and 3.5 dB (Q) below linear.

loop_steps was run at tt on the final design (``make loop_steps``, run L4). A
50 mV supply step with the LO running moves the LNTA's output common mode by
26.8 mV with 0.09% overshoot, and it settles to 2% in 645 ns. The TIA common
modes move by 24.1 mV with 15.3% overshoot and settle in 650 to 655 ns. All
three settle together, which points to their shared VCM reference rather than
to either loop (VCM itself was not probed). Before the LNTA's
common-mode loop was mended (run L, first LO driver sizes), the same step
moved the LNTA's output common mode from 891 mV to a peak of 1025 mV at
500 ns, and it settled in 1185 ns.

6 Runs
======

6.1 Run list
------------

Every run named in the README, the datasheet, the design review, the design
notes, the calibration logic document, the open items and these records is
listed below with its command, contents, commit and date. Runs A, M and X were made together by
``make test`` through ``.ci/run``. A commit or date that was not recorded is
marked so.

.. list-table::
   :header-rows: 1
   :widths: 5 33 40 11 11

   * - Run
     - Command
     - Contents
     - Commit
     - Date
   * - E8
     - As run E6, with ``git clone -q . ../ci-check`` and
       ``HOME=$(mktemp -d) CI=true /usr/bin/time -f '%U %S' bash .ci/run``
     - The commit that names the runs of the settling figures, no bench
       changed: exit 0 in about 38 minutes by the run folder's file times
       and 236.6 CPU-minutes (14037 s user, 159 s system), the same
       verdicts as run E6 and, where compared, the same figures
       (chain_settling 24.55%, the three LO-stopped rows, nf 8.61 dB at tt
       and 10.79 dB at ss_hot), 170 unit tests passed. The nf run at tt printed the
       magnitude of the LNTA's differential output impedance at 2.44 GHz,
       lnta_rout_ohm = 2026.39.
     - 8254c1d
     - 2026-12-25
   * - R5
     - As run E6, on a clean clone of the commit before this work, right
       after run E7
     - Reference of the machine's speed that day: exit 0 in 2045 s and
       216.8 CPU-minutes (12876 s user, 130 s system), against 185.4 in run
       E5 of the same commit; the same verdicts as run E5.
     - f2b5ea5
     - 2026-12-25
   * - E7
     - As run E6
     - The commit that carries run E6's figures into the documents, no
       bench changed: exit 0 in 2143 s and 235.1 CPU-minutes (13951 s user,
       154 s system), the same verdicts and figures as run E6, 170 unit
       tests passed.
     - 26587ca
     - 2026-12-25
   * - E6
     - ``make test`` through ``.ci/run`` on a clean clone beside the shared
       folder, with an empty HOME, CI=true and only PATH, PDK_ROOT, PDK,
       FLOW_HOME and PYTHON_EXE kept, timed by ``/usr/bin/time`` on a
       machine running nothing else
     - The LNTA with the sense lag and the 180 uA common-mode amplifier
       (design note N45): exit 0 in 2047 s and 221.7 CPU-minutes (13149 s
       user, 151 s system); mikip2 SIGNOFF OPEN with chain_settling
       (24.55%) listed, model_im2 met at 212.49 uV, the new rows met
       (lnta_stability_lo_stopped 61.42 deg at ff_cold, its mismatch row
       65.18 deg, lnta_ripple_lo_stopped 0.28 mV at ss_hot), mixer and
       crossings SIGNOFF PASS, the four planted faults caught, 170 unit
       tests passed.
     - 77ccefe
     - 2026-12-25
   * - F1
     - In a scratch copy of the repository with the mended LNTA:
       ``signoff sim signoff/mikip2.toml BENCH --corner
       tt,ss_cold,ss_hot,ff_cold`` for s11, nf, startup, switches,
       tia_loops, chain, iq and lo_stopped with ``--samples 0``, and for
       lnta_loops with signoff's 20 samples at each corner;
       ``signoff sim signoff/crossings.toml`` for lnta_loops and
       lo_stopped at the seven crossings; lnta_loops and lo_stopped at
       ff_cold with ``--at vdd=1.89 --at temp=85``; im2_check at tt
     - The LNTA with the sense lag and the 180 uA common-mode amplifier
       (design note N45). lnta_loops with the LO running 73.7 (ff_cold) to
       75.2 deg, unity gain 1.5 to 2.9 MHz; LO stopped 61.4 (ff_cold) to
       78.6 deg, 64.1 deg or more at the crossings, 74.2 deg at ff 1.89 V
       85 C, 65.2 to 71.4 deg over the 20 samples at tt and 59.6 deg least
       over the 80 samples at the four corners; lo_stopped ripple 0.04 to
       0.28 mV pp at the four corners and 0.06 to 0.39 mV pp at the
       crossings. gain 28.22 dB (ss_hot), power 17.40 mW at tt, s11
       -8.16 dB (ss_hot), nf 10.79 dB (ss_hot), iq_phase 90.87 deg at tt
       and 91.62 deg (ss_cold), switch_gate_stress 1.90 V (ff_cold),
       startup 6.23 uA (ss_cold), tia_stability 54.5 deg (ff_cold).
       im2_check at tt: chain -1905.13 and +1611.00 uV at codes 0 and 63,
       step 55.81 uV a code, model -1822.57 and +1823.49 uV, errors 82.56
       and 212.49 uV, window agreement 24.28% and 24.55%.
     - f020d32 with the LNTA of the next commit
     - 2026-12-25
   * - S2
     - Scratch copies of the lnta_loops decks of run S1 at the four corners
       with one LNTA variant each, run with signoff's start-up file; for
       some variants the common-mode probe moved to the wires from pcm to
       the current sources' gates (not committed)
     - Margins with the LO running and stopped for a Miller capacitor from
       the sense node to pcm, with and without a series resistor (read at
       both probes), a capacitor on pcm, smaller sense resistors, the
       amplifier at three times its current, extra sinks on its diodes,
       and sense lags of 0.7 to 5 kohm with 1 to 60 pF (design note N45).
     - f020d32 with the variants
     - 2026-12-25
   * - S1
     - ``signoff sim signoff/mikip2.toml lnta_loops --corner
       tt,ss_cold,ss_hot,ff_cold -j 6`` (the ff_cold samples stopped after
       20 minutes), ``signoff sim signoff/crossings.toml lnta_loops`` at the
       seven crossings with ``--samples 0`` (sf_cold stopped after 10
       minutes), and lo_stopped at the four corners and seven crossings
       with ``--samples 0``
     - The LNTA before the mend (design note N45). LO running 70.5 to
       82.3 deg, LO stopped -31.0 deg at tt, -27.7 at ss_cold, -23.3 at
       ss_hot and -34.9 at ff_cold, -15.9 to -33.0 deg at six crossings,
       -27.4 to -33.9 deg over the 20 samples at tt; the ff_cold samples
       and sf_cold fell back to the operating point's transient on the
       oscillating circuit and did not finish. lo_stopped 751, 603, 612 and
       829 mV pp at tt, ss_cold, ss_hot and ff_cold, 480 to 730 mV pp at
       the crossings, 18 to 30 mV pp at the RF pins.
     - f020d32
     - 2026-12-25
   * - E5
     - ``make test`` through ``.ci/run`` on a clean clone beside a read-only
       copy of the shared folder, with an empty HOME and CI=true, timed by
       ``/usr/bin/time -v`` on a machine running nothing else
     - The commit that adds the mixer_current bench and the attribution at
       ff_cold seed 8: exit 0 in 1768 s and 185.4 CPU-minutes; mikip2
       SIGNOFF OPEN with model_im2 (386.61 uV) and chain_settling (3.35%)
       listed, mixer and crossings SIGNOFF PASS, 170 unit tests passed.
     - 2729698
     - 2026-12-24
   * - AF8
     - ``python3 bench/attribution.py`` run directly with signoff's header
       for ff_cold sample 8 (from run L7) and the extracted mixer, code 32
     - Each block's share of the chip's blocker DC at code 32: chip
       -120.8 uV, without mismatch -1.3 uV; Q mixer -115.6, bias 21.2,
       I TIA 16.5, I mixer 10.4, LNTA -1.9, DAC -0.1 uV, unexplained
       -50 uV; windows agree within 1.7 uV (design note N44).
     - ac114b1
     - 2026-12-24
   * - MB
     - ``python3 bench/mixer_current.py`` run directly with signoff's
       headers for tt without mismatch, tt samples 1 to 3, ff_cold samples
       1 and 8, ss_hot sample 3 (run L7) and ss_cold sample 1 (run L6),
       each with the extracted mixer
     - The I mixer's blocker DC current at a held baseband, times the TIA's
       transimpedance, at codes 0 and 63 (design note N44): step and null
       42.9 / 36.2, 43.4 / 28.1, 51.6 / 34.7, 28.3 / 47.1 at tt (no
       mismatch, seeds 1 to 3), 9.2 / 50.5 and 13.1 / 23.5 at ff_cold seeds
       8 and 1, 72.5 / 44.1 at ss_hot seed 3, 45.3 / 15.1 at ss_cold seed 1.
     - the mixer_current deck of the commit after ac114b1
     - 2026-12-24
   * - MT
     - The mixer_current deck run at tt without mismatch at codes 0 and 63
       with and without the blocker, at a step of 10, 5, 4, 3.3, 2.5 and
       1.25 ps (tmax)
     - The change at code 0 at each step: -1360, -1865, -1598, -1539, -1553
       and -1554 uV; at code 63 +1147 and +1136 uV at 2.5 and 1.25 ps
       (design note N44).
     - as run MB
     - 2026-12-24
   * - CD
     - A copy of the chain_blocker deck with zero-volt probes between the I
       mixer and the I TIA in its own copy of rx_top (not committed), run
       with signoff's header for ff_cold sample 8 at codes 0 and 63 with
       and without the blocker
     - Settled changes in the fifth window: I output -439 and +167 uV, I
       mixer's differential current times the TIA's transimpedance -408 and
       +228 uV, common-mode current -1.06 uA, TIA input common mode
       -3.0 mV, RF nodes' common mode +1.5 mV (design note N44).
     - ac114b1
     - 2026-12-24
   * - E4
     - ``make test`` through ``.ci/run`` on a clean clone beside a read-only
       copy of the shared folder, with an empty HOME and CI=true, timed by
       ``/usr/bin/time -v`` on a machine running nothing else
     - The same rows as run E3 on the commit that adds the L7 records; the
       same verdicts (mikip2 SIGNOFF OPEN, 27 of 29 rows, model_im2 and
       chain_settling under their listed rows; mixer and crossings SIGNOFF
       PASS), 166 unit tests passed. 1710 s, 181.1 CPU-minutes.
     - 4039a23
     - 2026-12-24
   * - E3
     - ``make test`` through ``.ci/run`` on a clean clone beside a read-only
       copy of the shared folder, with an empty HOME and CI=true, timed by
       ``/usr/bin/time -v``, beside the L7 lines runs lowered to the least
       scheduling priority
     - Every row of the chain on transistors and of the model at the four
       corners with the TIA's matched loads and 220 uA common-mode
       amplifier (design note N42), the drawn mixer and the short benches at
       the seven crossings. mikip2 SIGNOFF OPEN (27 of 29 rows; model_im2 at
       386.61 uV and chain_settling at 3.35% fail under their listed rows),
       mixer and crossings SIGNOFF PASS, the four planted faults caught, 166
       unit tests passed. Chain at tt without mismatch: -1531.21 and
       +1288.80 uV at codes 0 and 63, step 44.76 uV a code; model -1674.56
       and +1675.41 uV. 2498 s and 231.2 CPU-minutes beside the lines runs.
     - 6f47c7d
     - 2026-12-24
   * - L7
     - ``signoff sim bench/outside_ci.toml lines --corner ss_cold`` and
       ``--corner ff_cold`` with ``--samples 8 -j 1``, ``--corner tt`` and
       ``--corner ss_hot`` with ``--samples 4 -j 1``; ff_cold seeds 2, 6, 7
       and 8, ss_cold seed 8 and ss_hot seeds 1, 3 and 4 run directly with
       signoff's header and netlist for the seed (the corner's header with
       its seed line set), to run more chips side by side: ff_cold seed 2
       after its tone_node run had stopped (design note N43), ff_cold seed 6
       and ss_hot seed 1 after their lanes were stopped early, and the lanes
       stopped when they reached a seed already running directly
     - Each chip's settled line with the TIA's matched loads at the four
       corners (records section 4.5).
     - 597613d, 6f47c7d for the direct runs and the samples started after it
     - 2026-12-24
   * - TO
     - Diagnostic copies of the tone_node run of L7's ff_cold seed 2, kept
       outside the repository: 80 ns with the product over two beats read
       every 10 ns, the operating point with and without the held drivers,
       the same chip with the earlier TIA, and starts set on the TIAs'
       common-mode nodes, also at tt seeds 1 and 2 and ss_cold seed 1
     - Why the tone_node product crept at ff_cold seed 2 and what starts
       the operating point (design note N43).
     - 597613d
     - 2026-12-24
   * - TB3
     - ``signoff sim bench/outside_ci.toml tia_beat --corner tt`` and
       ``--corner ff_cold``, ``--samples 2 -j 2``
     - The I TIA's own share of the blocker DC at 40, 104 and 160 MHz at
       seeds 1 and 2 with the matched loads and the 220 uA common-mode
       amplifier (design note N42).
     - 597613d
     - 2026-12-24
   * - LM
     - In scratch copies of the repository, each with one TIA variant: the
       tia_beat deck cut to the 40 MHz pass under ``signoff sim ...
       --samples 2`` at tt and ff_cold; ``signoff sim signoff/mikip2.toml
       tia_loops`` without mismatch at tt and ff_cold, and with
       ``--samples 8`` at the four locked corners for the variant kept;
       ``nf``, ``lnta_loops``, ``startup`` and ``s11`` with ``--samples 0``
       at the four locked corners in the repository with that variant
     - The 40 MHz share and the TIA's loop margins for common-mode loads at
       18, 36 and 72 um2, with larger fixed loads, and with the
       common-mode amplifier at 110 and 220 uA (design note N42). With the
       variant kept: nf 10.79 dB at ss_hot, lnta_stability 70.5 deg at
       ff_cold, startup 6.23 uA at ss_cold, s11 -8.16 dB at ss_hot,
       tia_stability 54.5 deg without and 50.2 deg with mismatch.
     - 8c85834 with the variants, 597613d
     - 2026-12-24
   * - E2
     - ``make test`` through ``.ci/run`` on a clean clone beside a read-only
       copy of the shared folder, with an empty HOME and CI=true, timed by
       ``/usr/bin/time -v`` on a machine running nothing else
     - Every row of the chain on transistors and of the model at the four
       corners with the TIA's floating input capacitor, the drawn mixer and
       the short benches at the seven crossings. mikip2 SIGNOFF OPEN (27 of
       29 rows; model_im2 and chain_settling fail under their listed rows),
       mixer and crossings SIGNOFF PASS, the four planted faults caught, 166
       unit tests passed. 1575 s, 167.6 CPU-minutes.
     - fc7bbf9
     - 2026-12-24
   * - B
     - ``make test`` through ``.ci/run`` on a clean clone beside a read-only
       copy of the shared lock, with an empty HOME and CI=true: the
       sign-off runs of signoff/mikip2.toml, signoff/mixer.toml and
       signoff/crossings.toml
     - Every row of the chain on transistors and of the model at the four
       corners, the drawn mixer (DRC, LVS, vth_span on the extracted cell)
       and the short benches at the seven crossings. The lock check passed
       and the four planted faults were caught.
     - 8452146
     - 2026-12-23
   * - A
     - ``signoff run signoff/mikip2.toml`` in ``make test``, through
       ``.ci/run`` on a clean clone beside the shared lock, with an empty
       HOME
     - Every row of the chain on transistors and of the model at the four
       corners. The lock check passed, and the three planted faults of this
       configuration (start-up, logic, model) were caught.
     - 3c7837b
     - 2026-12-22
   * - M
     - ``signoff run signoff/mixer.toml`` in the same ``make test``
     - DRC is clean in KLayout and Magic, LVS matches, and vth_span is taken
       on the extracted cell at the four corners. The planted layout fault
       is caught by LVS.
     - 3c7837b
     - 2026-12-22
   * - X
     - ``signoff run signoff/crossings.toml`` in the same ``make test``
     - The short benches at the seven crossings.
     - 3c7837b
     - 2026-12-22
   * - F
     - ``signoff sim`` of the logic and flow benches
     - The calibration logic's bench in Icarus and its flow.
     - not recorded
     - 2026-12-22
   * - S
     - ``signoff sim signoff/mikip2.toml s11 --corner
       tt,ss_cold,ss_hot,ff_cold --samples 0``
     - S11 sweeps at the four corners. They give the s11 and
       lnta_saturation figures of run A to every printed digit.
     - 4b04545
     - 2026-12-22
   * - G
     - ``make model_if`` with the parameter files of run A
     - Model gain over the IF in Icarus. It gives the model gain of run A at
       every corner.
     - not recorded
     - 2026-12-22
   * - P2
     - ``signoff sim signoff/mikip2.toml iq --corner tt --at prf=-18``
     - The iq bench at tt at -18 dBm, the model's P1dB input. ``make
       iq_p1db`` now runs -40, -20 and -18 dBm.
     - not recorded
     - 2026-12-22
   * - C
     - ``make chain_crossings``, and ``make chain`` at tt
     - The whole chain at ff_hot_low and ss_cold_rlow, final design, and
       its tt figures on the extracted mixer.
     - not recorded
     - not recorded
   * - L
     - ``make loop_steps`` at tt
     - Supply step with the LO running, with the LO drivers at their first
       size and the former LNTA common-mode loop (run L4 is the final
       design).
     - not recorded
     - not recorded
   * - T0
     - the trim_step bench at tt
     - Blocker DC change on the schematic mixer with earlier blocks.
     - not recorded
     - not recorded
   * - T1
     - ``make trim_step``
     - Blocker DC change at tt, extracted mixer with the first bus order and
       first driver sizes, -10 dBm only, before the smooth LO and KLU.
     - not recorded
     - not recorded
   * - T2
     - ``make trim_step_seed``
     - Blocker DC change at codes 0, 32 and 63 at -10 and -16 dBm, tt,
       extracted mixer, fixed seeds 1 and 2, final design, before the deck
       took KLU.
     - not recorded
     - 2026-12-22
   * - N
     - ``signoff sim bench/outside_ci.toml trim_step --corner
       tt,ss_hot,ff_cold --samples 0 --at code=0,63``
     - The whole chain without mismatch under the blocker at codes 0 and
       63.
     - not recorded
     - 2026-12-22
   * - K5
     - ``make trim_corners``
     - The trim bench's 20 seeds at ss_cold, ss_hot and ff_cold, after note
       N27 and before trim_dac's settling run, when the model took a typed
       100 ns. Run L3 gives the same figures at tt with either.
     - 26c47b4
     - 2026-12-22
   * - L2
     - ``signoff sim signoff/mikip2.toml code_law --corner
       tt,ss_cold,ss_hot,ff_cold``
     - The model's code law at the four corners after note N27.
     - not recorded
     - 2026-12-22
   * - L3
     - ``signoff sim signoff/mikip2.toml trim --corner tt``
     - The trim bench's 20 seeds at tt, from which ``make model_seeds`` wrote
       the logic bench's seed files. One sample alone takes about 49 s
       (``--samples 2 -j 1``).
     - 3c7837b
     - 2026-12-22
   * - T
     - ``signoff sim signoff/mikip2.toml trim --corner tt --samples 2``
     - The model at the seeds of run T2, before note N27.
     - not recorded
     - not recorded
   * - I2
     - ``make im2_check_corners``
     - The model against the whole chain under the blocker at codes 0 and
       63 at ss_cold, ss_hot and ff_cold.
     - not recorded
     - 2026-12-22
   * - U
     - ``make trim_tone``
     - The trim bench at seeds 1 and 2 with -36 dBm tones.
     - not recorded
     - not recorded
   * - W
     - ``signoff sim bench/outside_ci.toml switch_probe --corner tt
       --samples 2``
     - The I switch thresholds at codes 0 and 63 at seeds 1 and 2.
     - not recorded
     - not recorded
   * - D2
     - copies of the chain_blocker deck, outside the benches
     - At tt and code 32, one run to 2.6 us with the receiver's nodes saved
       and one with the blocker at 2.336 GHz, 104 MHz below the LO (design
       note N28).
     - not recorded
     - not recorded
   * - D3
     - the blocker_node deck of the model, outside the benches
     - The blocker switched on at 900 ns and the run taken to 1225 ns at
       code 0, at tt, ss_hot and ff_cold, to compare the block run's product
       with the chain's own (design note N28).
     - not recorded
     - not recorded
   * - D4
     - run D3's deck
     - At tt at codes 0, 32 and 63 with 1 nF from each well node to ground
       (design note N28).
     - not recorded
     - not recorded
   * - D5
     - a quasi-static commutation model of the RF nodes in Python, outside
       the project
     - Built from the probe's gate waveforms, the switch conductances (swept
       to 1.3 V) and the blocker run's admittance, at the four corners
       (design note N28).
     - not recorded
     - not recorded
   * - D6
     - ``signoff sim signoff/mikip2.toml lnta_loops`` and
       ``signoff sim signoff/crossings.toml lnta_loops``, ``--samples 0``
     - The LNTA's loops with the common-mode sense network varied at tt
       (capacitor 70, 35 and 25 um square, resistors 800, 100, 50 and
       25 um), then the final network at the four corners and the seven
       crossings (design note N30).
     - dc5a419
     - 2026-12-23
   * - D7
     - a copy of the blocker deck outside the benches, blocker on at
       400 ns, thirteen 125 ns windows from 25 ns to 1650 ns
     - The whole chain without mismatch at codes 0 and 63 at the four
       corners, and at tt code 0 with the former common-mode sense network,
       with the LNTA common mode, VG, GP, GN and VB1 averaged over the same
       windows (design notes N30 and N32).
     - dc5a419 and bfb9808
     - 2026-12-23
   * - D8
     - the D7 deck with the blocker off throughout and the LO drivers
       started at their running charge, to 1150 ns
     - The creep of the blocker-off level at code 63 at the four corners
       (design note N31).
     - dc5a419
     - 2026-12-23
   * - D9
     - the D7 deck writing its waveforms at ff_cold and ss_hot, code 63,
       and at ff_cold again with reltol 1e-4
     - The window averages against a least-squares fit of the DC and six
       beat harmonics, and the tolerance's share of the settled figure
       (design note N32).
     - dc5a419
     - 2026-12-23
   * - D10
     - ``model/runs/chain_blocker.sp`` with the LO drivers started at their
       running charge, under ``signoff sim`` at tt, ss_hot and ff_cold,
       codes 0 and 63
     - The settled read with its run without the blocker (design notes
       N31 and N32).
     - dc5a419
     - 2026-12-23
   * - D13
     - ``model/runs/blocker_node.sp`` under ``signoff sim``, with the
       drivers started at 0.265, 0.29 and 0.31 VDD and runs of 30 to 80 ns
     - The blocker product's creep at the four corners and at seeds 1 and
       2 at ss_cold (design note N33).
     - 417fa04
     - 2026-12-23
   * - D12
     - ``model/runs/chain_blocker.sp`` under ``signoff sim`` at tt, codes 0
       and 63
     - The settled read of im2_check's chain, without mismatch.
     - 417fa04
     - 2026-12-23
   * - LT
     - ``make lines``
     - Each chip's settled line at tt, seeds 1 to 8, with code 32 at seeds
       1 and 2, beside the trim bench's model at the same seeds. Its chain
       runs ran one after the other, before they were put side by side
       (0ad2bf4), which changes no figure.
     - 417fa04
     - 2026-12-23
   * - LC
     - ``signoff sim bench/outside_ci.toml lines --corner
       ss_cold,ss_hot,ff_cold --samples 2``
     - The same at ss_cold, ss_hot and ff_cold, seeds 1 and 2. Seeds 3 and
       4, which ``make lines_corners`` runs, were not run.
     - 8452146
     - 2026-12-23
   * - W2
     - the switch probe and chain decks of run LT at seed 1, cut to an
       operating point that prints each I switch finger's threshold
     - The same mismatch draw in both decks (design review, R22).
     - 417fa04
     - 2026-12-23
   * - L4
     - ``make loop_steps`` at tt
     - Supply step with the LO running on the final design.
     - 417fa04
     - 2026-12-23
   * - C
     - clean-clone ``.ci/run`` of 22f8ac4, empty HOME, CI=true
     - 1823 s on 8 cores. mikip2 SIGNOFF FAIL only because the pending row of
       model_im2, now met (59 and 277 uV), was still listed; chain_settling
       3.47% and 2.41% of the chain's step, listed; mixer and crossings
       SIGNOFF PASS; 136 unit tests pass.
     - 22f8ac4
     - 2026-12-23
   * - E
     - clean-clone ``.ci/run`` of 034908f, empty HOME, CI=true
     - 2143 s on 8 cores, exit 0. mikip2 SIGNOFF OPEN with chain_settling
       (3.47% and 2.41% of the chain's step) under its listed row, the spec
       check 1614 s and the faults 87 s; mixer and crossings SIGNOFF PASS;
       150 unit tests pass.
     - 034908f
     - 2026-12-23
   * - D14
     - copies of ``model/runs/chain_blocker.sp`` under ``signoff sim
       build/diag/...`` at tt with ``--at code=0,63 --at blocker=0,1``,
       changing only the time step (10, 5, 2.5 ps, 1/48 of the LO
       period), reltol (1e-4) or the integration (gear)
     - Sensitivity of the blocker change to the simulator's settings. These
       benches named no cells, so signoff ran them on the schematic mixer
       (design note N34); their figures are the schematic chain's, not the
       drawn chain's.
     - cd51e20
     - 2026-12-23
   * - D15
     - the D14 copies at ff_cold and ss_hot, code 63 (codes 0 and 63 at
       5 ps)
     - The same at ff_cold and ss_hot (design note N34).
     - cd51e20
     - 2026-12-23
   * - T5
     - ``make trim_step``
     - The settled change at codes 0 and 63 at -10 and -16 dBm at tt
       without mismatch, at a 5 ps step.
     - ad24b29
     - 2026-12-23
   * - LT5
     - ``make lines``
     - Each chip's settled line at tt, seeds 1 to 8, at a 5 ps step; code
       32 at seeds 1 and 2.
     - ad24b29
     - 2026-12-23
   * - D16
     - ``model/runs/blocker_node.sp`` at 10 and 5 ps through the model's
       block-run launcher, tt, -10 and -16 dBm
     - The blocker product against the time step.
     - cd51e20
     - 2026-12-23
   * - D17
     - a copy of ``model/runs/chain_blocker.sp`` at a 2.5 ps step, run
       through the model's block-run launcher under ``signoff sim`` at tt,
       codes 0 and 63 with and without the blocker, extracted mixer
     - Convergence of the settled change: -1540.6 and +1319.7 uV, a step of
       45.40 uV and a null at code 33.93, against -1545 and +1327 uV, 45.6 uV
       and 33.9 at 5 ps (run T5). The windows agree to 1.61 uV (3.5%). It
       took 1384 s with four transients side by side.
     - a172f0c
     - 2026-12-23
   * - MS
     - ``make mismatch_scope``
     - Four equal devices at seeds 1 and 2, two behind a wrapper that sets
       MC_MM_SWITCH to 0: the wrapped pair carries equal currents (0 ppm
       apart, 5.4e5 and 5.9e5 ppm with the draw passed through), and the
       other two keep their currents to 0 ppm (design note N35).
     - 297e6c8
     - 2026-12-23
   * - AF
     - ``make attribution CORNER=ff_cold`` in a first form that attributed
       seed 1 only; signoff failed its seed-2 run, which read no netlist
     - Each rx_top block's share of seed 1's settled DC change at code 32,
       mismatch taken out one block at a time (design note N35).
     - 4d7eac0
     - 2026-12-23
   * - AT
     - ``make attribution CORNER=tt``
     - Each rx_top block's share of the settled DC change at code 32 at
       seeds 1 and 2 (design note N35).
     - 297e6c8
     - 2026-12-23
   * - LF5
     - ``signoff sim bench/outside_ci.toml lines --corner ff_cold
       --samples 4 -j 1``, the ff_cold part of ``make lines_corners``
     - Each chip's settled line at ff_cold, seeds 1 to 4, at a 5 ps step.
     - a172f0c
     - 2026-12-23
   * - LS5
     - ``signoff sim bench/outside_ci.toml lines --corner ss_cold,ss_hot
       --samples 4 -j 2``, the rest of ``make lines_corners``
     - Each chip's settled line at ss_cold and ss_hot, seeds 1 to 4, at a
       5 ps step.
     - 4d7eac0
     - 2026-12-23
   * - G1, G2
     - ``python3 bench/chain_lines.py margin`` run directly with the header
       and netlist that signoff wrote for seed 1 at ff_cold (G1) and
       ss_cold (G2), because signoff sim draws two or more samples. The
       code-0 pair was stopped and then rerun alone from the same decks to
       free the machine, so the command's own summary did not print. The
       window levels of the four logs were read with
       ``chain_lines.window_changes`` and ``chain_lines.margin_figures``.
     - Codes 0 and 63 with and without the blocker, 16 windows of 125 ns
       to 2 us after the blocker, at reltol 1e-4 and a 5 ps step, on the
       design before the TIA's floating capacitor (design note N39).
     - f3926b9
     - 2026-12-24
   * - AS
     - ``python3 bench/attribution.py`` run directly with signoff's seed-1
       header and netlist at ss_cold, for the same reason
     - Each rx_top block's share of ss_cold seed 1's settled DC change at
       code 32, on the design before the TIA's floating capacitor.
     - f3926b9
     - 2026-12-24
   * - TB1, TB2
     - ``signoff sim bench/outside_ci.toml tia_beat --corner tt`` and
       ``--corner ff_cold``, ``--samples 2``, before (TB1) and after (TB2)
       the floating capacitor
     - The I TIA's own share of the blocker DC at 40, 104 and 160 MHz at
       seeds 1 and 2, drawn against matched. TB1 read 250 to 500 ns after
       the beat starts and TB2 500 to 750 ns (design note N36).
     - TB1 not committed, TB2 422c4ba
     - 2026-12-24
   * - Q
     - Diagnostic decks kept outside the repository: the chain with the
       blocker from 150 to 400 ns, the chip against variants with one
       group's mismatch taken out, read in the same window 192 to 231 ns
       after the blocker, tt seeds 1 and 2 and ff_cold seed 1
     - The Q mixer's path to the I output (design note N37).
     - f3926b9
     - 2026-12-24
   * - K
     - ``signoff sim`` of nf, tia_loops and lnta_loops at the four corners
       (tia_loops at ff_cold with its 20 samples), of tia_loops and nf at
       the seven crossings (signoff/crossings.toml), and of chain at
       ss_hot
     - The rows that the floating capacitor moves. nf 8.62, 8.26, 10.73
       and 6.77 dB at tt, ss_cold, ss_hot and ff_cold, and 7.01 to
       10.56 dB at the crossings. TIA loop 56.47, 54.54, 57.75 and
       54.57 deg (51.36 deg worst of 20 samples at ff_cold), 51.98 to
       58.62 deg at the crossings. LNTA loop 73.24, 82.27, 77.57 and
       70.08 deg. Gain 28.25 dB at ss_hot.
     - 422c4ba
     - 2026-12-24
   * - L6
     - ``signoff sim bench/outside_ci.toml lines --corner ss_cold`` and
       ``--corner ff_cold``, ``--samples 8 -j 1``, stopped after seed 2
       (the runs of seed 2 are used), and ``python3 bench/chain_lines.py``
       run directly with signoff's header and netlist for seeds 1, 3 and 4
     - Each chip's settled line at ss_cold and ff_cold with the TIA's
       floating input capacitor (records section 4.4).
     - 422c4ba
     - 2026-12-24
   * - I6
     - ``python3 model/im2_check.py`` run directly with signoff's tt header
       and netlist without mismatch, after ``signoff sim signoff/mikip2.toml
       im2_check --corner tt`` had passed its 45 minutes on a loaded machine
     - The model's DC change under the blocker against the chain's at codes
       0 and 63 with the TIA's floating input capacitor: chain -1508.15 and
       +1269.40 uV, model -1669.79 and +1670.63 uV, errors 161.6 and
       401.2 uV, window agreement 1.18% and 2.72% (design note N41).
     - 422c4ba
     - 2026-12-24

6.2 CI time
-----------

Run E7, of the commit after it, which changes only documents, the open items
and one make target, took 2143 s and 235.1 CPU-minutes with the same verdicts
and figures, each bench 3 to 15% slower than in run E6. Run E8, two commits
later and again with no bench changed, took 236.6 CPU-minutes. Run R5, of the commit
before the mend (that of run E5), took 2045 s and 216.8 CPU-minutes on the
same day against 185.4 in run E5, so the machine ran about 17% slower than on
the day of run E5. Against run R5 the mend and its benches add 4.9 (E6) to
18.3 (E7) CPU-minutes.

Run E6, of the commit that mends the LNTA for the stopped LO, took 2047 s
(34.1 minutes) on a machine running nothing else and exited 0, with 13149 s
of user and 151 s of system CPU time, 221.7 CPU-minutes, about 111 minutes on
two cores. That is over the 200 CPU-minutes aimed at. The lnta_loops bench
now simulates two copies of the loaded LNTA and takes about 20 s a run
against 7.5 s (31 runs), and the lo_stopped bench about 15 s a corner (11
runs), which together add about 9 CPU-minutes; most of the rest of the rise
over run E5 is the machine's speed that day (run R5). The first 150 ns of the chain bench at tt
took 4% more analysis time with the new LNTA than with the old, at the same
15396 time points (62.7 against 60.2 s, run side by side).

Run E5, of commit 2729698 (the mixer_current bench added outside CI, no
CI bench changed), took 1768 s (29.5 minutes) on a machine running nothing
else and exited 0, with 11005 s of user and 120 s of system CPU time,
185.4 CPU-minutes, about 93 minutes on two cores.

Run E3, of the design with the TIA's matched loads, ran beside the L7 lines
runs, whose simulators were lowered to the least scheduling priority. It took
2498 s (41.6 minutes) and 228.9 CPU-minutes of user and 2.3 of system time,
with the mikip2 rows at 1850 s and the crossings' rows at 467 s. Neither figure
is a measure of CI on a quiet machine, because the lines runs took the cores
whenever CI left one idle and shared the caches throughout. Run E4, of the
same design on a machine running nothing else, took 1710 s (28.5 minutes) and
exited 0, with the mikip2 rows at 1294 s and its faults at 70 s. It used
10755 s of user and 113 s of system CPU time, 181.1 CPU-minutes, about 91
minutes on two cores.

The clean-clone ``.ci/run`` of run E2 took 1575 s (26.2 minutes) on 8 cores
and exited 0, with the mikip2 rows at 1184 s, its faults at 62 s and the
crossings' rows at 266 s. It used 9947 s of user and 106 s of system CPU time,
167.6 CPU-minutes, which would take about 84 minutes on two cores. The machine
ran nothing else. A second clean-clone run of commit f630bb7, which changes only
documents and the wording of one open item after run E2, took 1783 s (29.7
minutes) and 186.7 CPU-minutes with the same verdicts, so the time varies by
minutes between runs and lies close to the aim. No bench was shortened since run E. The earlier runs below
were made beside other runs, and why they took longer was not traced.

The clean-clone ``.ci/run`` of run E took 2143 s (35.7 minutes) on 8 cores and
exited 0, with the mikip2 rows at 1614 s. Run C, of nearly the same code, took
1823 s, and the landed run of a172f0c 1723 s, so the time varies by minutes
between runs.

The ``.ci/run`` of run B took 2018 s (33.6 minutes) on 8 cores and exited 0,
over the 30 minutes aimed at. The mikip2 rows took 1504 s and its faults 78 s,
the crossings' rows 368 s and the mixer's simulations 51 s. The two
im2_check jobs are the longest. Their block runs only started 13 minutes into
the mikip2 run, after the chain, nf, detector, iq, tia_loops, startup, model
and trim benches had started, and their chain runs, with and without the
blocker side by side, took about 15 minutes more. The switches bench, which
now runs 250 ns with the Q mixer, takes about 1.5 to 2.5 minutes a corner alone against under
a minute before. A clean-clone run of commit d819087, where im2_check ran its
two chain transients one after the other, took 2245 s and gave the same
verdicts and figures (its code-63 window agreement read 4.18 against 4.12%).

The runs below are from earlier designs.

The ``.ci/run`` of runs A, M and X took 1229 s (20.5 minutes) on 8 cores and
exited 0. Run A's rows took 926 s and its faults 60 s, run X's rows 183 s and
run M's simulations 49 s. Most of run A is the trim bench's 20 seeds (about
49 s each), the model bench's whole-chain gain run at each corner and the two
whole-chain blocker runs of im2_check (about 8 minutes each), which stand first
among the rows so that they start first.

A second clean-clone run, of commit aad56ca, which changes only documents and
the wording of open items after 3c7837b, took 1260 s, exited 0 and gave the
same verdicts and figures. Earlier clean-clone runs took 1372 s (commit
20fb5f7) and 1411 s (commit 132ea6f) with the first model, and 573 s (commit
526c1af) before the model and the logic.

6.3 Bench times
---------------

The time of one run of each bench on one core of this machine is listed below,
as taken in runs A, M and X with eight runs side by side (least to greatest
over all corners and samples). The trim_step time is from run T1, before the
smooth LO and KLU. The benches changed since are given from this design: the
switches bench takes about 1.5 to 2.5 minutes a corner alone, im2_check about
15 minutes a code in run B (two chain transients of 925 ns side by side), a
trim sample about 7 s more than before, and one lines sample runs four chain
transients of 925 ns side by side (six at the seeds that add code 32).

==========  ===========================================================
Bench       Time a run
==========  ===========================================================
chain       196 to 221 s
iq          152 to 165 s
s11         1 to 4 s
nf          5 to 31 s (31 s where the fallback transient runs)
detector    4 to 8 s a seed
lnta_loops  14 to 58 s (run E6, two copies of the loaded LNTA)
lo_stopped  about 15 s (run F1)
tia_loops   3 to 23 s
startup     under 1 s
switches    35 to 67 s
vth_span    8 to 48 s
model       5 to 9 min a corner, a whole-chain gain run included (run A)
trim        about 49 s a seed (run L3)
code_law    about 40 s (run A)
im2_check   about 8.5 min a code (run A)
logic       about 3 s, 26 parameter sets (run L3 sets)
flow        about 106 s (run F)
trim_step   about 40 min a blocker level
==========  ===========================================================
