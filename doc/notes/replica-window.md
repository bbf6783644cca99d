# Start-up missed at slow_hot by the replica window

With the reference back at vdd/2 and longer level-shift sinks (0.375 um by 10 um), the startup
bench read 11 us at slow_hot, which is an unsettled run: the replica output rested at
0.520 V against 0.540 V, 20.3 mV off, just outside its 20 mV window (whole signoff run,
schematic).

Cause: at slow_hot the sinks need more gate voltage than the error amplifier's output can give
below its PMOS load, so the loop ran out of range rather than out of gain. A longer load made it
worse (0.511 V), because it raised the load's Vgs.

Fix: both sinks are 0.75 um by 10 um, so the same current needs less gate voltage. That raised the
loop gain and cut the bias loop's phase margin to 29 degrees, so the compensation capacitor went
from 1 pF to 2.5 pF. The startup bench now settles in 2.2 to 5.0 us and the bias loop keeps 64 to
72 degrees over the four corners (startup and loop benches, schematic).
