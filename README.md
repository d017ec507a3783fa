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

## 2 Results

The drawn mixer is simulated from its extraction (capacitance only) in every bench
of the chain, and the other blocks from their schematics with junction areas and
estimated wire loads. No figure comes from the model, which is not built yet.
signoff's tables say "met on the schematic" for these rows because only the mixer
has a layout. The worst of the four locked corners (tt, ss_cold, ss_hot, ff_cold) is
given, with the typical value beside it.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| gain | >= 25 dB | 27.00 dB (ss_hot) | 27.63 dB | A |
| power | <= 18 mW at tt | | 16.79 mW | A |
| s11 | <= -7 dB | -8.17 dB (ss_hot) | -8.85 dB | A |
| nf | <= 11 dB | 9.32 dB (ss_hot) | 7.65 dB | A |
| detector | 0 wrong signs, 20 seeds | 0 in all 80 runs | 0 | A |
| iq_phase_typ | 85 to 95 deg | | 90.40 deg | A |
| iq_phase | 85 to 95 deg | 90.63 deg (ss_cold) | 90.40 deg | A |
| lnta_stability | >= 45 deg | 67.7 deg (ff_cold) | 68.3 deg | A |
| tia_stability | >= 45 deg | 62.3 deg (ff_cold) | 65.8 deg | A |
| startup | >= 1 uA | 6.23 uA (ss_cold) | 9.99 uA | A |
| vth_span | >= 25 mV each way | 41.4 mV (ff_cold), extracted | 46.8 mV | M |

The project adds rows of its own, with the plan's budgets as limits. They are listed
below from the same runs.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| lnta_saturation | >= 50 mV | 118.8 mV (ss_hot) | 158.1 mV | A |
| switch_window_min | >= 23% | 23.50% (ss_cold) | 24.14% | A |
| switch_window_max | <= 27% | 24.21% (tt) | 24.21% | A |
| switch_ron | <= 110 ohm | 71.7 ohm (ss_hot) | 53.8 ohm | A |
| s11_mismatch, 20 seeds at tt | <= -7 dB | -8.74 dB | | A |
| lnta_stability_mismatch, 20 seeds | >= 45 deg | 67.6 deg | | A |
| tia_stability_mismatch, 20 seeds | >= 45 deg | 63.1 deg | | A |
| startup_mismatch, 20 seeds | >= 1 uA | 8.90 uA | | A |

The detector's offset after auto-zero stays within 2.3 uV of zero over all 80 runs of
run A. The chain bench also reads its phase flip as a step of the TIA loops. The
overshoot is 8.0% at tt and at most 30% (ss_cold, on the Q output, whose step there is
only 45 mV), and every output settles to 2% within 185 ns (run A). The input
resistance of the LNTA, printed by the s11 bench, is 31 to 36 ohm a side (runs A and
X), below the plan's 40 to 60 ohm, while s11 and gain are met.

### 2.1 Crossings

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
| switch_window_min | >= 23% | 23.60% (sf_cold) | 24.72% (ff_hot_low) |
| switch_window_max | <= 27% | 24.80% (ff_hot_low) | 23.68% (sf_cold) |
| switch_ron | <= 110 ohm | 64.4 ohm (sf_hot) | 45.9 ohm (fs_cold) |
| detector, 20 seeds at each crossing | 0 wrong signs | 0 in all 140 runs | |

The detector's offset after auto-zero stays within 3.6 uV of zero over those 140 runs
(run X).

### 2.2 Runs

The runs named in the tables are these:

- A: `signoff run signoff/mikip2.toml` in `make test`, through `.ci/run` on a clean
  clone of commit c9de0bb beside the shared lock, with an empty HOME, on 2026-12-22.
  The lock check passed.
- M: `signoff run signoff/mixer.toml` in the same `make test`. DRC is clean in
  KLayout and Magic, LVS matches, and vth_span is taken on the extracted cell at the
  four corners. The planted layout fault is caught by LVS.
- X: `signoff run signoff/crossings.toml` in the same `make test`.

That `.ci/run` took 1784 s (29.7 minutes) on 8 cores, with run A's rows taking 1167 s.
An earlier clean-clone run of the commit before, with the machine less idle, took
2079 s (34.7 minutes), so the 30 minutes aimed at is met with little margin. The
extracted mixer splits every multi-finger device into its fingers, about 140 devices
more in the chain, and each whole-chain run (chain and iq at four corners) takes about
17 minutes.

### 2.3 Blocker step (trim_step)

