<!-- ======================================================================= -->
<!-- README.md : mikip2 receiver front-end with body-bias IIP2 trim          -->
<!-- ======================================================================= -->

# mikip2

mikip2 is a self-calibrating 2.4 GHz receiver front-end IP in SKY130 1.8 V devices,
for the Bluetooth radio of a connectivity chip that shares its package with an LTE
Band 7 transmitter. A 50 ohm port feeds a complementary common-gate LNTA, two 25%
passive mixers commutate its current into I and Q, and a TIA in each path gives
differential baseband at a 4 MHz low IF. One switching pair of the I mixer sits in
p-wells isolated by deep n-well, and a 6-bit string DAC moves the two bodies of that
pair in opposite directions around 0.6 V. At power-up an IM2 detector and a
successive-approximation search on that code trim the I-path IIP2, which the
specification requires to reach at least 60 dBm.

Every block is a hand-written SPICE subcircuit of kit devices under `spice/`, and
`spice/rx_top.spice` wires them with estimated wire loads. Nothing idealised stands
in the signal path from the RF pins to the TIA outputs.

## 1 Block diagram

```
            RFP/RFN           rfop/rfon                    BBIP/BBIN
 balun ---> lnta ----------+---> mixer I (tuned pair) ---> tia ---+---> I out
            ^  ^           |        ^ VB1 VB2 VMID                |
            |  | IB        |        +------ trim_dac <-- CODE[5:0] |
            |  |           +---> mixer Q (VMID bodies) --> tia --------> Q out
            | VCM                   ^ LO90/LO270                  |
          bias --IB, VCM, VG--> mixers, tias, im2_det             v
                                                      im2_det (2 x RC, 2 auto-zeroed
                                                      stages, StrongARM) --> DET_OUT
```

The blocks are listed below with their files.

| Cell | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | constant-gm reference with start-up, four 10 uA sinks, VCM = VDD/2, VG from a switch replica |
| lnta | `spice/lnta.spice` | cross-coupled complementary common-gate LNTA, replica bias at VDD/4 and 0.805 VDD, common-mode loop |
| mixer | `spice/mixer.spice`, drawn by `layout/mixer_layout.tcl` | nfet_01v8 quad in isolated p-wells, two-stage LO drivers, MIM gate coupling biased at VG |
| mixer_wells | `spice/mixer_wells.spice` | p-well and deep n-well junctions of one drawn mixer, placed beside it |
| tia | `spice/tia.spice` | two-stage Miller op-amp with common-mode feedback, RF 3.3 kohm, CF 8 pF |
| trim_dac | `spice/trim_dac.spice` | 3+3 segmented res_high_po string, complementary outputs VB1, VB2 and VMID |
| im2_det | `spice/im2_det.spice` | two RC sections, two auto-zeroed gain stages, StrongARM comparator with latch |

The calibration logic and the real-number model are SystemVerilog.

| Part | Files | Contents |
|---|---|---|
| cal_fsm | `rtl/cal_fsm.sv`, `flow/` | 32 MHz successive-approximation search of CODE[5:0] from DET_OUT, taken through the stock OpenROAD flow on sky130hd |
| model | `model/*.sv`, `model/*.py`, `model/runs/` | LNTA, mixer, TIA and detector as real-number modules, their parameters from block runs made by the same bench |

## 2 Results

