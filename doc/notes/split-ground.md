# Oscillation on a real ground return

With the macro's one vss pin returned to the tester ground through 30 pH and 0.2 ohm, mu fell
to 0.26 at typical, and with 0.25 nH a kick at the input set off a steady 1.39 GHz oscillation
at the output (design review of the drawn core, case 27). Every bench had tied vss to node 0.

Cause: the amplifier has 34 to 41 dB of gain below the band, and the input current (source,
stage 1) and the output current (buffer, load) shared one return. Any impedance in that return
is a feedback path around the whole chain.

## Fix

- The tester returns each ground pin through 0.1 nH and 0.05 ohm (several bonds or a downbond),
  written once in `benches/ground.spice`, which the supply network and the block benches
  include. The RF source and load, the supplies and the reference return to node 0, the tester
  ground.
- Stage 1, its cap bank and the vdd1 half of lna_decap sit on a second ground pin, vss1, so the
  input loop closes on vdd1 and vss1 alone. The input pin's DC hold and the gate's route load
  are on vss1 as well.
- The parent joins vss and vss1 through Rsub, the substrate between the two sets of taps.

## Substrate resistance

The SG13G2 Process Specification (section 2.13) gives a p substrate of 50 ohm cm (37.5 to
62.5). We take stage 1 (perimeter 477 um) as ringed by 2 um vss taps 5 um outside its own 2 um
vss1 taps, which the macro's floorplan must draw. Two coplanar strips on a half space give

    R = 2 rho K(k) / (L K(k')),  k = s / (s + 2 w),  k' = sqrt(1 - k^2)

which is 1.31, 1.75 and 2.18 kohm at 37.5, 50 and 62.5 ohm cm. Rsub is 1 kohm, below the
lowest of these, since the deep substrate and the wells also conduct. The design holds at a
third of it (333 ohm). The kit's isolated p-well for stage 1 was not needed for that and is
not used.

## Runs

Extracted core (stage 1, cap bank and bias generator drawn), `make review`, typical unless
named:

| Case | mu, 1 to 20 GHz | mu, 0.1 to 1 GHz |
|---|---|---|
| 0.3 nH each ground, Rsub 333 ohm, typical | 2.22 | 1.022 |
| same, slow_hot | 2.46 | 1.025 |
| same, fast_cold | 1.98 | 1.018 |
| ground inductance 0 to 0.5 nH, Rsub 1 kohm | 1.64 to 2.23 | 1.020 to 1.023 |
| 0.3 nH, Rsub 20 ohm | 1.48 | 1.022 |
| 0.3 nH, Rsub 10 ohm | 0.61 | 0.865 |
| 0.3 nH, Rsub 1 ohm | -0.83 | -0.89 |

mu never falls below 1 in the inductance sweep. It needs the two grounds kept apart by more
than about 10 ohm of substrate, two decades below the estimate. A kick of 149 mV peak to peak
at the output, with 0.3 nH and 333 ohm, rings down to 307 uV at 50 ns, 20 uV at 150 ns and
0.21 uV at 300 ns (-117 dB).

The split costs S21. With 0.1 nH on each ground, S21 at 8 GHz and typical is 5.79 dB against
6.27 dB with no inductance in the returns (same sweep). Part of this comes back as match, since the vss1 bond
degenerates the input (S11 at 7 GHz deepens).

## Catching a shared ground

A design that holds mu at a low Rsub would also hold it with stage 1 wrongly on vss, so mu
cannot catch that error. The power bench prints vss1_share, the current out of the vss1 bond
over stage 1's supply current, held between 0.95 and 1.05. The planted fault
`fault_shared_ground` (stage 1 on vss) gives 0.0002.
