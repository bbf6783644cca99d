# Operating point fell back to a transient

Every bench reported that its operating point converged only by ngspice's transient fallback,
with a singular matrix at the output pin and inside the input block capacitor.

Cause: the RF pins sit between the macro's own DC blocks and the 20 pF blocks of the bench, so
they had no DC path at all.

Fix: a 200 kohm rhigh holds the input pin (ahead of the gate inductor) and a 50 kohm rhigh holds
the output pin at DC. The input one adds about 0.0003 to F.