The drawn mixer is simulated from its extraction (capacitance only) in every bench
of the chain, and the other blocks from their schematics with junction areas and
estimated wire loads. The model rows come from the model, trim, code_law and
im2_check benches, which run their own block decks at the corner and sample and, for
model and im2_check, whole-chain transistor runs to compare with. signoff's tables say "met on the schematic" for these rows because only the mixer
has a layout. The worst of the four locked corners (tt, ss_cold, ss_hot, ff_cold) is
given, with the typical value beside it.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| gain | >= 25 dB | 28.01 dB (ss_hot) | 28.33 dB | A |
| power | <= 18 mW at tt | | 16.83 mW | A |
| s11 | <= -7 dB | -8.16 dB (ss_hot) | -8.85 dB | A |
| nf | <= 11 dB | 9.32 dB (ss_hot) | 7.65 dB | A |
| detector | 0 wrong signs, 20 seeds | 0 in all 80 runs | 0 | A |
| iq_phase_typ | 85 to 95 deg | | 90.32 deg | A |
| iq_phase | 85 to 95 deg | 90.51 deg (ss_hot) | 90.32 deg | A |
| lnta_stability | >= 45 deg | 67.7 deg (ff_cold) | 68.3 deg | A |
| tia_stability | >= 45 deg | 62.3 deg (ff_cold) | 65.8 deg | A |
| startup | >= 1 uA | 6.23 uA (ss_cold) | 9.99 uA | A |
| vth_span | >= 25 mV each way | 41.4 mV (ff_cold), extracted | 46.8 mV | M |
| model_agreement | <= 1 dB | 0.56 dB (ss_hot) | 0.39 dB | A |
| iip2, model, 20 seeds at tt | >= 60 dBm | 81.1 dBm | | A |
| search, model, 20 seeds at tt | <= 1 LSB | 1 LSB (12 of 20 seeds) | | A |
| iip2_untrimmed (stretch) | printed | 62.4 to 99.3 dBm | | A |
| iip2_improvement (stretch) | >= 20 dB mean | 11.8 dB, missed | | A |
| p1db (stretch, model) | >= -25 dBm | -21.65 dBm (ss_cold) | -18.0 dBm | A, chain at -18 dBm in run P2 |
| logic | 0 failures | 0 | | A |
| setup_slack | >= 0 ns | 21.753 ns (slow library) | | A |
| hold_slack | >= 0 ns | 0.295 ns (fast library) | | A |
| route | 0 violations | 0 | | A |

The project adds rows of its own, with the plan's budgets as limits. They are listed
below from the same runs.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| lnta_saturation | >= 50 mV | 118.8 mV (ss_hot) | 158.1 mV | A |
| switch_window_min | >= 23% | 23.57% (ss_cold) | 24.60% | A |
| switch_window_max | <= 27% | 24.64% (tt) | 24.64% | A |
| switch_ron | <= 110 ohm | 68.2 ohm (ss_hot) | 49.6 ohm | A |
| s11_mismatch, 20 seeds at tt | <= -7 dB | -8.74 dB | | A |
| lnta_stability_mismatch, 20 seeds | >= 45 deg | 67.6 deg | | A |
| tia_stability_mismatch, 20 seeds | >= 45 deg | 63.1 deg | | A |
| startup_mismatch, 20 seeds | >= 1 uA | 8.90 uA | | A |
| code_step, model | >= 10 uV a code | 31.4 uV (ff_cold) | 51.8 uV | A |
| model_im2, codes 0 and 63 at tt | <= 300 uV | 774 uV at code 0, missed | 332 uV at code 63 | A |

The detector's offset after auto-zero stays within 2.3 uV of zero over all 80 runs of
run A. The chain bench also reads its phase flip as a step of the TIA loops. The
overshoot is 4.2% at tt and at most 12.2% (ss_cold, on the Q output, whose step there
is 82 mV), and every output settles to 2% within 175 ns (run A). The static output
offsets, printed by the same bench, are 15.7 mV at I and -2.7 mV at Q at tt and at most
17.3 mV (I, ss_hot) and -4.7 mV (Q, ss_cold). The input resistance of the LNTA, printed
by the s11 bench, is 31 to 36 ohm a side (runs A and X), below the plan's 40 to
60 ohm, while s11 and gain are met.

### 2.1 Model and trim

The model's gain path follows the transistor chain within 0.56 dB at every corner
(run A). Its TIA carries the large-signal transfer of a 4 MHz transient of the
transistor TIA, and at the model's tt P1dB input of -18 dBm the transistor chain is
1.26 dB (I) and 0.24 dB (Q) below linear (run P2, design note N24). Its IM2 term
reads each I switch's threshold at codes 0 and 63, the curvature of each gate's edges
at the thresholds with the LO running, and the product of the blocker's current and
voltage at the mixer's RF pins (design notes N25 to N28). Those are block runs of
each sample, in the order of rx_top so that a seed draws the same mismatch in the I
mixer as the whole-chain decks, and every deck with the LO running starts its
coupling capacitors at their running charge (note N27). trim_dac's settling comes
from a code step into the mixer wells (49 ns at tt). cal_fsm then searches around the
model in Icarus, and the searched code is compared with an exhaustive sweep of the
model's DC over the 64 codes. IIP2 is taken for two tones of -30 dBm each, from the
model's product at that level, and referred to the input through the in-band gain at
4 MHz. With the tones 6 dB lower, at -36 dBm each, the IIP2 of seeds 1 and 2 moves
from 82.39 and 85.01 dBm (run A) to 82.43 and 85.04 dBm (`make trim_tone`, run U),
under the 0.5 dB allowed.

