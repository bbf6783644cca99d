# Sizing map of the whole chain

We mapped stage 1, the cap bank, stage 2 and the buffer together at typical and slow_hot
before resizing the circuits. The map is `make explore` (`closematch/explore.py`), a design
study and no sign-off figure. It uses the kit's sg13_lv devices and cap_cmim, the real cap bank
at code 4, and ideal servos in place of the bias network: each stage current is set, each input
device is held at its Vdsat plus a margin through its cascode gate, and each output sits in the
middle of its window. The servos act at DC only. Every coupling capacitor gets a bottom plate of
0.8 % plus 7 fF, and every servo is held between the rails, as a real bias network would be. The
gate inductor (Q of 10) is swept from 1.6 to 4.6 nH and each point keeps the Lg with the best
worst margin. The same current is used at both corners.

## The plan's point under four conditions

Stage 1 at 2.3 mA (Mn1 50 um, Mn2 40 um, Mp2 48 um, Mp1 43 um), stage 2 at 1.5 mA, buffer
6 mA, 5 pF input block.

| Bottom plates | Bias within the rails | Lg (nH) | S21 at 8 GHz, slow_hot (dB) | NF slow_hot (dB) | S11 typical / slow_hot (dB) | S21 at 7 GHz, typical (dB) |
|---|---|---|---|---|---|---|
| no | no | 3.0 | 10.6 | 3.70 | -8.4 / -9.1 | 18.1 |
| no | yes | 3.0 | 9.3 | 4.45 | -8.1 / -6.2 | 18.2 |
| yes | no | 2.0 | 8.0 | 4.17 | -5.2 / -6.1 | 15.0 |
| yes | yes | 1.8 | 6.1 | 5.62 | -4.0 / -3.3 | 14.8 |

Without the plates and with the servos free to leave the rails we get close to the figures of
the plan's second edition. The bottom plates cost about 2.6 dB of S21 at slow_hot and 3 dB of
S11, mostly through the input node, where the 5 pF block and the PMOS coupling add 66 fF to the
input capacitance. Holding the cascode gates within the rails costs another 1.3 dB, because at
slow_hot the cascodes' Vgs (0.7 to 0.85 V with body effect) leaves the input devices short of
Vdsat even with the NMOS cascode gate at vdd or the PMOS one at ground.

## Random maps

Three maps of random points (fixed seeds), each at both corners and 16 values of Lg:

| Map | Points | Best S21 at 8 GHz, slow_hot (dB) | Its S11 typical / slow_hot (dB) |
|---|---|---|---|
| large devices, 1.5 to 3.2 mA | 120 | 7.7 | -5.4 / -5.3 |
| small devices, 0.8 to 2.2 mA | 80 | 7.2 | -5.0 / -4.6 |
| wide cascodes in wells of their own, 1.5 to 3.0 mA | 100 | 8.0 | -5.8 / -5.4 |

Of the 4,800 combinations of point and Lg, five meet S21, S11 and NF at typical, and those fall
to 6.7 dB or less of S21 at slow_hot. No combination meets S21 or S11 at slow_hot. On this map,
with the kit's parasitics and a bias that stays within the rails, the S21 row at the slow
corners is out of reach of this topology, and so are S11 and NF there together with S21.

## What the map taught

- A smaller input block (2 pF) and PMOS coupling (1 pF, or less) give back part of the input
  node (about 0.6 dB at slow_hot).
- A PMOS cascode in a well tied to its source, and cascodes wider than the input devices, give
  the input devices their Vds (0.8 to 1.3 dB at slow_hot). Much wider cascodes cost more in
  output capacitance than they win.
- Moving the coupling plates to the far side changes less than 0.1 dB.
- Cascode-gate decoupling is a lever that the ideal servos cannot show, because they hold the
  gates at AC ground. On the transistors, leaving the stage-1 cascode gates undecoupled raises
  Re(Zin) from 22 to 31 ohm (S11 at typical from -7.3 to -10.4 dB, schematic) for 1.2 dB of S21
  and 0.5 dB of NF.

## The point chosen

The first circuit's stage 1 kept its input pair (64 um NMOS and PMOS), with the levers above:
cascodes of 3/4 and 9/8 of the input devices, the PMOS one in its own well, a 2 pF input block
and 1 pF PMOS coupling, undecoupled cascode gates, Lg of 2.1 nH, stage-2 NMOS input and cascode
of 32 and 48 um, and a 70 um buffer at 4 mA. The trim target went from 1.9 to 1.8 mA, which
deepens S11 at the slow corners by 0.15 dB for 0.4 dB of S21. The transistor sweeps behind these
choices are in the design note on the S21 attempts.

Of the twelve S21, S11 and NF items over the four corners, this point meets six on the extracted
core (S11 everywhere, NF at typical and fast_cold), and it meets the compression row. On the
schematic, before the layouts and with a 2.0 nH gate inductor, leaving the cascode gates
undecoupled met eight of the twelve against four with the gates decoupled. It draws about 10 mW, under half the
power limit, because more current in stage 2 or the buffer loaded the stage before it and lost
gain. The figures of every row are in the README.
