# Loop margins at the trimmed codes

The loop bench now runs the production trim first and measures each loop at the codes that
the trim finds, with the bond wires and lna_decap in place. Each loop is opened by a series
source of 0 V at its test port, so the trim and the operating point see the closed circuit.

| Corner | Codes (bias, cap) | Bias loop | Stage 2 | Stage 1 | Replica |
|---|---|---|---|---|---|
| typical | 7, 0 | 64.7 deg at 16.5 MHz | 60.4 deg at 1.22 MHz | 84.4 deg at 2.51 MHz | 69.5 deg at 191 MHz |
| slow_hot | 8, 0 | 72.0 deg at 5.6 MHz | 62.8 deg at 0.54 MHz | 121.6 deg at 0.45 MHz | 114.7 deg at 38 MHz |
| fast_cold | 5, 0 | 64.6 deg at 20.2 MHz | 59.2 deg at 2.14 MHz | 69.2 deg at 5.28 MHz | 54.4 deg at 252 MHz |
| slow_cold | 8, 0 | 67.0 deg at 10.0 MHz | 66.8 deg at 1.09 MHz | 115.9 deg at 1.04 MHz | 109.0 deg at 65 MHz |

Runs: `signoff sim signoff/closematch_lna.toml loop -j 1 --corner
typical,slow_hot,fast_cold,slow_cold`, schematic. The stage-1 and replica loops keep only
7 to 9 dB of gain at 100 Hz at the slow corners (24 to 28 dB at typical and fast_cold).

## The replica loop

The replica's self-bias loop and the error-amplifier loop both act on the replica's PMOS
gate (midr). With the error amplifier free, an injection at senser read -38 dB at 100 Hz,
rising to +10 dB at 50 MHz with the phase passing through 180 deg there, and crossing 0 dB
twice. That curve is the replica loop divided by one plus the error-amplifier loop, so it
gives no margin of the replica loop, and its encirclement of -1 reflects the error-amplifier
loop left alone without the replica's own feedback. A current kick of 2 uA for 5 ns into outr
with every loop closed settled within about 30 ns with no ringing (one-off transient at
typical), so the closed circuit is stable.

The bench therefore holds the error amplifier's output at AC (1 F at vlsr, for the replica
run alone) and reads the replica loop on its own, as the stage-1 loop that it copies.
