.. ===========================================================================
.. design_review.rst : review of the plan and what covers each fault
.. ===========================================================================

======================
mikip2 design review
======================

1 Scope
=======

The plan of mikip2 (its architecture, port list and budgets) was read against
the specification before any block was designed, by reviewers who had no part
in it. They worked concrete cases through it at the worst corners, with real
loads, and reported only faults they could show with a failing case. The plan
was then fixed. A second reading of the plan added R13. Later changes to the
architecture are read the same way. The runs named in each status are listed
in the records, section 6.1.

2 Findings
==========

The table below gives each finding, its severity, the fix taken into the plan
and the bench or run that covers it, with its status at the last recorded run.
A status names the run that produced it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Gain falls below 25 dB when the input resistance drifts to 80 ohm at
       ss_hot or the common-gate current gain is 0.85 rather than 1.
     - breaks gain
     - Rin held to 40 to 60 ohm, Ai budgeted at 0.85, RF 3.3 kohm with
       CF 8 pF, LNTA current from the constant-gm reference whose res_high_po
       resistor matches RF.
     - gain row at every corner; passives-against-transistors crossing.
       Status: Gain met at all four corners with the extracted mixer (28.01 dB worst at ss_hot, run A). The input resistance is 31 to 36 ohm a side, under the plan's 40 ohm, and is listed open (lnta_input_resistance). At the crossings ff_hot_low and ss_cold_rlow the chain gives 27.24 and 27.65 dB (run C); the short benches are met at every crossing (run X).
   * - R2
     - At ss_cold a pfet_01v8 source at 3VDD/4 cannot reach the overdrive it
       needs, so the replica loop rails.
     - breaks the LNTA at ss_cold
     - PMOS common-gate devices and replica as pfet_01v8_lvt with source-tied
       n-wells; every LNTA device 50 mV into saturation.
     - s11, gain and nf rows at ss_cold; saturation margins printed by the
       s11 bench. Status: Met. The lnta_saturation row gives a least margin of 118.8 mV at ss_hot and 158.1 mV at tt (run A), and 65.8 mV at fs_hot among the crossings (run X).
   * - R3
     - Switch gates driven from VDD keep about 80 mV of overdrive at ss_cold,
       so Ron doubles and the window halves.
     - breaks the mixer at ss_cold
     - Gates AC-coupled through MIM capacitors and biased at VG near 0.75 V,
       so the pulse peaks near 2.0 V with every terminal voltage under 1.8 V.
     - Ron and conduction window printed by the chain bench at every corner.
       Status: The switches bench prints every switch's Ron and window on the drawn mixer (R17). Ron is 49.6 ohm at tt and 68.2 ohm at ss_hot (run A), windows 23.57 to 25.70% over corners and crossings (runs A and X).
   * - R4
     - Gate charge of large switches needs 1.2 to 1.5 mA a chain, and the first
       budget did not add up.
     - costs the power reserve
     - Smaller AC-coupled switches, 3.5 mA for four chains, budget re-added to
       8.1 mA.
     - power row at typical. Status: Power 16.83 mW at tt on the extracted mixer, met (run A). The drawn wiring first raised it to 18.58 mW, so the LO drivers' last stages were cut to three quarters (design note N18).
   * - R5
     - The -10 dBm calibration blocker modulates each common-gate device by
       about 94%, so the IM2 trimmed at -10 dBm is not that of the IIP2 test.
     - breaks iip2
     - 1.0 mA a side and under 1 dB of compression under the blocker. The model
       carries the LNTA's large-signal transfer and IIP2 is taken at -30 dBm a
       tone after trimming at -10 dBm.
     - trim_step bench at typical; model and trim rows. Status: trim_step runs at typical and shows the sign change between codes 0 and 63. LNTA compression under the blocker and the model are not built yet.
   * - R6
     - One 300 kHz pole leaves 0.3 to 0.9 mV of 100 MHz residue at the preamp,
       the size of the step to be resolved, and clean bench steps hide it.
     - breaks search and iip2
     - Two low-pass sections near 300 kHz. The detector bench adds a 100 MHz
       tone of 0.21 V pk differential under its steps.
     - detector row at every corner over 20 seeds. Status: Detector row met at every corner over 20 seeds (0 wrong signs in 80 runs) with the 100 MHz tone beneath.
   * - R7
     - A single resistively loaded stage passes a 4 mV comparator offset as
       0.2 mV, so iip2 and the one-code search cannot both hold.
     - breaks iip2, search and detector
     - Two auto-zeroed gain stages and a StrongARM pair of at least 25 um2 for
       at most 50 uV of offset. The trim rows need offset + S <= 0.15 mV and
       S >= 2 offset, with S printed first by the model.
     - detector row with offset_uv; trim and search rows. Status: offset_uv within 2.3 uV of zero over all 80 runs (run A). It leaves out the comparator's own offset divided by the preamp gain of about 186 (about 10 uV estimated). The trim and search rows are not built yet.
   * - R8
     - Small first inverters give 0.57 ps of LO pulse-width mismatch, about
       11 mV of equivalent threshold error, so a model fed DC thresholds trims
       another circuit.
     - breaks the model for iip2 and search
     - Chains sized for at most 0.2 ps of pulse-width mismatch, and each seed's
       effective offsets taken from a short transient of the mixer with its
       chains.
     - trim bench per-seed extraction; trim_step bench. Status: Not covered yet. The chains were sized for about 0.18 ps (hand estimate, not simulated); the per-seed extraction belongs to the trim bench.
   * - R9
     - An .ac analysis sees the LO pins static, so common-mode loops are
       measured with the switches off and a floating TIA input.
     - loop rows measure a circuit that does not exist
     - Common-mode loops measured with the switches conducting, backed by a
       short step with the LO running.
     - lnta_stability and tia_stability rows. Status: The loop benches hold the I mixer's VG at the pulse peak so its switches conduct. All margins met (67.7 deg LNTA, 62.3 deg TIA, worst at ff_cold, run A). The steps with the LO running are R18. The loop benches now start from defined detector and bias states (note N23 of the design notes); the transient fallback still runs in about a third of the tia_loops mismatch samples and at a few crossings (runs A and X), and its margins agree with a converged point to 0.001 deg at tt.
   * - R10
     - A 1 us supply ramp pushes enough displacement current to start a
       constant-gm loop that has no start-up device.
     - startup row passes on a broken block
     - 1 ms supply ramp, iref and the LNTA replica levels read, the start-up
       fault planted against it.
     - startup row; planted start-up fault. Status: Startup row met with a 1 ms ramp (6.2 uA at ss_cold). The planted fault fault_startup removes the start-up device and is caught by the startup row (run A).
   * - R11
     - The CI estimate left out the faults and underpriced the whole-chain
       decks, which may take 7 minutes each.
     - CI can pass its time limit
     - One timed whole-chain run at typical before the bench list was fixed,
       gain and flipped gain read in one run, circuit faults on short rows.
     - bench times recorded in the records, section 6.3. Status: The last clean-clone .ci/run took 1229 s (20.5 minutes) on 8 cores (run A), with the model, trim and im2_check benches; each whole-chain run takes 2.5 to 3.7 minutes on the extracted mixer, and one trim seed about 49 s.
   * - R12
     - Under the blocker the chain's compression scales its static offset and
       the op-amps rectify the 100 MHz residue, a DC change that is not IM2.
     - costs iip2
     - TIA input swing at 100 MHz at most 20 mV pk, LNTA compression under
       1 dB, and a blocker-induced DC term in the model from block runs.
     - trim_step bench; model and trim rows. Status: trim_step shows the whole DC change at typical. The split into IM2 and other blocker-induced DC, and the model's term, are not built yet.
   * - R13
     - The model's IM2 coefficient would come from conduction windows with no
       blocker, which give no DC, and only gain is compared with the
       transistors. A model whose code step is four times too small passes
       iip2 and search while the transistors ship below 60 dBm.
     - breaks iip2
     - trim_step reports the blocker's DC change at codes 0, 32 and 63. The
       model's IM2 term is to be derived from that figure at each corner and
       compared with the transistors at one mismatch seed.
     - trim_step bench; model rows. Status: trim_step prints the DC change at codes 0, 32 and 63 at -10 and -16 dBm; at two fixed seeds at tt it is a straight line in the code, 63.9 and 81.5 uV a code at -10 dBm (run T2). The model that must take its IM2 term from it is not built yet.