The locked rows draw their 20 seeds at the typical corner. The trim bench at the
other three corners, 20 seeds each, ran outside CI (run K5).

| Corner | iip2, worst of 20 | iip2 before trim | Improvement, mean | Search misses of 1 LSB | Run |
|---|---|---|---|---|---|
| tt | 81.1 dBm | 62.4 to 99.3 dBm | 11.8 dB | 12 of 20 | A |
| ss_cold | 76.7 dBm | 58.4 to 90.2 dBm | 13.7 dB | 12 of 20 | K5 |
| ss_hot | 78.6 dBm | 59.9 to 94.1 dBm | 16.2 dB | 9 of 20 | K5 |
| ff_cold | 85.1 dBm | 65.0 to 108.6 dBm | 14.3 dB | 9 of 20 | K5 |

The search lands on the last code below the model's null, so it is one code from the
best code whenever the null lies in the upper half of a code. The improvement misses
the 20 dB stretch row because the seeds' untrimmed IIP2 at mid code is often already
high and the searched code can leave up to one step. The logic bench searches the
same 20 seeds' parameter files (`tests/cases/model_seeds`, written by `make
model_seeds` from run L3) and agrees with the trim bench's codes.

The non-uniform tap law for trim_dac (review item R23) was not taken. The model puts
the worst IIP2 after trim 16.7 dB or more above the 60 dBm limit at every corner,
more than the 5 dB that would call for it, and its worst residual is one code step.
That analysis leans on the model, whose IM2 step is a quarter under the chain's at
tt and half of it at ss_hot (below). A step twice the model's would lower the worst
IIP2 by about 6 dB, still above 70 dBm.

The model's IM2 term is checked against the whole transistor chain under the
-10 dBm blocker at codes 0 and 63 without mismatch (im2_check in run A at tt, run I2
at the other corners, whose chain figures are unchanged since). At tt the step per
code is 51.8 uV against the chain's 69.3 uV, and the DC changes are -1631 and
+1632 uV against -2405 and +1964 uV, so the model_im2 row misses by 774 uV at code 0
against its 300 uV limit. The chain also carries a DC change of about -190 uV that
does not depend on the code, which the model leaves out. Before note N27 the model
gave 75.2 uV a code at tt and missed by 404 uV, but its block runs then read the
blocker's product while VG was still pumped down at LO start. The blocker deck run
as the chain runs gives the chain's DC change to 0.5% and a product within 3% of the
block run (run D3), so the remaining gap is in the IM2 coefficient (note N28).

| Corner | Model step | Chain step | Model DC at 0 and 63 | Chain DC at 0 and 63 | Runs |
|---|---|---|---|---|---|
| tt | 51.8 uV | 69.3 uV | -1631, +1632 uV | -2405, +1964 uV | A |
| ss_cold | 84.5 uV | 106.1 uV | -2662, +2663 uV | -4021, +2657 uV | A (code_law), I2 |
| ss_hot | 77.4 uV | 159.7 uV | -2436, +2437 uV | -5850, +4208 uV | A (code_law), I2 |
| ff_cold | 31.4 uV | 24.1 uV | -989, +989 uV | -746, +773 uV | A (code_law), I2 |

At fixed seeds 1 and 2 at tt the model gives 54.9 and 53.5 uV a code with nulls at
codes 30.8 and 33.6 (run L3), against the fixed-seed chain's 63.9 and 81.5 uV with
nulls at 23.5 and 35.1 (run T2). Seed 2's null agrees within 1.5 codes, and seed 1's
does not. The I switch thresholds alone balance at codes 30.8 and 33.7 at those seeds
(run W), so the chain's seed-1 null is set by something the model does not carry.
These misses are open (model_im2, rx_model in `signoff/pending`).

### 2.2 Crossings

The short benches also run at the crossings of the specification's ranges, all at
1.71 V: ff at 85 C with low and with high passives, ss at -40 C with low passives, and
sf and fs at -40 C and 85 C with typical passives. Every row of
`signoff/crossings.toml` is met (run X). The worst crossing of each row is given
below.

| Row | Limit | Worst (crossing) | Best (crossing) |
|---|---|---|---|
| s11 | <= -7 dB | -8.11 dB (fs_hot) | -9.81 dB (sf_cold) |
| nf | <= 11 dB | 9.10 dB (ff_hot_rhigh) | 6.40 dB (ss_cold_rlow) |
| lnta_saturation | >= 50 mV | 65.8 mV (fs_hot) | 207.2 mV (sf_cold) |
| lnta_stability | >= 45 deg | 68.9 deg (fs_cold) | 75.3 deg (sf_cold) |
| tia_stability | >= 45 deg | 61.0 deg (ss_cold_rlow) | 66.5 deg (ff_hot_rhigh) |
| startup | >= 1 uA | 7.12 uA (sf_cold) | 14.8 uA (ff_hot_low) |
| vth_span, schematic | >= 25 mV | 40.3 mV (ff_hot_rhigh) | 48.8 mV (ss_cold_rlow) |
| switch_window_min | >= 23% | 23.94% (sf_cold) | 25.67% (ff_hot_low) |
| switch_window_max | <= 27% | 25.70% (ff_hot_low) | 23.97% (sf_cold) |
| switch_ron | <= 110 ohm | 59.4 ohm (sf_hot) | 42.2 ohm (fs_cold) |
| detector, 20 seeds at each crossing | 0 wrong signs | 0 in all 140 runs | |

The detector's offset after auto-zero stays within 3.6 uV of zero over those 140 runs
(run X).

### 2.3 Runs

The runs named in the tables are these:

- A: `signoff run signoff/mikip2.toml` in `make test`, through `.ci/run` on a clean
  clone of commit 3c7837b beside the shared lock, with an empty HOME, on 2026-12-22.
  The lock check passed, and the three planted faults of this configuration
  (start-up, logic, model) were caught.
- M: `signoff run signoff/mixer.toml` in the same `make test`. DRC is clean in
  KLayout and Magic, LVS matches, and vth_span is taken on the extracted cell at the
  four corners. The planted layout fault is caught by LVS.
- X: `signoff run signoff/crossings.toml` in the same `make test`.
- K5: `make trim_corners`, the trim bench's 20 seeds at ss_cold, ss_hot and ff_cold,
  on commit 26c47b4 (after note N27, before trim_dac's settling run, when the model
  took a typed 100 ns; run L3 gives the same figures at tt with either).
- L2: `signoff sim signoff/mikip2.toml code_law --corner tt,ss_cold,ss_hot,ff_cold`,
  the model's code law after note N27.
- L3: `signoff sim signoff/mikip2.toml trim --corner tt`, the 20 seeds at tt on
  commit 3c7837b, from which `make model_seeds` wrote the logic bench's seed files.
  One sample alone takes about 49 s (`--samples 2 -j 1`).
- D3: the blocker_node deck of the model with the blocker switched on at 900 ns and
  the run taken to 1225 ns at code 0, at tt, ss_hot and ff_cold, outside the benches,
  to compare the block run's product with the chain's own (note N28).
- D2: copies of the chain_blocker deck outside the benches at tt and code 32: one run
  to 2.6 us with the receiver's nodes saved, and one with the blocker at 2.336 GHz,
  104 MHz below the LO (note N28).
- D4: run D3's deck at tt at codes 0, 32 and 63 with 1 nF from each well node to
  ground (note N28).
- D5: a quasi-static commutation model of the RF nodes in Python, outside the
  project, from the probe's gate waveforms and switch conductances (swept to 1.3 V)
  and the blocker run's admittance, at the four corners (note N28).
- P2: `signoff sim signoff/mikip2.toml iq --corner tt --at prf=-18`, the chain at the
  model's P1dB input; `make iq_p1db` now runs -40, -20 and -18 dBm.
- I2: `make im2_check_corners`, the model against the whole chain under the blocker
  at codes 0 and 63 at ss_cold, ss_hot and ff_cold.
- N: `signoff sim bench/outside_ci.toml trim_step --corner tt,ss_hot,ff_cold
  --samples 0 --at code=0,63`, the whole chain without mismatch under the blocker.
- U: `make trim_tone`, the trim bench at seeds 1 and 2 with -36 dBm tones.
- W: `signoff sim bench/outside_ci.toml switch_probe --corner tt --samples 2`, the
  I switch thresholds at codes 0 and 63 at seeds 1 and 2.

That `.ci/run` took 1229 s (20.5 minutes) on 8 cores and exited 0: run A's rows took
926 s and its faults 60 s, run X's rows 183 s and run M's simulations 49 s. Most of
run A is the trim bench's 20 seeds (about 49 s each), the model bench's whole-chain
gain run at each corner and the two whole-chain blocker runs of im2_check (about
8 minutes each), which stand first among the rows so that they start first. A second
clean-clone run, of commit aad56ca, which changes only documents and the wording of
open items after 3c7837b, took 1260 s, exited 0 and gave the same verdicts and
figures. Earlier clean-clone runs took 1372 s (commit 20fb5f7) and 1411 s (commit 132ea6f) with the
first model, and 573 s (commit 526c1af) before the model and the logic.

### 2.4 Blocker step (trim_step)

The trim_step bench (outside CI) runs the whole chain with a blocker at 2.544 GHz,
off from 0 to 900 ns and on after, and prints the change of the I output's DC
between 125 ns windows at 775 to 900 ns and 1100 to 1225 ns, at -10 and at -16 dBm.
Each window holds 13 periods of the 104 MHz blocker-to-LO beat and whole LO and
blocker periods. Run T2 (`make trim_step_seed`, on 2026-12-22) is the final design
at tt on the extracted mixer, at the fixed-seed mismatch samples 1 and 2. It ran
before the deck took KLU, which gave the chain's figures to 7 digits.

| Sample | Code | -10 dBm | -16 dBm | Ratio | Blocker-on drift at -10 dBm |
|---|---|---|---|---|---|
| 1 | 0 | -1502 uV | -361 uV | 4.16 | +628 uV |
| 1 | 32 | +538 uV | +60 uV | 8.96 | +568 uV |
| 1 | 63 | +2521 uV | +471 uV | 5.36 | +508 uV |
| 2 | 0 | -2858 uV | -665 uV | 4.30 | +506 uV |
| 2 | 32 | -252 uV | -102 uV | 2.48 | +456 uV |
| 2 | 63 | +2275 uV | +446 uV | 5.10 | +406 uV |

The change is a straight line in the code: at both levels and both samples the
code-32 figure lies within 5 uV of the line through codes 0 and 63. At -10 dBm the
step is 63.9 uV a code (sample 1) and 81.5 uV a code (sample 2), and the line
crosses zero at codes 23.5 and 35.1. At -16 dBm the steps are 13.2 and 17.6 uV a
code and the zero moves to codes 27.3 and 37.7.

The ratio of the two levels does not fall short of 4 at codes 0 and 63. It is 4.16
to 5.36, and the slope per code scales by 4.84 and 4.63 between the levels. The
code-independent part grows faster than the square law, so the zero moves by 2.6 to
3.8 codes between -10 and -16 dBm. The blocker-on windows still move by 400 to
630 uV between 75 to 200 ns and 200 to 325 ns after the blocker starts, at every
code, so part of the excess may be chain that has not settled under the blocker;
the runs do not separate the two. The code found at -10 dBm is therefore a few
codes from the null for weaker tones, and the model must carry the level
dependence of both parts rather than a square law.

Earlier records, from designs before this one: run T1 (tt, extracted mixer with the
first bus order and first driver sizes, -10 dBm only) gave -5564, -1915 and
+1567 uV at codes 0, 32 and 63. Run T0 (schematic mixer, earlier blocks) gave
ratios of 4.24, 1.88 and 4.71. The bench's former 50 ns windows gave -3984, -1024
and +1845 uV. Without mismatch the final design gives -2405 and +1964 uV at codes 0
and 63 at tt, -5850 and +4208 uV at ss_hot and -746 and +773 uV at ff_cold, at
-10 dBm (run N).

### 2.5 Other runs outside CI

- Chain at the crossings (`make chain_crossings`, run C, final design):

  | Crossing | Gain | Power | Step overshoot | Settling to 2% |
  |---|---|---|---|---|
  | ff_hot_low | 27.24 dB | 18.84 mW | 2.9% | 100 ns |
  | ss_cold_rlow | 27.65 dB | 15.32 mW | 16.2% | 125 ns |

  The power limit holds at typical only; at ff, 1.71 V, 85 C with low passives the
  chain draws 18.84 mW.
- Chain at tt on the schematic mixer (`signoff sim signoff/mikip2.toml chain
  --corner tt --schematic`, final design): 28.62 dB and 14.25 mW, against 28.33 dB
  and 16.83 mW on the extracted mixer (`make chain`, run C).
- Static output offsets, printed by the chain bench: 15.7 mV at I and -2.7 mV at Q
  at tt (run C), from 178 and 25 mV before the mixer's buses were reordered (note
  N19 of the design notes).
- Operating points of the loop benches (note N23): at tt, tia_loops and nf converge
  by gmin stepping once the detectors are held in auto-zero and the bias cells
  start from their running state, and tia_loops' margin is then 65.8143 deg against
  65.8148 deg from the 200 us fallback transient. In run A the fallback still ran in
  11 of the 20 tia_loops mismatch samples and at ss_hot; in run X in tia_loops at
  four crossings, nf at sf_cold and ss_cold_rlow, and lnta_loops at sf_cold.
- Whole chain at the model's P1dB input (run P2, tt): the I output is 1125.8 mV and
  the Q output 1277.5 mV at -18 dBm, 1.26 dB (I) and 0.24 dB (Q) below the linear
  extension of the -40 dBm outputs (103.3 and 104.3 mV), where the model gives its
  1 dB point (run A, design note N24). Before the model's TIA took a 4 MHz transient
  the model gave -14 dBm, where the chain was already 5.0 dB (I) and 3.5 dB (Q)
  below linear.
- loop_steps at tt (`make loop_steps`, run L, with the LO drivers at their first
  size, not run again since): a 50 mV supply step with the LO running moves the
  LNTA's output common mode from 891 mV to a peak of 1025 mV at 500 ns, with no
  ringing, and it settles to 2% in 1185 ns. The TIA common modes overshoot by 14%
  and settle in 940 ns, following the LNTA.

## 3 Running it

The project needs `signoff`, the sign-off command of this machine (`signoff help`),
ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of
open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make iq      # main job: the whole chain downconverts a 2.444 GHz tone, typical corner
make test    # unit tests, the three sign-off runs, then the open items
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: chain, iq, s11,
nf, detector, lnta_loops, tia_loops, startup, switches, model, vth_span), and
`make logic` and `make flow` run the calibration logic's bench and its flow. `make
model_seeds TRIM_RUN=<run>/spec/trim` copies the 20 tt parameter files of a trim run into
`tests/cases/model_seeds`, where the logic bench searches them as well as the hand-made sets. `make layout` draws
the mixer into `build/layout/mixer.gds` with Magic. Outside CI, `make trim_step`,
`make trim_step_seed`, `make loop_steps` and `make chain_crossings` run the longer
records, and `make crossings` the crossing configuration alone. The tests install
pytest into `build/venv`.

The time of one run of each bench on one core of this machine is listed below, as
taken in runs A, M and X with eight runs side by side (least to greatest over all
corners and samples), except trim_step, from run T1 before the smooth LO and KLU.

| Bench | Time a run |
|---|---|
| chain | 196 to 221 s |
| iq | 152 to 165 s |
| s11 | 1 to 4 s |
| nf | 5 to 31 s (31 s where the fallback transient runs) |
| detector | 4 to 8 s a seed |
| lnta_loops | 3 to 19 s |
| tia_loops | 3 to 23 s |
| startup | under 1 s |
| switches | 35 to 67 s |
| vth_span | 8 to 48 s |
| model | 5 to 9 min a corner, a whole-chain gain run included (run A) |
| trim | about 49 s a seed (run L3) |
| code_law | about 40 s (run A) |
| im2_check | about 8.5 min a code (run A) |
| logic | about 3 s, 26 parameter sets (run L3 sets) |
| flow | about 106 s (run F) |
| trim_step | about 40 min a blocker level |

## 4 Open items

`signoff/pending` lists every row not met and every finding left open: the model's
IM2 term, which misses the model_im2 row at tt and does not follow the chain at
ss_hot or seed 1, the detector's block run drawn apart from rx_top, the trim sample's
time, the LNTA's common-mode speed, the switch gate stress at LO start and the LNTA's
input resistance. `make test` prints it last.

## 5 Documents

- `doc/datasheet.rst`: the datasheet, with its plots under `doc/plots/` drawn by
  `doc/plots/make_plots.py` (`make model_if` and `make plots`). `make plots` takes `S11_RUN`,
  `CORNERS_RUN`, `CROSSINGS_RUN` and `IM2_RUN` (the `make im2_check_corners` run), and
  `CODE_LAW_RUN`, which defaults to `CORNERS_RUN`.
- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/mixer_layout.png`: the drawn mixer, from `layout/mixer_layout.tcl`.
- `doc/cal_fsm.rst`: the calibration logic, its ports, registers and timing.
