# Stage-1 layout wiring

The first drawn lna_stage1 was DRC-clean apart from minimum-area errors (M1.d to M4.d) on single-cut via stacks, which stood alone at the level-shift devices, the bias resistors and the substrate tap. We gave those stacks 2 x 2 cuts, and `signoff run signoff/lna_stage1.toml` then passed DRC.

The first LVS-matched layout gave 1.64 dB of gain from in to out at 7 GHz and typical on the extracted netlist (`signoff sim signoff/lna_stage1.toml stage1_block --corner typical`), against 2.89 dB on the schematic (same command with `--schematic`). The cascode gates had a Metal3 strap over their Metal1 one, and that strap ran over every out line of the cascodes, so out carried 49 fF of wiring, 23 fF of it to vcn and vcp. We removed the Metal3 straps and fed each cascode gate from one end. The extracted gain rose to 1.84 dB with 41 fF on out.

## Where the wiring capacitance sits

Most of what remains on out, xn and xp belongs to the PCells themselves, where each finger's source and drain contact stripes face each other at 0.35 um. We extracted a trial stack with its out wiring removed (Magic with the kit's rules, outside signoff), and the bare cascode drain stripes alone gave 11.5 fF to xp and 7.9 fF to xn. The 12 fF from xp to vcp did not move when the vcp strap was narrowed or moved, so it comes from the Mp2 gate fingers over the xp well.

The gate nets were larger than their capacitors explain. Removing the Xcin plates lowered gn to vss by 14 fF only. The other 25 fF is the rest of the gn wiring, mostly the 0.3 um poly bar and the 0.5 um Metal1 strap under Mn1 and the vss lines that cross them, and narrowing that strap took 3 fF off.

## Narrow gate straps

The Metal1 strap over each gate bar is now 0.2 um wide and centred on the bar, and the out bus between the cascode rows is 0.5 um wide instead of 0.8 um. Nothing else moved. Figures are from `signoff extract signoff/lna_stage1.toml lna_stage1` (extracted layout, wiring capacitors summed per net):

| Net | Before (fF) | After (fF) | Largest parts after |
|---|---|---|---|
| out | 41.0 | 37.6 | xp 11.5, xn 7.6, vss 7.1, vcp 6.5 |
| xn | 29.3 | 29.3 | vss 13.3, out 7.6, gn 4.7 |
| xp | 41.1 | 41.1 | vcp 12.1, out 11.5, vdd1 9.0 |
| gn | 52.1 | 49.3 | vss 37.2, xn 4.7, in 2.6 |
| gp | 41.0 | 36.0 | vdd1 18.9, vss 11.2, xp 3.4 |

`signoff run signoff/lna_stage1.toml` passes with the stage gain at 1.96 dB (extracted, typical), up from 1.84 dB. The block stays 138.5 um x 100.0 um.

## Layouts that were not kept

We tried two denser stacks, and both extracted worse on xp and no better on xn:
- A Metal2 out bus over the fingers of each cascode, linked across the two gate straps, with the xp bar inside the Mp2 well and its taps at the row ends. This gave out 39.5 fF, xn 30.0 fF and xp 43.6 fF, because the bus sits over the xn and xp source stripes.
- The same rows with one out bus between the straps, 0.2 um below the Mp2 well. This gave out 39.5 fF and xp 43.1 fF, because the bus edge fringes into the xp well.

So the out bus must stay clear of both the source stripes and the Mp2 well. The row order and spacing of the first layout already do that, and further gains on out, xn and xp need fewer or shorter contact stripes, which the frozen sizing does not allow.

## The whole amplifier

`signoff sim signoff/closematch_lna.toml sparam --corner typical --out build/compact_sparam` runs stage 1, the cap bank and the bias generator extracted, and stage 2, the buffer and the decoupling as schematics. At typical:

| Figure | First layout | Narrow straps |
|---|---|---|
| S21 at 8 GHz (dB) | 6.79 | 7.07 |
| S21 at 6 GHz (dB) | not recorded | 13.97 |
| S11 maximum (dB) | -7.92 | -8.36 |
| Re(Zin) at 7 GHz (ohm) | 25.0 | 25.7 |

The first-layout figures are from the same command before this change.
