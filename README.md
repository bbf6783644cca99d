# closematch_lna

closematch_lna is a 6 to 8 GHz low-noise amplifier hard macro on IHP SG13G2, built from sg13_lv
MOS devices for a 1.08 to 1.32 V supply and 0 to 85 C. It is the first warm gain stage of a
readout chip for frequency-multiplexed superconducting resonator arrays, and it is judged on
its noise figure at 7 GHz.

The first stage is a cascoded CMOS inverter matched by capacitive feedback. The Cgd of its input
devices works into the load capacitance that the cascode multiplies, which gives the real part
of the input impedance, and a gate inductor resonates the input capacitance. There is no
source-degeneration inductor. The stage-1 cascode gates are held only lightly, by a 39 fF MIM
each behind 20 kohm from their bias, so that they move with the output through Cgd and add to
that real part while the route to the bias generator cannot. A second cascoded inverter and an
NMOS follower into 50 ohm follow. A replica of stage 1 with a 4-bit current trim sets the
stage-1 current, and a 3-bit cap_cmim bank on the stage-1 load trims the match. Both codes are
held by lna_ctrl, a serial trim register in the kit's standard cells. The macro carries its own
damped decoupling of both supplies, which reach it through bond wires. Stage 1 has a supply and
a ground pin of its own (vdd1, vss1), so that the input current never shares a return with the
output current.

```
            Lg 2.1 nH, Q 10
 in o--------^^^^------> lna_stage1 --+--> lna_stage2 -----> lna_buffer -----o out
                         2 pF block   |    0.6 pF coupled,   NMOS follower,
                         Mn1 from vbn |    self-biased NMOS  70 um at 4 mA,
                         Mp1 own bias |    PMOS from vbp2    5 pF block
                               lna_capbank <-- c[2:0]
 iref o---> lna_bias: trim DAC, stage-1 replica and error amplifier,
            cascode and follower bias                     <-- b[3:0]
 clk, rst_n, sdi, load o---> lna_ctrl: trim register ---> b[3:0], c[2:0], sdo
 vdd, vdd1 ---> lna_decap: 22 pF on each rail to vss, vss1, 59 pF behind 6.5 ohm
```

The circuits are hand-written SPICE under `circuits/`, one block a file, and the testbenches
are plain ngspice decks under `benches/`. `circuits/closematch_lna.spice` is the macro top, which
joins the amplifier `lna_analog` to the synthesised lna_ctrl netlist. lna_ctrl is SystemVerilog
in `rtl/`, and `flow/` runs it through the kit's stock OpenROAD flow. lna_stage1, lna_capbank and
lna_bias are drawn from the kit's PCells by `layout/core.py`. The scripts, the noise-figure and
stability code, the tone analysis, the two-port model, the sizing map and the datasheet generator
are the Python package `closematch`.

## Results