3 Review of the built chain
===========================

The landed chain was read as netlists and benches and run at typical, at the
crossing corners and at fixed seeds. The cases below were found that way and
are fixed at their cause. No limit was eased. R19 and R21 to R23 concern the
model and the trim search.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R14
     - trim_step read the blocker's DC change over 50 ns windows, which hold
       5.2 periods of the 104 MHz blocker-to-LO beat. At code 32 a blocker
       6 dB lower gave -532 against -1024 uV, half and not the quarter of
       IM2, so the figure was mostly beat residue.
     - the model's IM2 term would follow a false figure
     - Windows of 125 ns (13 beats, whole LO and blocker periods), the
       blocker held off until the LNTA's common-mode loop has settled
       (900 ns, note N11), the change printed at -10 and -16 dBm with their
       ratio and with the drift of each window.
     - trim_step at tt (runs T0 and T1) and at two fixed seeds.
       Status: Done on the final design at tt on the extracted mixer at fixed seeds 1 and 2 (run T2): -1502, +538 and +2521 uV at codes 0, 32 and 63 for seed 1 at -10 dBm, with level ratios of 4.16 to 5.36 at codes 0 and 63, so the ratio does not fall short of 4; it exceeds it, and the null moves by 2.6 to 3.8 codes between -10 and -16 dBm. The blocker-on windows still move by 400 to 630 uV. Earlier results (runs T0 and T1, earlier designs) are kept in the records, section 4. Without mismatch the final design gives -2405 and +1964 uV at codes 0 and 63 at tt (run N).
   * - R15
     - nf was 12.31 dB at ss_hot and 11.5 to 12.1 dB at every hot crossing.
       The TIA's input noise current rose from 7.5 to 11.5 pA/rtHz hot.
     - breaks nf
     - Wider, lower-density TIA input pair, long low-current keep-alive
       sinks, 10 uA fixed loads, standard-Vt second stage (note N12 and N13).
     - nf row at the four corners (run A) and the crossings (run X).
       Status: Met. nf at most 9.32 dB at the locked corners (ss_hot, run A) and 9.10 dB at the crossings (ff_hot_rhigh, run X).
   * - R16
     - The LNTA's PMOS half left saturation at fast and hot with low supply
       (-40 mV at ff_hot_low, -11 mV at fs_hot).
     - costs gain and linearity where no locked corner looks
     - 0.85 mA a side, wider PMOS devices, PMOS replica reference at
       0.805 VDD (note N14). lnta_saturation is now a row of 50 mV in both
       configurations.
     - lnta_saturation row (runs A and X). Status: Met. Least margin 118.8 mV at the locked corners (ss_hot, run A) and 65.8 mV at the crossings (fs_hot, run X).
   * - R17
     - The I switches conducted for 22.6 to 22.8% of the LO period at the
       slow corners and at ff, 1.71 V, 85 C, so the LNTA saw gaps with no
       switch on.
     - gain, noise folding and IM2
     - VG from a diode-connected switch finger fed from the reference, so it
       tracks the switch threshold, at a density that centres the drawn
       mixer's windows (note N15). A switches bench reads every window and
       Ron at the ports of the drawn mixer, with rows of 23 to 27% and
       110 ohm.
     - switch_window_min, switch_window_max and switch_ron rows (runs A and
       X). Status: Met on the drawn mixer. Windows 23.57 to 24.64% at the locked corners (run A) and 23.94 to 25.70% at the crossings (run X), Ron at most 68.2 ohm. The windows sit below 25% at most corners because the drawn gate wiring and the smooth LO edges take points off (notes N15 and N22). The gate-to-body voltage reached 2.0 V at LO start. With the LO opening over 60 ns it peaks at 1.72 to 1.90 V over corners and crossings, within the kit's 1.95 V (switch_gate_stress row, design note N29).
   * - R18
     - The loop margins were .ac results with the I switches held on, and no
       step with the LO running backed them.
     - a loop that rings with the LO running would pass
     - The chain bench reads the phase flip as a step of the TIA loops
       (overshoot and settling to 2%). The loop_steps bench steps the supply
       by 50 mV with the LO running and reads the LNTA and TIA common modes.
     - chain bench (run A), loop_steps at tt (run L). Status: The phase flip overshoots by 4.2% at tt and by at most 12.2% (ss_cold), and settles to 2% within 175 ns at every locked corner (run A); at the crossings ff_hot_low and ss_cold_rlow it overshoots by 2.9% and 16.2% and settles within 125 ns (run C). The supply step moved the LNTA's output common mode by 135 mV, with no ringing, and it settled in 1185 ns (run L). With the common-mode loop mended (design note N30) it moves by 26.8 mV with 0.09% overshoot and settles in 645 ns, together with both TIA common modes (run L4).
   * - R20
     - Extraction renumbers devices, so the chain bench's @m probes would
       void gain and power, and Magic's kit rules extract no p-well to deep
       n-well diode, so explicit well diodes in the mixer fail LVS.
     - breaks gain, power and lvs once the mixer is drawn
     - The chain bench reads ports only. Per-switch figures come from the
       switches bench, which reads the mixer's ports and its labelled gate
       nets. The well junctions are in mixer_wells, beside each mixer in
       rx_top and in every bench, sized from the drawn wells.
     - lvs of the drawn mixer (run M); gain and power on the extracted mixer
       (run A). Status: Met. LVS matches with the well junctions outside the cell (run M); gain, power, s11, nf and the loop rows are taken on the extracted mixer (run A).
   * - R19
     - A model bench holding the gain run and two or three blocker codes at
       every corner, and a model fault that reruns it, would take 107 to
       147 CPU minutes.
     - CI misses its 30 minute aim, and the model fault has no short row
     - The model bench keeps only the gain run. The blocker check at codes
       0 and 63 is a bench of its own at typical in CI, one job a code, and
       the model fault sits on a short code-law row.
     - model, im2_check and code_law benches (run A).
       Status: The model bench runs the LNTA, switch and TIA block decks and
       one chain gain run a corner. im2_check runs at tt in CI, one job a
       code, and misses its 300 uV bound at code 0 (774 uV, design notes
       N27 and N28); the other corners ran outside CI (run I2). The code_law row takes about 40 s a
       corner, and the planted model fault (trim_dac's output trees
       crossed) is caught by it in CI. The whole .ci/run took 1229 s (run A).
   * - R21
     - At -25 dBm in band the TIA must give about 0.56 V peak differential,
       so a model whose only large-signal element is the LNTA prints a
       P1dB near -10 dBm.
     - stretch row and datasheet wrong by 7 to 17 dB
     - The model's TIA carries its large-signal output transfer, and one
       transistor chain run is made at the model's P1dB input.
     - p1db row (run A), iq at tt at the model's P1dB input (run P2).
       Status: Done. The model's TIA takes its swing from a 4 MHz transient
       of the transistor TIA and gives -18.0 dBm at tt, where the transistor
       chain is 1.26 dB (I) and 0.24 dB (Q) below linear (design note N24).
   * - R22
     - The kit draws mismatch per instance in the order the netlist
       expands, so a mixer-only deck at seed k is another chip than rx_top
       at seed k.
     - the per-seed IM2 check compares two different chips
     - The trim bench's per-seed block runs instantiate rx_top itself, RF
       quiet, in the order of the whole-chain decks, and read ports and
       labelled nets.
     - trim bench. Status: Built. The per-seed switch probe instantiates
       the bias cell, trim_dac, LNTA and I mixer first and in rx_top's order,
       and reads the switches at their ports and labelled gate nets. The
       model's null then lies 1.5 codes from the fixed-seed chain's at seed
       2 and 7.3 codes at seed 1 (runs L3 and T2). At seed 1 the 32 I
       switch fingers' thresholds at the operating point spread over 64 mV
       and differ between the switch probe and the chain deck by one
       offset per body group (0.36, 0.73 and -20.83 mV, set by the two
       decks' operating points),
       the same for every finger of a group to 1 uV, so both decks draw the
       same chip (run W2). The detector's block run is a deck of its own
       and draws other mismatch than rx_top's detector, which is open
       (rx_model).
   * - R23
     - The uniform code step, 47 uV at ff_cold to 297 uV at ss_hot a code,
       is coarse against the seeds' spread of about six codes rms at tt.
     - iip2 margin at ss_hot and the 20 dB improvement stretch row
     - A monotonic non-uniform tap law in trim_dac that keeps codes 0 and
       63 and halves or quarters the step over the central codes, unless
       the model shows iip2 at least 5 dB above its limit without it.
     - trim bench with the analysis printed. Status: Not taken. The model's
       worst IIP2 after trim is 76.7 dBm (ss_cold) to 85.1 dBm (ff_cold) over the
       four corners, 20 seeds each (runs A and K5), at least 16.7 dB
       above the limit, and its residual is at most one code. The mean
       improvement is 11.8 to 16.2 dB against the 20 dB stretch row.
       The model's step is half the chain's at ss_hot (rx_model), which
       would cost about 6 dB at worst.

4 Review of the model and logic stage
=====================================

The landed design was run on a clean clone: the whole chain under the -10 dBm
blocker at codes 0 and 63 at fixed seeds, read over 125 ns windows from 325 to
1450 ns after the blocker, at tt (eight seeds) and at ss_hot and ff_cold (four
seeds), beside the trim bench at the same seeds. The cases below came from
those runs. No limit was eased. The findings on the Q path and the blocker
offsets (R26 to R28, R30 and R33) go with that later work and are not listed
here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R24
     - At tt the I output's DC change under the blocker moved by 160 to
       710 uV between 325 and 1450 ns after the blocker, with a time
       constant near 350 ns, and the step per code fell by about a fifth.
       Every transistor blocker figure was read 30 to 325 ns after the
       blocker, while cal_fsm decides 4 us after it.
     - the model's IM2 term and its check follow figures the chip never
       sees
     - Find the slow node and make it fast. Read every blocker figure
       settled, the last two of several whole-beat windows agreeing within
       2% of the step.
     - chain_blocker (im2_check), trim_step, lines, blocker_node, loop_steps.
       Status: Slow node mended. It was the LNTA's common-mode loop, whose
       sense network put a pole near 40 kHz ahead of the load's 1 MHz pole
       (design note N30). The change now lies within 1.5 uV of its final
       value from 375 ns after the blocker at tt, code 0 (run D7). At ss_hot
       it still moves by 17 to 25 uV between the windows 375 to 500 and 500
       to 625 ns after the blocker, against a step of 107 uV, with a tail of
       about 70 ns (run D10), which is not yet found. The
       settled decks read five windows after the blocker against a run
       without it (note N31) and print their agreement, which the
       chain_settling, trim_step_settling and lines_settling rows hold to
       2% of the step. Whether they meet it is limited by the simulator's
       own error under the beat (note N32, open).
   * - R29
     - Agreement within 2% of the step needed the last window to end 2.1
       to 2.4 us after the blocker, and im2_check with one fixed-seed line
       would then add 55 to 62 CPU-minutes to CI.
     - CI misses its aim
     - Make the slow node faster, else keep the per-seed lines as a
       recorded make target and take CI's settled value from a fit.
     - CI time. Status: The per-seed lines are a make target outside CI
       (``make lines``, ``make lines_corners``). im2_check runs two
       transients of 925 ns a code, the blocker starting at 300 ns, against
       one of 1225 ns before.
   * - R31
     - At ff_cold the settled change at code 0 read -878, -675, -724 and
       -670 uV in windows 375 ns apart (seed 2), a wobble of 50 to 70 uV
       against a step of 11 to 20 uV a code.
     - the detector's decision at ff_cold can be off by several codes
     - Find the ringing node and damp it.
     - settled figures at ff_cold. Status: Open. No node rings. The bias
       nodes stay within 1 uV over the windows while the I output wobbles,
       and the wobble falls from about 45 to 6 uV, and the settled change at
       code 63 moves from 312 to 507 uV, when ngspice's reltol is tightened
       from 1e-3 to 1e-4 (run D9, design note N32). It is the transient's
       own error under the 67 mV beat at the I output.
       The figure also moved with the time step: at tt, code 0, -1432 uV at
       10 ps, -1545 uV at 5 ps and -1541 uV at 2.5 ps (runs B, T5 and D17).
       Every chain blocker deck steps at 5 ps (design note N34). The window
       agreement is 3.5% of the step at both 5 and 2.5 ps, so the remaining
       miss is the chain's own slow settling (chain_settling).
   * - R25
     - Read settled, at tt over seeds 1 to 8 the chain's null lay up to 8
       codes from the model's, and the chain at the model's searched code
       fell to about 62 dBm at the worst seed, while a sign-only search on
       the chain's own line reached 82 dBm or more. At ss_hot the model's
       step was 55 to 75% of the chain's.
     - the iip2 and improvement rows on the model say little about a chip
     - Each chip's settled line on the chain as the reference of the trim,
       recorded by a make target, and the model's IM2 term brought to it.
     - lines bench (``make lines``, ``make lines_corners``). Status: The
       reference stands at tt (run LT, records section 4.2). Over seeds 1
       to 8 the chain's own search leaves 81.0 dBm or more, 24.0 dB above
       code 32 on average, while the chain at the model's searched code
       falls to 62.1 dBm (seed 1, whose chain null lies 12.8 codes from the
       model's). Bringing the model to the lines is open (rx_model).
       At a 5 ps step (run LT5) the chain's own search leaves 81.8 dBm or
       more, 20.1 dB above code 32 on average, and the chain at the model's
       searched code 61.9 dBm at the worst seed.
       At seeds 1 to 4 at the other corners (runs LF5 and LS5) the chain's
       own search leaves 80.2 dBm or more at ss_cold, 82.9 at ss_hot and
       66.7 at ff_cold (seed 1, null outside the range, R32), and the chain
       at the model's searched code 56.5, 62.0 and 58.1 dBm at the worst
       seed.
       With the TIA's matched loads (run L7) the model's null lies up to
       12.8 codes from the chain's over 24 chips. At the worst, ff_cold
       seed 8, the Q mixer's mismatch carries -115.6 of the chip's
       -119.5 uV of mismatch DC at code 32 (run AF8), 11.4 codes at that
       chip's step, and the model's term has no Q part. The mixer_current
       block run follows the chain's step at the four corners and puts the
       nulls 0.7 to 6.9 codes from the chain's on eight chips (run MB,
       design note N44); it is not yet the model's term. R25 stays open.
   * - R32
     - At ff_cold the settled step is 11 to 20 uV a code while the seeds'
       code-independent DC does not shrink with it, so seed 1's null fell
       at code -1.6, outside the range.
     - iip2 at ff_cold for the worst seeds
     - Show every seed's null inside the range at every corner, or widen
       the span or remove the code-independent part at its cause.
     - lines bench, null_inside_codes; attribution bench. Status: At tt
       every null of seeds 1 to 8 lies 18.6 codes or more inside the range
       (run LT5). At ff_cold at a 5 ps step seed 1's null lies at code
       -17.9 and its search ends at code 0 with 66.7 dBm (run LF5). The
       span is held by the bodies' 0.6 V +-0.15 V, so it is not widened.
       The code-independent DC of that seed comes mostly from the I TIA's
       and the Q mixer's mismatch, about 195 uV each at code 32 (run AF,
       design note N35). The I TIA's share was then cut by a floating
       input capacitor (design note N36), and seed 1's null lies at code
       21.1 at ff_cold and 21.9 at ss_cold on that design, every null of
       seeds 1 to 4 at both corners 10.7 codes or more inside codes 4 to 59
       by its margins (run L6). With the TIA's loads matched (design note
       N42) every null of 8 chips at the cold corners and 4 at tt and
       ss_hot lies 12.6 codes or more inside (run L7, R35 and R39).

