# Two-port gain and noise model

The model treats the amplifier as five two-ports in cascade at 50 ohm. Each carries its
S-parameters and the correlation matrix of its input-referred noise sources in chain (ABCD)
form, and scikit-rf cascades them. NF is taken against a source at 290 K, as in the noise
bench.

| Two-port | Taken from | Contents |
|---|---|---|
| Input network | computed | the tester's 20 pF DC block, Lg of 2.1 nH and its series R = 2 pi 7 GHz Lg / 10 at the circuit temperature |
| Stage 1 | block run | lna_stage1 with lna_capbank and the gate and o1 wire loads, so the 2 pF Cin and the device real part |
| Stage 2 | block run | lna_stage2 and the o2 wire load |
| Buffer | block run | lna_buffer and the out wire load |
| Output block | computed | the tester's 20 pF DC block |

Lg, the Q of 10 and the DC block are read from the inductor model and the tester, and the
model stops if the inductor's R no longer matches its Q. The match reads as one equation:
S11 = (Zin - 50) / (Zin + 50) with Zin = 1/(jωC_block) + R_Lg + jωLg + Z1, where Z1 is the
stage-1 input loaded by the rest of the chain. The bench prints Z1 as `stage1_re_zin_ohm` and
`stage1_im_zin_ohm` (18.9 - j88.8 ohm at typical before the split ground, 24.1 - j84.1 ohm after it).

## Block runs

The `model` bench runs every block in one deck, in a copy of lna_analog that is cut at gate,
o1 and o2 and made from the parent's own text. Each block keeps its real neighbours off the
signal path: its bias from lna_bias at the trimmed codes, the supplies through the tester's
bond wires, and lna_decap. Stage 1 and stage 2 bias themselves from their own outputs, and
stage 2 and the buffer are AC coupled, so no block needs its neighbour's DC on a signal pin.
Ideal bench parts sit only at the cuts.

Each block has a bench port on either side: a 50 ohm source with a series inductor at its
input, and a 10 pF DC block into 50 ohm at its output. A 1 uF block stalled the trim
transient at its first step, so the coupling is small and is taken out again. The two-port
comes from a forward and a reverse AC run as Y = I V^-1, with the port currents from the drops
across the two bench resistors, so the DC block and the inductor drop out of the result. The
noise comes from .noise runs at five source terminations (50, 20 and 150 ohm, 50 ohm with
1.5 nH, 20 ohm with 3 nH), which bracket the stage-1 optimum of about 30 + j95 ohm. A least
squares fit gives the four real noise parameters, and the model refuses a fit that misses any
termination by more than 1e-4. At typical the fit misses by about 1e-11.

The instance order of the copy is the parent's, so a mismatch sample draws the same devices in
the block deck as in the whole amplifier. The stage-1 current at the trimmed code agrees to six
digits between the two decks in samples 1 and 2.

## Trim

The model trims itself before it measures the corner, as production does:
- the stage-1 supply current at 27 C and 1.2 V is read at every bias code, and the code nearest
  1.8 mA is taken (a full sweep gives the production procedure's code as long as the current
  rises with the code);
- the blocks are run at 7 GHz at every cap code at the same condition, and the cap code with
  the deepest model S11 is taken;
- the blocks are then run at the corner with both codes held.

The target, supply and temperature are read from the production trim procedure. The bench
also runs that procedure on the whole amplifier, and prints both pairs of codes.

## Agreement with the transistors

`signoff sim signoff/closematch_lna.toml model` on the extracted core (stage 1, the cap bank and
the bias generator extracted, the other blocks schematic). The limit on `s21_error_db` is the
specification's, -1 to +1 dB.

| Corner | S21 model (dB) | S21 transistors (dB) | s21_error_db | S11 model (dB) | S11 transistors (dB) | NF model (dB) | NF transistors (dB) | Codes (bias, cap) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 10.21 | 10.26 | -0.05 | -11.01 | -10.95 | 3.984 | 3.983 | 5, 0 | 20 |
| slow_hot | 4.94 | 4.96 | -0.02 | -9.30 | -9.27 | 6.164 | 6.161 | 6, 0 | 29 |
| fast_cold | 12.57 | 12.64 | -0.07 | -11.81 | -11.74 | 3.435 | 3.433 | 3, 0 | 29 |
| slow_cold | 6.87 | 6.91 | -0.03 | -9.29 | -9.24 | 4.773 | 4.770 | 6, 0 | 24 |

