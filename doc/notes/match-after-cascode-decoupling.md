# Input real part fell when the cascode gates were decoupled

Re(Zin) at 7 GHz fell from 38 ohm to 22 ohm when 2 pF was put on the stage-1 cascode gates, and
S11 at 6.5 GHz rose above -8 dB at typical (sparam bench, schematic).

Cause: the undecoupled cascode gates moved with the output through Cgd, which added a real part
at the input that the exact relation of the plan does not hold. With the gates held, the match
is the plan's relation alone, and with C_L near 250 fF rather than 105 fF it gives only about
7 ohm of device resistance.

Status: open. The cap trim already picks code 0 (least C_L). The ways left are a smaller
C_L (smaller stage-1 cascodes and stage-2 input) and a larger gate inductor with smaller
input devices, which the next round of sizing must weigh against gain and noise. The s11
row stays in signoff/pending.
