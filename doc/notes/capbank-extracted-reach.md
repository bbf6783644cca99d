# Cap-bank reach after extraction

The capbank_block bench of signoff/lna_capbank.toml measures the bank alone at 7 GHz, with out
held at vdd/2. Extraction of the first drawing cost about a fifth of the schematic's reach,
almost all of it at code 0.

| Corner | Code 0, fF (sch / ext) | Code 7, fF (sch / ext) | Reach, fF (sch / ext) | Q at code 7 (sch / ext) |
|---|---|---|---|---|
| typical | 14.9 / 26.0 | 43.6 / 49.0 | 28.7 / 23.1 | 9.8 / 10.3 |
| slow_hot | 15.3 / 26.9 | 46.9 / 51.9 | 31.6 / 25.0 | 6.2 / 6.6 |
| fast_cold | 14.4 / 25.0 | 39.7 / 45.2 | 25.3 / 20.3 | 13.2 / 13.9 |
| slow_cold | 14.3 / 24.9 | 39.3 / 44.6 | 25.0 / 19.7 | 8.4 / 9.0 |

Figures are from `signoff sim signoff/lna_capbank.toml capbank_block`, with `--schematic` for
the schematic and without it for the extracted layout.

Cause: at code 0 each group of units sits in series with its switch node, and the drawn node
adds its bottom plates, the Metal4 drops under the dummy row, the Metal3 bus and the switch
drains. The extraction gives 15.1 fF of wiring on the bit-2 node, 9.3 fF on bit 1 and 4.2 fF
on bit 0, against 25.2, 12.6 and 6.3 fF of units. The out strip adds 5.6 fF, which both codes
carry. Moving the bit-0 switch under the middle unit shortened its bus and left the reach where
it was, so the loss is the node capacitance itself rather than one long wire.

The Q at code 7 is set by the switches' on-resistance in series with the units, and is about 10
at typical on both views.
