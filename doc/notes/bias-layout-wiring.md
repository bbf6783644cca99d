# Bias generator layout wiring

lna_bias is drawn in rows over their taps. Each device's rail stripes run down to the tap on Metal1, and every other stripe and gate strap rises on Metal2 into a channel of Metal3 tracks above its row, one track a net. Metal4 buses join a net's tracks across the channels and land on the rails. Xcc and Xcmidr sit on Metal5 and TopMetal1 over the devices, with their bottom plates on vss.

The trim DAC mirrors and the other iref mirrors (all 0.5 um by 2 um fingers) are one common-centroid array of three rows, point-symmetric about the middle unit (XMd1), with tied dummies at the row ends. Two spare pairs of tied dummies fill the outer corners, so that the 75 units fit rows of 26, 27 and 26 pairs. XMd0 has a single finger, which no drain stripe shared by two fingers can hold, so it closes the middle row at its right end, where that row has no dummy.

## Cascode gate lines

vcp and vcn feed the stage-1 cascode gates, which stage 1 leaves undecoupled, so every femtofarad on them costs match. Everything on these two nets is drawn in the block's top right corner:
- The replica and reference copies (XMq1 to XMq4, XMr1, XMr2) close the NMOS and PMOS rows at the right edge, with XMq3 above XMq2, and XMcp in its own well at the edge beside XMq3.
- XMcpb is its own 20-finger mirror with tied dummies in the NMOS row, just inside the replica, with its fingers oriented as the DAC units. XMcn sits between the two.
- XMcnb has its own diffusion with tied dummies in the PMOS row, beside the XMpc array that it copies. The vbn mirror lies between XMcnb and XMq4, so that vbn stays short too.
- vcp and vcn take the lowest levels of their channels, each with a free level above it. Their Metal4 buses run up to the top edge, where both ports leave.

Xrcp and Xrcn stay in the resistor lines, since sp and sn carry no stage-1 gate. Xrcp's sp end lies at the right end of its line, below XMcp.

## Failures met

- The first layout failed LVS on sum. The script closed the middle DAC row by replacing its last two stripes rather than its last one, so one finger ran from sum to d0. It now replaces only the dummy's outer stripe (`signoff extract signoff/lna_bias.toml lna_bias`).
- The first DRC run (`signoff run signoff/lna_bias.toml --only drc`) gave five errors. M1.d was the drain stripe of the 0.3 um XMpur finger, which now gets a Metal1 patch under its via. TM1.a came from a 1.64 um TopMetal1 wire that ended halfway over the 1.26 um top plate of the 2 um Xcmidr, and the wire now covers the whole plate. TM1.b was the vls wire passing 1.55 um above the Xcc top plate, and it was moved 0.5 um higher.
- With the Metal3 track pitch cut from 0.5 to 0.42 um the block shrank from 10,943 to 9,977 um2, and its extracted wiring rose from 981 to 1,125 fF. Moving the replica and reference devices to the left edge then brought it to 1,016 fF.
- In the previous drawing vcp carried 146 fF, because XMcpb was spread over all three DAC rows and the vcp track crossed the whole block to XMcp. That was about twice the gate load of the stage-1 cascodes.
- Moving Xrcn to the end of its line put XR2sg's vss end 0.32 um from Xrcp's vdd end in the line below, which the router's stub check refused. Xrcn stays first in its line.
- The first draft of the right-edge corner gave vbn 41.7 fF (17.1 fF to xr). The channels still gave their lowest levels to the nets met first from the left, so the replica's nets got the highest levels and long parallel stubs. The NMOS and PMOS channels now give levels from the right, and the vbn mirror was moved next to XMq4, which brought vbn to 27.4 fF.

## Extracted figures

At typical, bias code 8 (`signoff sim signoff/lna_bias.toml bias_block --corner typical`, with and without `--schematic`) the extracted netlist and the schematic agree to every printed digit, since only capacitance is extracted and the bench reads the operating point.

| Figure | Schematic | Extracted |
|---|---|---|
| replica_error_mv | 4.03 | 4.03 |
| vbn (V) | 0.688 | 0.688 |
| vcn (V) | 1.089 | 1.089 |
| vcp (V) | 0.110 | 0.110 |

The replica error over the four corners runs from -5.9 mV (slow_cold) to 12.5 mV (fast_cold) in the extracted run of `signoff run signoff/lna_bias.toml`, which ends SIGNOFF PASS.

Wiring capacitance to every other net, vss included, from build/extracted/lna_bias.spice after `make core`:

| Net | Previous drawing (fF) | Now (fF) | Largest parts now |
|---|---|---|---|
| vcp | 146.2 | 16.4 | vss 6.1, sp 2.5, vcn 2.0, iref 2.0 |
| vcn | 43.0 | 16.4 | vss 5.5, vcp 2.0, outr 1.7, pc 1.6 |
| vbn | 25.0 | 27.4 | xr 8.2, vss 5.6, midr 3.7, sum 3.6 |
| all nets | 1,016 | 885 | |

The block measures 141.80 um by 71.75 um (10,174 um2, against 9,977 um2 before). For comparison, stage 1's own wiring on vcp and vcn is 26.7 and 18.1 fF (build/extracted/lna_stage1.spice).

## Whole amplifier

`signoff sim signoff/closematch_lna.toml sparam --corner CORNER` on the extracted stage 1, cap bank and bias block, with stage 2, the buffer and the decoupling as schematics. The figures for the previous drawing were recorded with the same bench before this change.

| Corner | S11 max (dB) before / now | S21 at 8 GHz (dB) before / now | Re(Zin) at 7 GHz (ohm) before / now | Codes now (bias, cap) |
|---|---|---|---|---|
| typical | -8.36 / -8.99 | 7.07 / 6.72 | 25.7 / 28.0 | 6, 0 |
| slow_hot | -7.50 / -7.90 | 1.58 / 1.28 | 22.6 / 24.0 | 8, 0 |
| fast_cold | -8.51 / -9.32 | 9.82 / 9.29 | 26.5 / 29.7 | 5, 0 |
| slow_cold | -7.49 / -7.93 | 3.61 / 3.25 | 22.5 / 23.9 | 8, 0 |

The real part of the input impedance rises by 1.4 to 3.2 ohm, and S21 at 8 GHz falls by 0.3 to 0.5 dB, because the cascode gates now follow the output more freely. S11 stays above -8 dB at both slow corners. The trim chooses cap code 0 at every corner, so the cap bank has no reach left toward a larger Re(Zin), and the bias block's remaining 16 fF on each line is less than stage 1's own wiring on them.