5 Review of the settled-trim stage
==================================

The landed design was run again at the four corners on more chips, at a 2.5 ps
step and at reltol 1e-4, and on eight chips of another mismatch draw. The cases
below came from those runs. No limit was eased. R36 is covered by the model's
per-seed rows, which follow this stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R34
     - At ff_cold, seed 1, reltol 1e-4 gave a step of 13.30 uV and a null
       at code -20.0 against 13.4 uV and -17.9 at reltol 1e-3, and the
       last two windows at code 63 differed by 37 uV (2.8 codes).
     - ff_cold nulls uncertain by about 2 codes
     - One seed per cold corner at reltol 1e-4, run to 2 us after the
       blocker, decides between settling and the simulator. The lines' range
       check takes the corner's margin off.
     - margin bench (``make margin``), runs G1 and G2. Status: Done. At ss_cold the change
       settles 500 ns after the blocker and the null then reads within
       0.54 code of the lines' figure. At ff_cold the windows scatter by
       about 65 uV with no trend over 2 us and no correlation between the
       codes, the simulator's error, so the null reads -19.0 to -15.3
       against -17.9 (design note N39). The margins, 0.54 and 2.6 codes,
       are taken off by ``make lines_spread``.
   * - R35
     - Over six chips at ff_cold the nulls spread by about 23 codes rms
       about mid code, with nulls at -17.9 and 55.8. At ff_cold seed 1 the I
       TIA carried 195.7 uV and the Q mixer 192.7 uV of the
       code-independent DC.
     - nulls outside the range at ff_cold
     - Cut the I TIA's and the Q mixer's shares at their cause. Budget three
       times the rms spread inside codes 4 to 59.
     - tia_beat bench, lines at four corners. Status: The I TIA's share is cut
       3.6 to 3.9 times by a floating input capacitor (design note N36),
       and the Q mixer's path is recorded (N37). Every null of four chips
       at ss_cold and ff_cold now lies 10.7 codes or more inside codes 4 to
       59 by its margins, and the rms about mid code is 9.93 codes at
       ff_cold and 6.61 at ss_cold (run L6, records section 4.4). With the
       loads matched (design note N42) every null of 8 chips at ss_cold and
       ff_cold and 4 at tt and ss_hot lies 12.6 codes or more inside by
       its margins, and the rms about mid code is 5.35 codes at tt, 5.40
       at ss_cold, 5.02 at ss_hot and 8.39 at ff_cold (run L7, records
       section 4.5), within the budget of 9 codes at every corner.
   * - R36
     - At the model's searched code the chain gave 56.5 dBm (ss_cold, seed
       1) and 58.1 dBm (ff_cold, seed 1).
     - the iip2 row on the model does not describe every chip
     - The model's IM2 term carries each chip's code-independent part and
       the chain's step per corner, after R35's circuit change.
     - per-seed model rows (rx_model). Status: Open. The lines print the
       chain's IIP2 at the model's code for every chip (run L6).
   * - R37
     - A clean-clone ``.ci/run`` took 1880 s and about 238 CPU-minutes; the
       last landing took 2582 s.
     - CI misses its 30 minutes
     - Shorten the longest benches, not the rows.
     - CI time. Status: Met. A clean-clone
       ``.ci/run`` on a machine running nothing else took 1575 s and 167.6
       CPU-minutes (run E2), and with the TIA's matched loads 1710 s and 181.1
       CPU-minutes (run E4). No bench was shortened. Why the earlier runs,
       made beside other work, took longer was not traced.
   * - R38
     - chain_lines.py, attribution.py and mismatch_scope.py ran the
       transistor chain from model/.
     - a reader looking for the model finds the chain's benches
     - Move them and their decks to bench/.
     - tree. Status: Done. bench/ holds them and mismatch_scope.sp, the make
       targets keep their names, and model/ holds the model and its block
       runs.
   * - R39
     - Four chips a corner cannot bound an rms spread about mid code. At
       ff_cold seeds 1 to 4 gave 25.3 codes and seeds 2 to 4 alone 6.1.
     - the range passes or fails by the draw
     - Judge every chip, each null inside codes 4 to 59 less the numerical
       margin, at 8 chips at ss_cold and ff_cold and 4 at tt and ss_hot. The
       rms is printed as a diagnostic.
     - lines_range row, ``make lines_spread``. Status: Met. Eight chips each
       at ss_cold and ff_cold and four each at tt and ss_hot were run on the
       mended design, and every null lies inside codes 4 to 59 by its
       margins, the nearest by 12.6 codes (ff_cold seed 8, run L7).
   * - R40
     - The six ss_cold nulls spread 11.9 codes rms, and ss_cold seed 1's
       code-independent part (842 uV) is above ff_cold seed 1's.
     - the iip2 row at ss_cold
     - Attribute ss_cold seed 1 before choosing what to cut, and budget each
       chip in its own codes.
     - attribution at ss_cold, run AS; lines. Status: Attributed. Of ss_cold seed
       1's 830.2 uV the Q mixer carries 349.5 uV, the I TIA 193.1 uV and
       the LNTA -135.9 uV, and 346.9 uV is left to the blocks not taken
       out alone (design note N40). The I TIA's share was then cut.
   * - R41
     - ff_cold seed 1's null moved 23.6 codes between 10 and 5 ps.
     - the range failure may be numerical
     - Seed 1 at both cold corners at 2.5 ps and at reltol 1e-4.
     - Status: The 2.5 ps runs of this review put the nulls within 0.2 code
       of 5 ps at both cold corners, so the lines stay at 5 ps. The
       tolerance is covered under R34.
   * - R42
     - A lower switch overdrive lands at ss_cold too, re-skewed drivers reach
       Ron 110 ohm at ss_hot, and the Q share cannot be cut by edge
       separation or by Q switch area within the window and power rows.
     - range levers fail other rows
     - Cut the I TIA's share, raise the step only within the window and Ron
       rows, and carry the Q share in the I range until the Q trim.
     - Status: The I TIA's share was cut (design note N36). The overdrive is
       unchanged. The Q share's path is recorded (design note N37, runs Q)
       and stays in the I range.
   * - R43
     - At 40 MHz the TIA's input impedance is 182 against 75 ohm at
       104 MHz, so its share grows about 5.9 times.
     - the per-offset rows of the Q-path work
     - Size the TIA cure for 40 MHz, and rerun nf, tia_loops and lnta_loops.
     - tia_beat bench at 40, 104 and 160 MHz (runs TB1, TB2, TB3). Status: Met. A 20 pF
       floating capacitor across the TIA inputs cuts the share 3.6 to 3.9
       times (design note N36), and nf sets its size (10.73 dB at ss_hot,
       run K). Common-mode loads of four times the area, with the
       common-mode amplifier at 220 uA to keep that loop's margin (design
       note N42), take the 40 MHz share from 175 and 328 uV to 90.5 and
       142.0 uV at tt and ff_cold seed 1, under the 104 MHz share before
       the capacitor (111.4 and 194.6 uV); at 104 MHz it is 22.3 uV or less
       (run TB3). nf, tia_loops and lnta_loops were rerun at the four
       locked corners (run LM) and at the crossings (run E3).
   * - R44
     - LO stopped, switches off: the LNTA's common-mode loop has -31 deg.
     - oscillation
     - Loop stable with switches on and off (note N45).
     - lnta_stability_lo_stopped, lnta_ripple_lo_stopped. Status: Met (run F1).
