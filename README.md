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
| bias | `spice/bias.spice` | constant-gm reference with start-up, four 10 uA sinks, VCM = VDD/2, VG = 5/12 VDD |
| lnta | `spice/lnta.spice` | cross-coupled complementary common-gate LNTA, replica bias at VDD/4 and 3VDD/4, common-mode loop |
| mixer | `spice/mixer.spice` | nfet_01v8 quad in isolated p-wells, two-stage LO drivers, MIM gate coupling biased at VG |
| tia | `spice/tia.spice` | two-stage Miller op-amp with common-mode feedback, RF 3.3 kohm, CF 8 pF |
| trim_dac | `spice/trim_dac.spice` | 3+3 segmented res_high_po string, complementary outputs VB1, VB2 and VMID |
| im2_det | `spice/im2_det.spice` | two RC sections, two auto-zeroed gain stages, StrongARM comparator with latch |

## 2 Results

Every figure below is from the schematic netlists with junction areas and estimated
wire loads, simulated in ngspice by `signoff`. None is from a layout or from the
model, which are not built yet. The worst corner of the four locked corners (tt,
ss_cold, ss_hot, ff_cold) is given, with the typical value beside it.

| Row | Limit | Worst (corner) | Typical | Run |
|---|---|---|---|---|
| gain | >= 25 dB | 27.53 dB (ss_hot) | 28.17 dB | A |
| power | <= 18 mW at tt | | 16.53 mW | A |
| s11 | <= -7 dB | -9.30 dB (ss_hot) | -10.16 dB | A |
| nf | <= 11 dB | 12.31 dB (ss_hot), unmet | 9.94 dB | B |
| detector | 0 wrong signs, 20 seeds | 0 in all 80 runs | 0 | A |
| iq_phase_typ | 85 to 95 deg | | 90.74 deg | A |
| iq_phase | 85 to 95 deg | 90.93 deg (ss_cold) | 90.74 deg | A |
| lnta_stability | >= 45 deg | 67.2 deg (ff_cold) | 69.0 deg | A |
| tia_stability | >= 45 deg | 49.5 deg (ff_cold) | 54.3 deg | A |
| startup | >= 1 uA | 6.23 uA (ss_cold) | 9.99 uA | A |
| vth_span | >= 25 mV each way | 41.4 mV (ff_cold), schematic | 46.8 mV | C |

The runs named in the table are these:

- A: `signoff run signoff/mikip2.toml`, the first half of `make test`, on a clean
  clone through `.ci/run` on 2026-12-21 (13 minutes on 8 cores).
- B: the same run's nf bench, whose post script prints the noise figure (9.17 dB
  at ss_cold and 7.87 dB at ff_cold).
- C: `signoff run signoff/mixer.toml` in the same `make test`, vth_span on the
  schematic at four corners.

The chain bench also prints each I switch's least Ron and its conduction window at its
own threshold. Run A gave 45.2 ohm and 25.0% at tt, 49.5 ohm and 22.7% at ss_cold,
66.6 ohm and 22.6% at ss_hot, and 29.9 ohm and 25.0% at ff_cold. The slow-corner
windows fall outside the plan's 25% +- 2% and are open.

The trim_step bench (`make trim_step`, outside CI, typical corner only) runs the
whole chain with a -10 dBm blocker at 2.544 GHz off and then on, and prints the
change of the I output's DC. The change moves monotonically with the code and changes
sign between code 0 and code 63, which is the first showing of the body trim on
transistors.

| Code | DC change at the I output |
|---|---|
| 0 | -3984 uV |
| 32 | -1024 uV |
| 63 | +1845 uV |

This is one run without mismatch, so the residue at code 32 is the chain's own
systematic IM2. The step per code is about 93 uV.

## 3 Running it

The project needs `signoff`, the sign-off command of this machine (`signoff help`),
ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of
open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make iq      # main job: the whole chain downconverts a 2.444 GHz tone, typical corner
make test    # unit tests, both sign-off runs, then the open items
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: chain, iq, s11,
nf, detector, lnta_loops, tia_loops, startup, vth_span). `make trim_step` runs the
blocker step at typical. The tests install pytest into `build/venv`.

The times of one run of each bench at typical on one core of this machine are listed
below. The two whole-chain runs went side by side with other simulations.

| Bench | Time |
|---|---|
| chain | 7 min 14 s |
| iq | 7 min 1 s |
| s11 | 4 s |
| nf | 8 s |
| detector | 41 s for 20 seeds |
| lnta_loops | 5 s |
| tia_loops | 4 s |
| startup | 2 s |
| vth_span | 16 s |
| trim_step | 19 min 11 s for three codes |

## 4 Open items

`signoff/pending` lists every unmet row and every part not built: the noise figure at
ss_hot, the real-number model, the calibration logic and its flow, the mixer's
layout, the four planted faults, the loop steps with the LO running and the
corner crossings. `make test` prints it last.

## 5 Documents

- `doc/design_review.rst`: findings of the review of the plan and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