All figures in this section come from one run of `signoff run signoff/closematch_lna.toml` on
this tree, with stage 1, the cap bank and the bias generator drawn and simulated from their
extraction (Magic, capacitance only). Stage 2, the buffer and lna_decap are still schematic,
with estimated wire loads and the bottom plates of their cap_cmim (0.8 % plus 7 fF, which the
kit's model leaves out). This view is called the extracted core below, although signoff labels
it schematic while any block is. Every RF bench feeds each supply through 1 nH and 0.2 ohm,
returns each ground pin through 0.1 nH and 0.05 ohm, and runs the production trim first. The
limits are the specification's, and each figure is the nominal run of its corner unless the row
says samples.

| Row | Limit | typical | slow_hot | fast_cold | slow_cold | View | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest from 6 to 8 GHz (dB) | at least 11 | 5.79 | 0.44 | 8.28 | 2.24 | extracted core | missed, pending |
| NF at 7 GHz (dB) | at most 4.5 | 4.09 | 6.41 | 3.42 | 5.03 | extracted core | missed at the slow corners and at 85 C on every process, pending |
| S11, highest from 6.5 to 7.5 GHz (dB) | at most -8 | -10.11 | -9.11 | -10.24 | -9.35 | extracted core | met |
| Input 1 dB compression at 7 GHz (dBm) | at least -22 | -19.45 | | | | extracted core | met |
| Stability factor mu, 1 to 20 GHz | above 1 | 1.84 | 2.10 | 1.65 | 1.87 | extracted core | met |
| Stage-1 current after trim, 10 samples at each process (%) | within 4 | -1.59 to 1.66 over tt, ss and ff | | | | extracted core | met |
| Power at 1.2 V and 27 C on the corner's process (mW) | at most 22 | 9.77 | 8.99 | 10.65 | 9.15 | extracted core | met |
| Model S21 less transistor S21 at 7 GHz (dB) | within 1 | 0.26 | 0.17 | 0.31 | 0.18 | model | met |
| Tone gain of the macro top from power-up, codes loaded through lna_ctrl, 7 GHz (dB) | at least 11 | 9.43 | 4.22 | 11.90 | 5.96 | extracted core, lna_ctrl in kit cells | missed but at fast_cold, pending |
| Bias loop phase margin (deg) | at least 45 | 60.8 | 70.4 | 60.9 | 66.1 | extracted core | met |
| Stage-2 loop phase margin (deg) | at least 45 | 62.4 | 66.7 | 60.1 | 70.4 | extracted core | met |
| Start-up (us) | at most 10 | 3.20 | 4.37 | 1.93 | 2.31 | extracted core | met |
| lna_ctrl testbench failures | 0 | 0 | | | | RTL in Icarus | met |
| lna_ctrl outputs unknown after reset | 0 | 0 | | | | RTL in Icarus | met |
| lna_ctrl setup slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 14.90 | | | | routed lna_ctrl | met |
| lna_ctrl hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.13 | | | | routed lna_ctrl | met |
| lna_ctrl routing DRC and antenna violations | 0 | 0 | | | | routed lna_ctrl | met |
| NF stretch at typical (dB) | at most 3 | 4.09 | | | | extracted core | missed (stretch, gates nothing) |
| Cap-bank step, S21 at code 0 less code 7 (dB), project row | 0.5 to 2.5 | 0.73 | 0.87 | 0.63 | 0.68 | extracted core | met |
| mu from 0.1 to 1 GHz, project row | above 1 | 1.023 | 1.026 | 1.019 | 1.020 | extracted core | met |
| Current out of vss1 over the current into vdd1, project row | 0.95 to 1.05 | 1.0001 | 1.0001 | 1.0002 | 1.0001 | extracted core | met |
| Model S11 at 7 GHz (dB), project row | at most -8 | -13.27 | -11.30 | -13.63 | -11.64 | model | met |
| Start-up at ff, 85 C and 1.32 V (us), project row | at most 10 | | | 1.52 | | extracted core | met |

The corners are the specification's: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C),
fast_cold (ff, 1.32 V, 0 C) and slow_cold (ss, 1.08 V, 0 C), and the power and trim rows are
taken at 27 C and 1.2 V on each corner's process. The model rows come from the two-port model
(block runs of the extracted core), the lna_ctrl rows from Icarus and from the stock OpenROAD
flow, which times its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run.

S21 is lowest at 8 GHz at every corner. At 7 GHz it is 9.42, 4.20, 11.87 and 5.94 dB. The loop
bench also measures the stage-1 self-bias loop (49.5 to 95.1 degrees over the corners) and the
replica's own loop (62.6 to 87.7 degrees). The highest S21 below the band is 41.0 dB at 0.3 GHz
at typical (34.2 to 42.9 dB over the corners), where mu stays at 1.019 to 1.026.

The split ground and the isolation of the stage-1 cascode gates cost S21. Before them, with an
ideal ground and the gates on their route alone, the same view gave 6.61 dB at 8 GHz and typical
(the whole sign-off run of the tree before these changes). The design notes on the split ground
and on the cascode-gate isolation give the steps. The review runs of `make review` show mu above
1 with 0.3 nH on each ground and a third of the substrate resistance, and S11 at least 0.60 dB
inside its limit over the slow corners, both passive corners and 0.03 to 0.1 nH of ground.

The trim puts the stage-1 current within 1.66 % of its 1.8 mA target in all 30 samples of the
istage1 row. In the nominal trim at typical (`make trim CORNER=tt`) the cap bank moves S11 at
7 GHz from -13.42 dB at code 0 to -12.50 dB at code 7, and on the ss process (`make trim
CORNER=ss`) from -12.71 to -11.79 dB. The trim picks code
0 in every sample, because a smaller stage-1 load always deepens the match in this design. The
bank is a fine trim that this sizing does not need. The step row and the planted oversized unit
keep it honest.

Compression is read from a stepped tone: each power is held for 300 ns and the gain is read over
the last 75 ns. At the power nearest the compression point the gain moves by -0.02 dB and the
stage-2 output's mean by 9.3 mV between the last two 75 ns windows (gain_drift_db and
o2_drift_mv of the same run). One 3 us hold of each power (`make compression-long`) on an earlier state of this
sizing showed the gain within 0.03 dB of its settled value 200 ns after a step (design note on
compression from a stepped tone).

