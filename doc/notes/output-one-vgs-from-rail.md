# Self-biased outputs sat one Vgs from a rail

With no DC in the self-bias resistors, the stage-1 output rests at vdd1 - |Vgs| of Mp1 and
the stage-2 output at Vgs of its NMOS. At slow_cold (ss, 1.08 V, 0 C) that leaves the NMOS
pair of stage 1 and the PMOS pair of stage 2 short of headroom, and at fast corners the other
pair. The offset that is needed changes sign between slow_cold and fast_cold, so a fixed
tracking current cannot remove it.

Fix in stage 1: Xmsh sinks and Xmpu sources a small current at the node between the output
and Mp1's gate filter, so that the gate sits below or above the output as needed. The replica
in lna_bias carries the same network, and the error amplifier drives vls so that the replica
output sits at vdd/2. For a while the reference was 0.46 vdd, to give the PMOS pair more room,
but the specification holds the replica at mid-supply, so it is back at vdd/2.

Fix in stage 2: a small inverter senses the output through a 500 kohm and 2 pF lag and pushes
or pulls up to about 1 uA into the self-bias filter node, which holds the output within 30 mV
of vdd/2 at the four corners and at ff, 85 C, 1.32 V (scratch benches of the first cut), and
within 45 mV over ten samples at typical and slow_cold (make review, schematic).

Note that the error amplifier now drives the level-shift current, not vbn. vbn is the gate of
a cascoded 1/16 copy of Mn1 fed by the trim DAC, so the trim still sets the stage current.
