# Input 1 dB compression short of -22 dBm

The compression row (typical only) has been missed in three recorded attempts, all from the
compression bench on the schematic at typical:

| Attempt | Change | Input P1dB | Small-signal gain |
|---|---|---|---|
| 1 | first whole circuit, stage-1 PMOS 96 um, Lg 1.9 nH | -23.9 dBm | 14.1 dB |
| 2 | stage-1 PMOS 64 um and Lg 2.4 nH for the match | -28.3 dBm | 14.7 dB |
| 3 | stage 1 centred at 0.46 vdd, PMOS cascode bias raised | -27.1 dBm | 14.8 dB |

The reference went back to vdd/2, as the specification asks, and the figure is now -28.2 dBm
(whole signoff run, schematic).

Cause: the gain already falls by 0.6 dB at -30 dBm, and at -22 dBm every stage-2 device is
driven below its Vdsat at the peaks (the PMOS pair by 0.2 V). S21 falls by about 3.7 dB from
7 to 8 GHz, so S21 of 11 dB at 8 GHz needs about 14.7 dB at 7 GHz. At -22 dBm that puts about
0.27 V peak on the stage-2 output, while its four devices at 1.2 V keep only about 0.04 V in
all above their Vdsat at rest (PSP's Vdsat is 0.2 to 0.28 V at these densities). The swing
budget of the plan assumed 0.14 V of room for each device.

What is left: a flatter gain from 6 to 8 GHz (less gain at 7 GHz for the same 8 GHz figure),
and lower current density in stage 2, which costs stage-1 load capacitance and therefore gain
and match. The row stays in signoff/pending.