What is out of reach, and why, is in the design notes on the sizing map and on the S21 attempts:
with the cap_cmim bottom plates and a bias network that stays within the rails, a map of 4,800
points of the whole chain (`make explore`) finds no point that meets S21 at slow_hot, and the
drawn stage 1 costs another 1.5 to 2 dB against its schematic. The rows still missed, and every
part not built yet, are listed in `signoff/pending`, which CI prints.

The datasheet, `doc/datasheet.md`, is generated by `make datasheet` from this run and the
model's spread record, with S21, S11, NF and mu at the four corners, compression at typical and
the predicted spread.

![S21, S11 and NF at typical](doc/typical.png)

The plot is made by `make plots` from the typical runs of `make typ` on the extracted core.

## Layout

| Block | Size (um) | Area (um2) | Its own configuration |
|---|---|---|---|
| lna_stage1 | 138.5 x 100.0 | 13,856 | `signoff/lna_stage1.toml`, SIGNOFF PASS |
| lna_capbank | 37.0 x 25.1 | 930 | `signoff/lna_capbank.toml`, SIGNOFF PASS |
| lna_bias | 141.8 x 71.8 | 10,174 | `signoff/lna_bias.toml`, SIGNOFF PASS |

Each configuration of kind analog checks zero DRC errors in the kit's deck, an LVS match and
the extraction, and holds one row on its block alone: the stage gain at typical, the bank's
reach and the replica's error from vdd/2 at every corner. Each block bench loads its block as
the amplifier does. Stage 1 sits behind the product's gate inductor, with its bias at each
corner's trimmed rest point through the bias generator's output impedance and route, and every
block returns through its ground bonds.