The model and the production trim agree on both codes at every corner. The model leaves out
the coupling between blocks through the supply network and the shared bias lines, and the
correlation of noise that two blocks take from one bias line. Together these account for the
0.02 to 0.07 dB by which the model's S21 falls short.

## After the split ground

The model bench of the whole sign-off run with each ground pin on its bonds, the split ground
and the cascode-gate isolation:

| Corner | S21 model (dB) | S21 transistors (dB) | s21_error_db | S11 model (dB) | S11 transistors (dB) | NF model (dB) | NF transistors (dB) | Codes (bias, cap) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 9.67 | 9.42 | +0.26 | -13.27 | -13.42 | 4.086 | 4.086 | 9, 0 | 22 |
| slow_hot | 4.38 | 4.20 | +0.17 | -11.30 | -11.35 | 6.397 | 6.409 | 10, 0 | 23 |
| fast_cold | 12.18 | 11.87 | +0.31 | -13.63 | -13.83 | 3.427 | 3.425 | 7, 0 | 22 |
| slow_cold | 6.12 | 5.94 | +0.18 | -11.64 | -11.70 | 5.023 | 5.029 | 10, 0 | 21 |

The model now reads 0.17 to 0.31 dB high. We have not traced the change, which the issue on the
model's own equations takes up.

The bench prints, besides these, `model_s21_min_db` (lowest from 6 to 8 GHz), each block's
S21 and NFmin at 7 GHz and `model_cpu_s`. Its record `model.json` in the run folder holds the
model's and the transistors' S21, S11 and NF from 6 to 8 GHz, the stage-1 current at every bias
code, the model's S11 at every cap code, and each block's S, Y and noise parameters at 7 GHz.

## Planted cap-unit fault

With the cap-bank unit ten times too large (`tests/faults/capbank_unit.patch` on a copy, rebuilt
with `make core`), the model at typical moves as the transistors do:

| Figure | Model, clean / fault | Transistors, clean / fault |
|---|---|---|
| S11 at 7 GHz (dB) | -11.01 / -10.48 | -10.95 / -10.43 |
| S21 at 7 GHz (dB) | 10.21 / 9.41 | 10.26 / 9.46 |
| NF at 7 GHz (dB) | 3.98 / 4.20 | 3.98 / 4.20 |

Both trims still pick cap code 0. The off bank loads o1 through its larger units, which lowers
the stage-1 real part from 18.9 to 17.8 ohm.

## Mismatch spread

`make spread` runs the bench on 20 mismatch samples at typical (seeds 1 to 20), each trimmed by
the model as above and the whole amplifier trimmed by production, and writes
`doc/records/model_spread.json`. Each block is described at 7 GHz by twelve numbers, its Y
matrix and its noise parameters (Fmin, Rn, Gopt, Bopt). The sensitivity of NF, S11 and S21 to
each of the 36 is taken by central differences on the nominal run, and the predicted spread is
the sum of sensitivity times each sample's parameter deviation. The record also holds the full
cascade of every sample and the transistors on the same seeds.

The run of 22 December 2026 (commit db519b8, extracted core, about 9 minutes of CPU) gave:

| Figure at 7 GHz | Predicted sigma | Model, mean / sigma | Transistors, mean / sigma | Model less transistors, largest |
|---|---|---|---|---|
| NF (dB) | 0.049 | 4.004 / 0.050 | 4.003 / 0.050 | 0.002 |
| S11 (dB) | 0.124 | -10.98 / 0.123 | -10.91 / 0.122 | 0.074 |
| S21 (dB) | 0.277 | 10.10 / 0.284 | 10.15 / 0.288 | 0.055 |

The trims picked bias codes 0 to 9 and cap code 0 in every sample, the same in the model and on
the whole amplifier. Summed by block, stage 1 carries most of the spread of NF (0.035 dB, against
0.025 dB from stage 2 and 0.007 dB from the buffer) and nearly all of S11 (0.124 dB), where the
imaginary part of its input admittance leads. S21 spreads mostly through stage 2 (0.22 dB). Single
parameters of one block partly cancel, because a device's mismatch moves all of them at once, so
the record lists both the largest single terms and the block sums.

