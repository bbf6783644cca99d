# Replica outside its window at ff, 85 C and 1.32 V

At the crossing of ff transistors, 85 C and 1.32 V, the replica output rested 27 to 31 mV above
vdd/2, outside the 20 mV window of the start-up check, so the startup bench read 11 us there
(make review, schematic and extracted core). The corners of the lock were not affected.

Cause: the level-shift sinks need only 0.47 V of gate there. The error amplifier's output vls
cannot go much below the replica output less one threshold of the input pair, because the pair's
output device then leaves saturation. At the crossing XMe2 sat 77 mV inside triode, the
amplifier lost its gain, and the loop stopped short. A wider or narrower pair moves the tail with
the input, so it does not help (tried on the schematic: 27 to 48 mV and 18 mV, the latter with
the tail sink in triode at slow_hot).

Fix: both sinks (XMsh in stage 1, XMshr in the replica) go from 0.75 um to 0.5 um wide at 10 um,
so the same current needs about 60 mV more gate at every corner. The amplifier's top limit had
0.27 V to spare at slow_hot, and keeps 0.17 V. On the extracted core start-up at the crossing
now takes 1.52 us, slow_hot 4.37 us as before, and the bias loop's phase margin at typical rose
from 50.9 to 59.6 degrees (signoff sim startup and loop). The op bench on the schematic puts the
replica 14.8 mV above vdd/2 at the crossing, and 9.3 to 9.6 mV below it at the slow corners,
where it was 5 mV.