`make core` draws the three blocks, extracts them with `signoff extract` and merges each
device's fingers into m copies (`layout/fingers.py`), which runs the trim nine times and the
sparam bench forty times faster at typical. The merge keeps each device's small-signal
behaviour: at typical the sparam bench gives the same S21, S11 and mu to five digits, and
Re(Zin) at 7 GHz to seven (33.55542 ohm), on Magic's netlist of a device a finger and on the
merged one. It does not keep every mismatch draw. As the design review read the kit's mismatch
model, a merged device's threshold and mobility draws are averaged over its m copies as they
would be over the fingers, but its width and length draws are shared by the copies rather than
drawn a finger at a time (sigma of the replica-to-Mn1 ratio 5.5 % merged against 4.7 % finger by
finger, in that review's run). We ran the istage1 row once on Magic's netlist (`signoff sim
signoff/closematch_lna.toml trim -D merged= --corner typical,slow_hot,fast_cold`, ten samples at
each): the error is -1.60 to 2.07 %, against -1.59 to 1.66 % on the merged netlist with the same
seeds (the istage1 row). The two netlists number their devices differently, so the samples are
not the same parts. lna_stage2, lna_buffer and lna_decap are not drawn yet.

![lna_stage1](doc/lna_stage1.png) ![lna_capbank](doc/lna_capbank.png) ![lna_bias](doc/lna_bias.png)

## Use

The project needs the sign-off command `signoff`, ngspice 45 with the OSDI models, the IHP
SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's module in `$PYTHON_EXE` for the kit's
PCells, Icarus Verilog for the register's testbenches, and Yosys with OpenROAD and the OpenROAD
flow scripts (`$FLOW_HOME`) for its synthesis and layout. `signoff` is the project's sign-off. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first runs the S-parameters and
noise of the whole amplifier at typical, the second passes the tests and the sign-off:

```
python3 -m pip install -e ".[test]" && make typ
python3 -m pip install -e ".[test]" && make check
```

`make typ` prints `Error 1 (ignored)` after its S-parameter run. signoff sim exits non-zero when
a row misses its limit, here s21, which is open in `signoff/pending`, and the Makefile goes on to
the noise run. Every row is reported "on the schematic" although stage 1, the cap bank and the
bias generator are extracted, because signoff calls the view schematic while any block of the
amplifier (lna_stage2, lna_buffer and lna_decap here) is simulated from its schematic.

Other targets:

| Target | Job |
|---|---|
| `make tables` | gm/ID, fT, Vdsat and gm ro tables of sg13_lv_nmos and sg13_lv_pmos into `build/tables` |
| `make explore` | the sizing map of the whole chain with ideal bias, about 20 minutes on three jobs |
| `make draw` | the layouts of the drawn blocks into `build/gds`, redrawn after a change to `layout/core.py` or `layout/pcell.py` |
| `make core` | draw, extract and merge the drawn blocks for the benches, each block again only when its layout, schematic or configuration has changed |
| `make pictures` | the PNGs of the drawn blocks in `doc/` |
| `make trim CORNER=ss` | the production trim at 27 C and 1.2 V on the process of a corner (typical, slow_hot, fast_cold, slow_cold) or on tt, ss or ff, printing both codes and S11 at every cap code |
| `make compression-long` | compression with each power held for 3 us, outside CI |
| `make review` | the design-review runs that are no CI row (the crossings of `review/crossings.toml`, the ground and match runs, the trim codes and the finger merge), about 40 minutes on two cores, into `build/review`. It fails only on a run that gave no figures, not on a missed row. `python3 -m closematch.review rows build/review/NAME` prints a run's figures |
| `make test` | the pytest suite |
| `make ctrl` | the synthesis step of lna_ctrl's flow alone, into `build/lna_ctrl/lna_ctrl.v` |
| `make top` | that netlist as a subcircuit of the kit's cell SPICE, for the macro top |
| `make model CORNER=typical` | the two-port model against the whole amplifier at one corner, or at 27 C and 1.2 V on tt, ss or ff |
| `make spread` | the model's NF and S11 spread over 20 trimmed mismatch samples at typical, with the whole amplifier on the same seeds, into `doc/records/model_spread.json` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last whole `signoff run` and the spread record |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

The Python packages are numpy, scipy, scikit-rf, matplotlib and gdstk from PyPI, and pytest
for the tests. All of them are served by the registry, so nothing stands in for another.

## Pins

| Pin | Type | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, stage 2, the buffer, the bias and the trim register |
| vdd1 | supply | stage 1 alone, at the level of vdd |
| vss | ground | return of stage 2, the buffer, the bias and the trim register |
| vss1 | ground | return of stage 1, its cap bank and the vdd1 decoupling, bonded apart from vss |
| in | RF input | 6 to 8 GHz from 50 ohm, no DC on the pin |
| out | RF output | into 50 ohm, no DC on the pin |
| iref | analog input | 20 uA into the pin |
| clk, rst_n, sdi, load | digital input | the trim register's clock, reset, serial data and load |
| sdo | digital output | the trim register's serial output |

vss and vss1 each reach the board's ground through several bonds or a downbond (0.1 nH and
0.05 ohm in every bench). The substrate joins them on chip, which the parent models as 1 kohm
(design note on the split ground).

## Production trim

The trim runs at 27 C and 1.2 V on the part's process. It steps the 4-bit bias code by halving
until the stage-1 supply current (vdd1, from a transient) is nearest its target of 1.8 mA, then
steps the 3-bit cap code for the deepest S11 at 7 GHz. Both codes are then held at the corner's
supply and temperature. Every RF bench runs this procedure itself from
`benches/production_trim.spice`.

