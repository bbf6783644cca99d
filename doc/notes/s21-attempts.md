# S21, NF and S11 over the corners: attempts on the new sizing

S21 from 6 to 8 GHz is missed at every corner once the coupling capacitors' bottom plates and
the bond-wire supply are in the benches, and NF is missed at the slow corners. The sizing map
(design note on the sizing map) finds no point that meets S21 at slow_hot. These are the
attempts made on the transistors after the map, each with `signoff sim signoff/closematch_lna.toml
sparam` (and noise) on the schematic, with the supply network and the plate estimates in the
wire loads. S21 is the lowest from 6 to 8 GHz, which is always at 8 GHz.

| Attempt | Change | S21 typical / slow_hot (dB) | S11 typical / slow_hot (dB) | NF typical / slow_hot (dB) |
|---|---|---|---|---|
| start | first circuit with the plate estimates and the supply network | 8.3 / 2.8 | -6.6 / -6.2 | |
| 1 | input devices get their Vds first (cascode gates from copies raised by Ib Rc, unstarved feeds), cascodes 3/4 and 9/8 of the inputs, PMOS cascodes in their own wells, 2 pF block, 1 pF coupling, Lg 2.2 nH | 8.8 / 3.3 | -7.2 / -6.5 | 3.00 / 4.77 |
| 2 | stage-1 cascodes 1.5 and 2.25 times the inputs (96 and 144 um) | 7.3 / 2.3 | -6.1 / -5.9 | |
| 3 | buffer 70 um at 4 mA instead of 150 um at 8 mA, stage-1 cascode gates undecoupled, Lg 2.1 nH | 8.4 / 2.9 | -10.4 / -8.8 | 3.48 / 5.49 |

Sweeps around attempts 1 and 3, each at typical and slow_hot:

- Lg from 1.8 to 3.0 nH: S11 is deepest near 2.2 nH with the gates decoupled and near 2.0 to
  2.1 nH without, and every 0.2 nH moves S21 at 8 GHz by about 0.4 dB the other way.
- Buffer: 12 mA at 200 um lost 1 dB (its input loads stage 2 while its own gain stays at 0.49);
  70 to 100 um at 4 to 6 mA gained 0.6 to 1 dB.
- Stage-1 current from 1.6 to 2.2 mA (trim target and replica ratio): 0.5 dB at typical,
  nothing at slow_hot, where the input devices sit at their Vdsat.
- Stage-2 current raised by 40 %: 1.7 dB lost at slow_hot (denser devices leave saturation).
- Stage-2 couplings 0.4 instead of 0.6 pF, narrower stage-2 PMOS cascode, wider NMOS pair:
  within 0.4 dB either way.

Cause: at 8 GHz each cascoded stage works into a load near 300 fF (the next stage's input, the
cap bank, its own drains and the plates) with 20 to 27 mS of gm, and the follower gives 0.4 to
0.5 into 50 ohm because its body effect and output conductance stand beside the load. The chain
has about 8 to 9 dB at 8 GHz at typical, and the slow corners take another 5 to 6 dB (mobility at
85 C, and input devices at or below Vdsat at 1.08 V). The S21 row stays pending with its best
figures. NF at the slow corners follows the gain that stage 1 keeps ahead of stage 2.
