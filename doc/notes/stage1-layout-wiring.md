# Stage-1 layout wiring

The first drawn lna_stage1 was DRC-clean apart from minimum-area errors (M1.d to M4.d) on single-cut via stacks, which stood alone at the level-shift devices, the bias resistors and the substrate tap. We gave those stacks 2 x 2 cuts, and `signoff run signoff/lna_stage1.toml` then passed DRC.

The first LVS-matched layout gave 1.64 dB of gain from in to out at 7 GHz and typical on the extracted netlist (`signoff sim signoff/lna_stage1.toml stage1_block --corner typical`), against 2.89 dB on the schematic (same command with `--schematic`). The cascode gates had a Metal3 strap over their Metal1 one, and that strap ran over every out line of the cascodes, so out carried 49 fF of wiring, 23 fF of it to vcn and vcp. We removed the Metal3 straps and fed each cascode gate from one end. The extracted gain rose to 1.84 dB with 41 fF on out.

What remains is mostly set by the topology rather than the routing:

| Net | Wiring, extracted (fF) | Largest part |
|---|---|---|
| out | 41.0 | xp 11.5, vcp 8.6, xn 7.6 |
| gn | 52.1 | vss 39.9, mostly the Xcin bottom plate |
| xp | 41.1 | vcp 12.1, out 11.5, vdd1 9.0 |
| xn | 29.3 | vss 13.3, out 7.6 |
| in | 8.6 | vss 5.8 |

The real part of the stage's input impedance falls from 15.7 ohm on the schematic to 10.4 ohm on the extracted netlist at typical, because the gate node carries the extra capacitance. The match of the whole amplifier must be checked again once the drawn stage is in the models configuration.
