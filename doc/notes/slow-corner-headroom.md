# Gain and noise collapse at the slow corners

At slow_hot (ss, 1.08 V, 85 C) S21 falls to about 3 to 7 dB and NF rises to 5.5 dB, against
11.1 dB and 2.9 dB at typical (sparam and noise benches, schematic). The operating point shows
the input devices of both gain stages 0.07 to 0.18 V below Vdsat while the cascodes keep 0.1 V.

Cause: four devices in each stack at 1.08 V. Summed over a stack the margin above Vdsat is near
zero or negative for the PMOS pairs at the slow corners, so no split of the cascode bias can
hold all four in saturation. The cascode-bias copies also do not track Mn2 and Mp2 across
corners, because the copies run as diodes at a Vds of about 0.8 V.

Attempts so far (sparam at slow_cold, schematic): with rhigh offsets S21 at 7 GHz was 6.2 dB;
with rppd offsets and rebalanced stage-2 bias it was 8.5 dB. The rows s21, nf and function stay
pending at the slow corners.
