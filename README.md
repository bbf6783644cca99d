# closematch_lna

closematch_lna is a 6 to 8 GHz low-noise amplifier hard macro on IHP SG13G2, built from sg13_lv
MOS devices for a 1.08 to 1.32 V supply and 0 to 85 C. It is the first warm gain stage of a
readout chip for frequency-multiplexed superconducting resonator arrays, and it is judged on
its noise figure at 7 GHz.

The first stage is a cascoded CMOS inverter matched by capacitive feedback. The Cgd of its
input devices works into the load capacitance that the cascode multiplies, which gives the real
part of the input impedance, and a gate inductor resonates the input capacitance. There is no
source-degeneration inductor. A second cascoded inverter and an NMOS follower into 50 ohm
follow. A replica of stage 1 with a 4-bit current trim sets the stage-1 current, and a 3-bit
cap_cmim bank on the stage-1 load trims the match.

```
            Lg 2.4 nH, Q 10
 in o--------^^^^------> lna_stage1 --+--> lna_stage2 -----> lna_buffer -----o out
                         5 pF block   |    0.6 pF coupled,   NMOS follower,
                         Mn1 from vbn |    self-biased NMOS  5 pF block
                         Mp1 own bias |    PMOS from vbp2
                               lna_capbank <-- c[2:0]
 iref o---> lna_bias: trim DAC, stage-1 replica and error amplifier,
            cascode and follower bias                     <-- b[3:0]
```

The circuits are hand-written SPICE under `circuits/`, one block a file, and the testbenches
are plain ngspice decks under `benches/`. The scripts, the noise-figure and stability code and
the tone analysis are the Python package `closematch`.

## Results

All figures are from the schematic (transistors, kit passives and estimated wire loads, no
layout yet), made by `signoff run signoff/closematch_lna.toml` on the tree of this commit,
which ended SIGNOFF OPEN. The limits are the specification's.

| Row | Limit | typical | slow_hot | fast_cold | slow_cold | Status |
|---|---|---|---|---|---|---|
| S21, lowest from 6 to 8 GHz (dB) | at least 11 | 11.2 | 3.2 | 14.4 | 4.9 | missed at slow corners |
| NF at 7 GHz (dB) | at most 4.5 | 2.89 | 5.59 | 2.32 | 4.37 | missed at slow_hot |
| S11, highest from 6.5 to 7.5 GHz (dB) | at most -8 | -8.72 | -6.85 | -8.74 | -6.93 | missed at slow corners |
| Input 1 dB compression at 7 GHz (dBm) | at least -22 | -27.1 | | | | missed |
| Stability factor mu, 1 to 20 GHz | above 1 | 1.51 | 1.60 | 1.40 | 1.48 | met |
| Stage-1 current after trim, 10 samples each (%) | within 4 | -1.7 to 1.5 over typical, slow_hot and fast_cold | | | | met |
| Power at 1.2 V and 27 C (mW) | at most 22 | 15.2 | 13.9 | 16.5 | 14.1 | met |
| Tone gain from power-up, 7 GHz (dB) | at least 11 | 14.9 | 6.8 | 18.0 | 8.5 | met at typical only |
| Bias loop phase margin (deg) | at least 45 | 61 | 76 | 61 | 72 | met |
| Stage-2 loop phase margin (deg) | at least 45 | 60 | 63 | 59 | 67 | met |
| Start-up (us) | at most 10 | 3.6 | 5.0 | 2.2 | 2.7 | met |
| NF stretch at typical (dB) | at most 3 | 2.89 | | | | met (stretch) |

S21 at 7 GHz is 14.9 dB at typical. The corners are the specification's: typical (tt, 1.2 V,
27 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, 0 C) and slow_cold (ss, 1.08 V, 0 C),
and the power and trim rows are taken at 27 C and 1.2 V on each corner's process. The model,
trim-register and flow rows have no bench yet.

The rows not met, and every part not built yet, are listed in `signoff/pending`, which CI
prints. The model, the trim register and its flow, the drawn core and the planted circuit
faults are among them.

## Use

The project needs the sign-off command `signoff`, ngspice 45 with the OSDI models, and the
IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first runs the S-parameters and
noise of the whole amplifier at typical, the second passes the tests and the sign-off:

```
python3 -m pip install -e ".[test]" && make typ
python3 -m pip install -e ".[test]" && make check
```

Other targets:

| Target | Job |
|---|---|
| `make tables` | gm/ID, fT, Vdsat and gm ro tables of sg13_lv_nmos and sg13_lv_pmos into `build/tables` |
| `make trim CORNER=slow_hot` | the production trim at 27 C and 1.2 V on that corner's process, printing both codes |
| `make review` | the design-review runs that are no CI row |
| `make test` | the pytest suite |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

`make core`, `make model` and `make datasheet` stop with an error until those parts exist.

The Python packages are numpy, scipy, scikit-rf and matplotlib from PyPI, and pytest for the
tests. All of them are served by the registry, so nothing stands in for another.

## Production trim

The trim runs at 27 C and 1.2 V on the part's process. It steps the 4-bit bias code by halving
until the stage-1 supply current (vdd1, from a transient) is nearest its target of 1.9 mA, then
steps the 3-bit cap code for the deepest S11 at 7 GHz. Both codes are then held at the corner's
supply and temperature. Every RF bench runs this procedure itself from
`benches/production_trim.spice`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parent `lna_analog` with its wire loads |
| `benches/` | ngspice testbenches, the tester and the trim procedure they include |
| `closematch/` | NF and stability, tone and start-up measurements, gm/ID tables, ngspice runner |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest suite, its own inputs in `tests/cases/` and planted test bugs in `tests/faults/` |
| `doc/` | design review table and design notes |
