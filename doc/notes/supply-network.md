# Supply network and on-chip decoupling

The tester feeds vdd and vdd1 each through a bond wire and pad of 1 nH and 0.2 ohm, so the
macro's supply pins sit behind an inductor that is 44 ohm at 7 GHz. Without decoupling this
costs S21 about 7 dB at 8 GHz (3.89 dB against 11.01 dB at typical, sparam bench, schematic),
because the stage supplies move with the signal current.

## Decoupling

lna_decap holds both supplies with cap_cmim alone. Each supply gets two banks:

| Bank | Capacitance | Series resistance | Job |
|---|---|---|---|
| RF bypass | 22 pF (3 units) | none | holds the rail near 1 ohm at 7 GHz |
| Damped bank | 59 pF (8 units) | 6.5 ohm (rsil) | damps the resonance of the bond wire with the whole bank |

A unit is 70 um x 70 um (7.36 pF), just under the 8 pF that one cap_cmim may hold, and the 22
units take about 0.11 mm2. The damping resistor sits near sqrt(L / C) of the whole bank, which
gives the least Q. A larger bypass bank lowers the impedance at 7 GHz but raises the Q, since
the damped bank then carries less of the resonance.

We took the Q from the impedance seen at each supply pin, with the whole amplifier on it
(one-off AC runs of the DUT netlist with a 1 A AC current into the pin, trimmed codes not
applied, schematic):

| Corner | Pin | Peak | At | Q (half-power width) | At 7 GHz |
|---|---|---|---|---|---|
| typical | vdd | 6.3 ohm | 0.97 GHz | 0.90 | 1.02 ohm |
| typical | vdd1 | 7.3 ohm | 0.81 GHz | 0.93 | 1.02 ohm |
| slow_hot | vdd | 7.7 ohm | 1.01 GHz | 1.18 | 0.94 ohm |
| slow_hot | vdd1 | 8.5 ohm | 0.89 GHz | 1.19 | 0.94 ohm |
| fast_cold | vdd | 5.8 ohm | 0.86 GHz | 0.75 | 1.11 ohm |
| fast_cold | vdd1 | 7.3 ohm | 0.72 GHz | 0.97 | 1.12 ohm |

A lumped model of the network (the bond wire, both banks, the kit's 55 mohm in each
cap_cmim, the amplifier taken as open) puts the worst Q at 1.21 over capacitance of 0.9 to 1.1
and resistance of 0.8 to 1.2 times nominal.

## Amplifier with and without the network

Both columns come from the same circuits, trimmed as in production. The ideal supply is the
same testbench with the bond wire set to 1 fH and 1 uohm (`--at lbond=1e-15 --at
rbond=1e-6`). Runs: `signoff sim signoff/closematch_lna.toml sparam` and `noise`, at each
corner, schematic, on the circuits before the stage-1 input devices were split into two
instances each.

| Corner | Figure | Bond wire and decoupling | Ideal supply |
|---|---|---|---|
| typical | S21 at 6 GHz | 17.60 dB | 17.60 dB |
| typical | S21 at 7 GHz | 14.71 dB | 14.72 dB |
| typical | S21 at 8 GHz (lowest in band) | 10.99 dB | 11.01 dB |
| typical | S11, highest from 6.5 to 7.5 GHz | -8.69 dB | -8.74 dB |
| typical | mu, lowest from 1 to 20 GHz | 1.326 | 1.505 |
| typical | mu, lowest from 0.1 to 1 GHz | 1.010 | 1.010 |
| typical | NF at 7 GHz | 2.91 dB | 2.90 dB |
| slow_hot | S21 at 6 GHz | 9.19 dB | 9.26 dB |
| slow_hot | S21 at 7 GHz | 6.52 dB | 6.59 dB |
| slow_hot | S21 at 8 GHz (lowest in band) | 2.86 dB | 2.93 dB |
| slow_hot | S11, highest from 6.5 to 7.5 GHz | -6.74 dB | -6.79 dB |
| slow_hot | mu, lowest from 1 to 20 GHz | 1.450 | 1.596 |
| slow_hot | mu, lowest from 0.1 to 1 GHz | 1.013 | 1.012 |
| slow_hot | NF at 7 GHz | 5.70 dB | 5.67 dB |

The trim finds the same codes both ways (bias 7, cap 0 at typical, bias 8, cap 0 at
slow_hot). S21 and NF stay within 0.07 dB, S11 within 0.05 dB. The lowest mu from 1 to 20 GHz
falls by 0.15 but stays well above 1.

## Stability below the band

The lowest mu from 0.1 to 1 GHz with the bond wires and decoupling (sparam bench, schematic):

| Corner | mu_min_low |
|---|---|
| typical | 1.010 |
| slow_hot | 1.013 |
| fast_cold | 1.008 |
| slow_cold | 1.010 |

Every corner holds above 1, with the same thin margin that the ideal supply gives. The
margin comes from the stage gain below the band (design note on the gain below the band),
not from the supply.
