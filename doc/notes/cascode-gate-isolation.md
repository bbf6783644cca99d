# Match resting on the cascode-gate route

S11 at the slow corners was met by 0.06 dB, and 40 fF of route on vcn and vcp in place of the
20 fF estimate failed it (-7.87 dB at slow_hot, design review of the drawn core, case 29).

Cause: the stage-1 cascode gates were tied straight to lna_bias. Their swing with the output
gives about half of Re(Zin), and the only thing holding them at 7 GHz was the route, which no
layout had fixed.

## Fix

Each gate takes its bias through a 20 kohm rhigh at the stage end of vcn and vcp and is held
by a 5 um by 5 um cap_cmim (39 fF) to its own rail, vss1 for the NMOS cascode and vdd1 for the
PMOS. At 7 GHz the gate then sees its MIM and the stage's own wiring, and the route sits behind
20 kohm. A shunt heavy enough to hide the route (13 mS) would hold the gates like 300 fF and
cost about 1.5 dB of S11 at slow_hot, so the series element is the only one that isolates
without holding.

The MIM sets the match against the gain: a larger one holds the gate harder, which lowers
Re(Zin) and raises S21. 55 fF was tried first. With it the margin to -8 dB fell short of
0.5 dB at the slow corners with 0.03 nH on each ground (figure of that run not kept), so the
MIM went to 39 fF, and S21 at 8 GHz and typical fell from 6.05 to 5.84 dB (sparam, extracted
core). Lg stays 2.1 nH, since the trimmed S11 at 7 GHz is -12 to -15 dB at every corner and the
band edges set the row.

The resistor's noise reaches the gate through about 1/(w^2 C^2 R). The plan's estimate puts it
near 0.2 dB of NF at typical for 10 kohm, and it falls as 1/R, so 20 kohm costs about half of
that. NF at 7 GHz and typical is 4.09 dB on the extracted core (whole sign-off run), against
3.98 dB before the split ground and this change, which together cost the 0.11 dB. We did not
run them apart.

## Margin

`make review` runs the sparam bench on the extracted core at both slow corners and with the
opposite passive corners (review/match.toml), with 20 and 80 fF of route on vcn and vcp and 0.03
and 0.1 nH on each ground:

| Corner | S11, 0.03 nH (dB) | S11, 0.1 nH (dB) |
|---|---|---|
| slow_hot (wcs passives) | -8.78 | -9.11 |
| ss, 85 C, bcs passives | -9.13 | -9.48 |
| slow_cold (bcs passives) | -8.98 | -9.35 |
| ss, 0 C, wcs passives | -8.60 | -8.96 |

The route moves S11 by less than 0.001 dB in every case, and the least margin is 0.60 dB
(ss, 0 C, wcs passives, 0.03 nH).