The trim_step bench (`make trim_step`, outside CI) runs the whole chain with a
blocker at 2.544 GHz, off from 0 to 900 ns and on after, and prints the change of the
I output's DC between 125 ns windows at 775 to 900 ns and 1100 to 1225 ns. Each window
holds 13 periods of the 104 MHz blocker-to-LO beat and whole LO and blocker periods.
The first figures below (run T1) are from the final blocks but with the LO drivers at
their first size (16 and 64 um in the last stage), on the extracted mixer. That run
stopped at its 60 minute limit before the -16 dBm level.

| Code | DC change at -10 dBm | Blocker-off drift | Blocker-on drift |
|---|---|---|---|
| 0 | -5564 uV | -30 uV | +1481 uV |
| 32 | -1915 uV | -34 uV | +1420 uV |
| 63 | +1567 uV | -32 uV | +1361 uV |

The step per code is 113 uV from code 0 to code 63. The blocker-on windows still move
by about 1.4 mV between 75 to 200 ns and 200 to 325 ns after the blocker starts, by
the same amount at every code, so the change at one code carries a common error of
that order, while the step per code is little affected by it. The change at code
32, against -108 uV on the schematic mixer, is likely to come with the drawn mixer's
static offset of about 180 mV at the I output, which the chain bench shows with both
driver sizes (open item lo_feedthrough_offset). The two have not been separated yet.

An earlier run of the same bench on the schematic mixer, before the noise and
headroom changes (run T0, windows 275 to 400 ns and 600 to 725 ns, blocker at
400 ns), gave both blocker levels. The figures recorded before this stage, from the
bench's former 50 ns windows, were -3984, -1024 and +1845 uV at codes 0, 32 and 63.

| Code | -10 dBm | -16 dBm | Ratio |
|---|---|---|---|
| 0 | -2980 uV | -703 uV | 4.24 |
| 32 | -108 uV | -57 uV | 1.88 |
| 63 | +2677 uV | +569 uV | 4.71 |

At code 32 the change halves with the amplitude, so it is linear residue and not IM2.
With the code-32 figure taken off, codes 0 and 63 both give a ratio of 4.45, so the
code-dependent part is square law and does not fall short of 4 at -10 dBm. The
fixed-seed run of trim_step was stopped before it printed (open item
trim_step_seed).

### 2.4 Other runs outside CI

- loop_steps at tt (`make loop_steps`, run L, with the LO drivers at their first
  size): a 50 mV supply step with the LO running moves the LNTA's output common mode
  from 891 mV to a peak of 1025 mV at 500 ns, with no ringing, and it settles to 2% in
  1185 ns. The TIA common modes overshoot by 14% and settle in 940 ns, following the
  LNTA.
- chain at tt with the schematic mixer (`signoff sim signoff/mikip2.toml chain
  --corner tt --schematic`): 28.57 dB and 15.59 mW, against 27.63 dB and 16.79 mW on
  the extracted mixer.
- The chain at ff_hot_low and at ss_cold_rlow (`make chain_crossings`) was not run:
  the machine's time went to trim_step and the sign-off run.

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
nf, detector, lnta_loops, tia_loops, startup, switches, vth_span). `make layout` draws
the mixer into `build/layout/mixer.gds` with Magic. Outside CI, `make trim_step`,
`make trim_step_seed`, `make loop_steps` and `make chain_crossings` run the longer
records, and `make crossings` the crossing configuration alone. The tests install
pytest into `build/venv`.

The times of one run of each bench at typical on one core of this machine are listed
below. chain, iq and switches are from run A on the extracted mixer, with eight
whole-chain runs side by side, and trim_step from run T1. The short benches were timed
alone at tt on the schematic mixer before this stage and were not timed again.

| Bench | Time |
|---|---|
| chain | about 17 min |
| iq | about 17 min |
| s11 | 4 s |
| nf | 8 s |
| detector | 41 s for 20 seeds |
| lnta_loops | 5 s |
| tia_loops | 4 s |
| startup | 2 s |
| switches | about 2 min |
| vth_span | 16 s |
| trim_step | about 40 min a blocker level |

## 4 Open items

`signoff/pending` lists every part not built and every finding left open: the
real-number model, the calibration logic and its flow, two planted faults, the
datasheet, the fixed-seed trim_step run, the chain at the crossings, the drawn
mixer's static offset, the LNTA's common-mode speed, the switch gate stress at LO
start, the LNTA's input resistance and the loop benches' operating points. `make test` prints it last.

## 5 Documents

- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/mixer_layout.png`: the drawn mixer, from `layout/mixer_layout.tcl`.
