# Bias generator layout wiring

lna_bias is drawn in rows over their taps. Each device's rail stripes run down to the tap on Metal1, and every other stripe and gate strap rises on Metal2 into a channel of Metal3 tracks above its row, one track a net. Metal4 buses join a net's tracks across the channels and land on the rails. Xcc and Xcmidr sit on Metal5 and TopMetal1 over the devices, with their bottom plates on vss.

The trim DAC mirrors and the other iref mirrors (all 0.5 um by 2 um fingers) are one common-centroid array of three rows, point-symmetric about the middle unit (XMd1), with tied dummies at the row ends. XMd0 has a single finger, which no drain stripe shared by two fingers can hold, so it closes the middle row at its right end, where that row has no dummy.

## Failures met

- The first layout failed LVS on sum. The script closed the middle DAC row by replacing its last two stripes rather than its last one, so one finger ran from sum to d0. It now replaces only the dummy's outer stripe (`signoff extract signoff/lna_bias.toml lna_bias`).
- The first DRC run (`signoff run signoff/lna_bias.toml --only drc`) gave five errors. M1.d was the drain stripe of the 0.3 um XMpur finger, which now gets a Metal1 patch under its via. TM1.a came from a 1.64 um TopMetal1 wire that ended halfway over the 1.26 um top plate of the 2 um Xcmidr, and the wire now covers the whole plate. TM1.b was the vls wire passing 1.55 um above the Xcc top plate, and it was moved 0.5 um higher.
- With the Metal3 track pitch cut from 0.5 to 0.42 um the block shrank from 10,943 to 9,977 um2, and its extracted wiring rose from 981 to 1,125 fF. Moving the replica and reference devices to the left edge then brought it to 1,016 fF.

## Extracted figures

At typical, bias code 8 (`signoff sim signoff/lna_bias.toml bias_block --corner typical`, with and without `--schematic`) the extracted netlist and the schematic agree to every printed digit, since only capacitance is extracted and the bench reads the operating point.

| Figure | Schematic | Extracted |
|---|---|---|
| replica_error_mv | 4.03 | 4.03 |
| vbn (V) | 0.688 | 0.688 |
| vcn (V) | 1.089 | 1.089 |
| vcp (V) | 0.110 | 0.110 |

The replica error over the four corners runs from -5.9 mV (slow_cold) to 12.5 mV (fast_cold) in the extracted run of `signoff run signoff/lna_bias.toml`.

| Net | Wiring, extracted (fF) | Largest part |
|---|---|---|
| vcp | 146.2 | pc 30.9, iref 25.3, midr 24.2, tail 21.7 |
| vcn | 43.0 | vcn2 10.9, pc 10.3, vss 6.2, outr 4.9 |
| vbn | 25.0 | xr 7.5, vss 4.9, midr 3.7, sum 3.6 |

vcp carries the most because XMcpb is spread over all three DAC rows, so its tracks run the width of the array. That is about twice the gate load of the stage-1 cascodes on vcp, which stage 1 leaves undecoupled, so the match of the whole amplifier must be checked again once the drawn bias is in the models configuration.
