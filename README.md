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
| tia | `spice/tia.spice` | two-stage Miller op-amp with common-mode feedback, RF 3.3 kohm, CF 8 pF, 20 pF across its inputs against the blocker's beat |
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
model and im2_check, whole-chain transistor runs to compare with. The chain rows of
the trim come from each chip's settled blocker line on the whole transistor chain
(the lines bench), which is the reference of the trim. They gate nothing and are
printed beside the model's. They were taken before the LNTA's common-mode loop was
mended for the stopped LO (design note N45), which moved the chain's blocker DC at
tt by about 25% (runs E3 and E6), and are not rerun yet. signoff's tables
say "met on the schematic" for these rows because only the mixer has a layout.

The results are listed below. The specification's rows come first, and the project's
own rows follow from lnta_saturation on, with the plan's budgets as their limits.
The worst of the four locked corners (tt, ss_cold, ss_hot, ff_cold) is given, with
the typical value beside it.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| gain | >= 25 dB | 28.22 dB (ss_hot) | 28.36 dB | E6 |
| power | <= 18 mW at tt | | 17.40 mW | E6 |
| s11 | <= -7 dB | -8.16 dB (ss_hot) | -8.85 dB | E6 |
| nf | <= 11 dB | 10.79 dB (ss_hot) | 8.61 dB | E6 |
| detector | 0 wrong signs, 20 seeds | 0 in all 80 runs | 0 | E6 |
| iq_phase_typ | 85 to 95 deg | | 90.87 deg | E6 |
| iq_phase | 85 to 95 deg | 91.62 deg (ss_cold) | 90.87 deg | E6 |
| lnta_stability | >= 45 deg | 73.75 deg (ff_cold) | 74.56 deg | E6 |
| lnta_stability_lo_stopped | >= 45 deg | 61.42 deg (ff_cold) | 67.70 deg | E6 |
| lnta_ripple_lo_stopped | <= 1 mV | 0.28 mV (ss_hot) | 0.09 mV | E6 |
| tia_stability | >= 45 deg | 54.50 deg (ff_cold) | 56.42 deg | E6 |
| startup | >= 1 uA | 6.23 uA (ss_cold) | 9.99 uA | E6 |
| vth_span | >= 25 mV each way | 41.4 mV (ff_cold), extracted | 46.8 mV | E6 |
| model_agreement | <= 1 dB | 0.50 dB (ss_hot) | 0.42 dB | E6 |
| iip2, model, 20 seeds at tt | >= 60 dBm | 80.5 dBm | | E6 |
| iip2, chain, sign-only search on each chip's line, 8 seeds at tt | printed | 81.8 dBm (seed 2) | | LT5 |
| iip2, chain at the model's searched code, 8 seeds at tt | printed | 61.9 dBm (seed 1) | | LT5 |
| search, model, 20 seeds at tt | <= 1 LSB | 1 LSB | | E6 |
| iip2_untrimmed (stretch) | printed | 60.0 to 118.1 dBm | | E6 |
| iip2 at code 32, chain, 8 seeds at tt | printed | 60.5 to 85.6 dBm | | LT5 |
| iip2_improvement (stretch) | >= 20 dB mean | 17.5 dB, missed | | E6 |
| iip2 improvement, chain, 8 seeds at tt | printed | 20.1 dB mean | | LT5 |
| iip2, chain, sign-only search, 4 seeds at ss_cold, ss_hot, ff_cold | printed | 66.7 dBm (ff_cold seed 1, null at code -17.9) | | LF5, LS5 |
| iip2 at code 32, chain, 4 seeds at those corners | printed | 55.8 to 86.1 dBm | | LF5, LS5 |
| iip2 improvement, chain, 4 seeds at those corners | printed | 15.6 dB mean (ff_cold), 17.5 (ss_cold), 23.4 (ss_hot) | | LF5, LS5 |
| iip2, chain, sign-only search, TIA matched loads, 8 seeds at ss_cold and ff_cold, 4 at tt and ss_hot | printed | 83.3 dBm (ss_cold seed 6) | | L7 |
| null's room inside codes 4 to 59 by its margins, same chips | printed | 12.6 codes (ff_cold seed 8) | | L7 |
| iip2 improvement, chain, same chips | printed | 14.6 dB mean (tt), 19.5 dB mean (ss_cold), 24.8 dB mean (ss_hot), 23.6 dB mean (ff_cold) | | L7 |
| p1db (stretch, model) | >= -25 dBm | -22.8 dBm (ss_cold) | -18.85 dBm | E6, chain at -18 dBm in run P2 |
| logic | 0 failures | 0 | | E6 |
| setup_slack | >= 0 ns | 21.753 ns (slow library) | | E6 |
| hold_slack | >= 0 ns | 0.295 ns (fast library) | | E6 |
| route | 0 violations | 0 | | E6 |
| lnta_saturation | >= 50 mV | 119.6 mV (ss_hot) | 158.5 mV | E6 |
| switch_window_min | >= 23% | 23.97% (ss_cold) | 24.71% | E6 |
| switch_window_max | <= 27% | 24.75% (tt) | 24.75% | E6 |
| switch_ron | <= 110 ohm | 65.8 ohm (ss_hot) | 49.0 ohm | E6 |
| switch_gate_stress | <= 1.95 V | 1.90 V (ff_cold) | 1.86 V | E6 |
| s11_mismatch, 20 seeds at tt | <= -7 dB | -8.75 dB | | E6 |
| lnta_stability_mismatch, 20 seeds | >= 45 deg | 73.6 deg | | E6 |
| lnta_stability_lo_stopped_mismatch, 20 seeds | >= 45 deg | 65.2 deg | | E6 |
| tia_stability_mismatch, 20 seeds | >= 45 deg | 53.5 deg | | E6 |
| startup_mismatch, 20 seeds | >= 1 uA | 8.90 uA | | E6 |
| code_step, model | >= 10 uV a code | 33.8 uV (ff_cold) | 57.9 uV | E6 |
| model_im2, codes 0 and 63 at tt | <= 300 uV | 212 uV at code 63 | 83 uV at code 0 | E6 |
| chain_settling, codes 0 and 63 at tt | <= 2% of the chain's step | 24.55% at code 63, missed | 24.28% at code 0 | E6 |