The bias DAC adds code/32 of iref to a fixed 20/32, so code 12 gives iref. The nominal codes
are 9 (tt), 10 (ss) and 7 (ff). Over 30 mismatch samples at each process they span 6 to 11, 7 to
12 and 4 to 9, at least three codes from either end (`python3 -m closematch.review codes` on the
30-sample trim of `make review`). The trim picks cap code 0 in every sample.

## Trim register and macro top

lna_ctrl (`rtl/lna_ctrl.sv`) is a 7-bit shift register with a parallel copy. While load is low,
sdi is shifted in on each rising edge of clk, bias_code[3] first and cap_code[0] last. A rising
edge with load high copies the word to the codes, and sdo carries the bit that leaves the shift
register. rst_n is asynchronous and active low, and sets bias code 8 and cap code 4.

| Pin | Direction | Function |
|---|---|---|
| clk | in | shift and load clock, 20 ns in the flow |
| rst_n | in | asynchronous reset to bias code 8 and cap code 4 |
| sdi | in | serial data, most significant bit first |
| load | in | copies the shifted word to the codes on the next rising edge |
| sdo | out | the bit shifted out, for a chain |
| bias_code[3:0], cap_code[2:0] | out | to lna_bias b3..b0 and lna_capbank c2..c0 |

The flow synthesises it to 34 cells (14 flip-flops). `make top` converts that netlist into a
subcircuit of the kit's standard-cell SPICE (`closematch/netlist.py`), and
`circuits/closematch_lna.spice` joins it to lna_analog on the main supply. The function bench
runs the production trim on the amplifier first, then powers up the macro top from zero with
rst_n low, releases the reset after the supply ramp, shifts the trimmed codes in through sdi at
a 20 ns clock with 0.2 ns edges through 1 kohm, loads them, and reads the 7 GHz tone gain
after 8 us. It stops with an error if the register's outputs do not hold the trimmed codes.
At typical the run takes about 3.5 minutes of CPU.

## Two-port model

The model (`closematch/model.py`, design note on the two-port model) cascades five two-ports
with their noise correlation: the input network with Lg at its Q of 10, stage 1 with the cap
bank, stage 2, the buffer and the output block. Stage 1, stage 2 and the buffer come from block
runs at the same corner, in a copy of lna_analog cut at its signal nodes, with each block's real
bias, supplies and decoupling, so the drawn blocks come from their extraction. The model trims
itself as production does and picks the same codes at every corner. Its S21 at 7 GHz is 0.17 to
0.31 dB above the transistors', and its S11 and NF agree within 0.20 and 0.012 dB (model bench
of the whole run). The S21 difference was 0.02 to 0.07 dB before the ground network and the
split ground, and we have not traced the increase. The model's own equations are
the next issue's work.

`make spread` predicts the spread of NF and S11 at 7 GHz over 20 trimmed mismatch samples at
typical from the sensitivities of the cascade to each block's parameters, and runs the whole
trimmed amplifier on the same seeds. The record is `doc/records/model_spread.json`, and the
datasheet shows it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the parent `lna_analog` with its wire loads, and the macro top |
| `rtl/` | lna_ctrl in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for lna_ctrl |
| `benches/` | ngspice testbenches, the tester and the trim procedure they include, and the register's Icarus testbenches in `benches/logic/` |
| `closematch/` | NF and stability, tone and start-up measurements, gm/ID tables, ngspice runner, the function, model, logic and flow benches, the netlist converter, the design-review runner and the datasheet generator |
| `signoff/` | the locked limits, the configuration and the pending list |
| `layout/` | the layout script of the drawn blocks, the PCell helper, the finger merge and the picture generator |
| `review/` | the configurations of the crossings and of the match-margin corners that `make review` runs |
| `tests/` | pytest suite, its own inputs in `tests/cases/` and planted test bugs in `tests/faults/` |
| `doc/` | the datasheet, design review table, design notes, the model's spread record, the typical plot and the layout pictures |
