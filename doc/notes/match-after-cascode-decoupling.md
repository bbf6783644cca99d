# Input real part fell when the cascode gates were decoupled

Re(Zin) at 7 GHz fell from 38 ohm to 22 ohm when 2 pF was put on the stage-1 cascode gates, and
S11 at 6.5 GHz rose above -8 dB at typical (sparam bench, schematic).

Cause: the undecoupled cascode gates moved with the output through Cgd, which added a real part
at the input that the exact relation of the plan does not hold. With the gates held, the match
is the plan's relation alone, and with C_L near 250 fF rather than 105 fF it gives only about
7 ohm of device resistance.

Fix so far: the stage-1 PMOS went from 96 um to 64 um (and its cascode to 48 um), which lowers
the input capacitance, and the gate inductor from 1.9 nH to 2.4 nH, which raises R_dev as the
square of omega Lg. Re(Zin) is now 26 ohm and S11 is -8.7 dB at typical and fast_cold, but
-6.9 dB at the slow corners (whole signoff run, schematic). The cap trim picks code 0 (least
C_L) everywhere. The s11 row stays pending for the slow corners.