The runs of the last column are listed in the records, section 6.1. The records also
hold the figures that have no row here, the trim at every corner, the crossings, the
blocker step and the runs outside CI.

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
nf, detector, lnta_loops, lo_stopped, tia_loops, startup, switches, model, vth_span), and
`make logic` and `make flow` run the calibration logic's bench and its flow. `make
model_seeds TRIM_RUN=<run>/spec/trim` copies the 20 tt parameter files of a trim run into
`tests/cases/model_seeds`, where the logic bench searches them as well as the hand-made sets. `make layout` draws
the mixer into `build/layout/mixer.gds` with Magic. Outside CI, `make lines` and
`make lines_corners` run each chip's settled blocker line on the transistor chain,
the reference of the trim, at tt (seeds 1 to 8) and at the other three corners
(seeds 1 to 8 at ss_cold and ff_cold, 1 to 4 at ss_hot), and `make lines_spread`
prints each chip's room in the range and each corner's spread. `make attribution CORNER=ff_cold` takes the mismatch out of one
block at a time at seeds 1 and 2 and prints each block's share of the blocker DC,
and `make mismatch_scope` shows that this removal reaches the kit's device cards.
`make mixer_current CORNER=tt` holds the baseband at VCM and prints, at seeds 1 and 2, the I mixer's
blocker DC current at codes 0 and 63 times the TIA's transimpedance, with its step and null (design note N44).
`make tia_beat CORNER=tt` drives the I TIA with the blocker's beat at 40, 104 and
160 MHz at seeds 1 and 2 and prints its own share of the blocker DC.
`make margin CORNER=ff_cold` runs codes 0 and 63 at seeds 1 and 2 for 2 us after the blocker at
reltol 1e-4, the numerical margin of that corner's lines. These benches of the
transistor chain live in `bench/`, and `model/` holds the model and its block runs.
`make trim_step`, `make trim_step_seed`, `make loop_steps` and
`make chain_crossings` run the other long records, and `make crossings` the crossing
configuration alone. The tests install
pytest into `build/venv`.

The time of each bench and of the whole CI run is given in the records, sections 6.2
and 6.3.

## 4 Open items

`signoff/pending` lists every row not met and every finding left open: the chain's
settled windows, which differ by about 24% of a code step at tt (run E6) since the
LNTA's common-mode loop was mended for the stopped LO (chain_settling), the model's IM2
term, which does not follow each chip's settled line, with the detector's block run
drawn apart from rx_top, the trim sample's time, the CI time, the runs outside CI, made before
that mend and short of their own settling rows, and the LNTA's input resistance.
`make test` prints it last.

## 5 Documents

- `doc/datasheet.rst`: the datasheet, with its plots under `doc/plots/` drawn by
  `doc/plots/make_plots.py` (`make model_if` and `make plots`). `make plots` takes `S11_RUN`,
  `CORNERS_RUN`, `CROSSINGS_RUN` and `IM2_RUN` (the `make im2_check_corners` run), and
  `CODE_LAW_RUN`, which defaults to `CORNERS_RUN`.
- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/mixer_layout.png`: the drawn mixer, from `layout/mixer_layout.tcl`.
- `doc/cal_fsm.rst`: the calibration logic, its ports, registers and timing.
- `doc/records.rst`: the characterisation records beyond the results table, the list
  of runs with their commands, commits and dates, and the bench times.
