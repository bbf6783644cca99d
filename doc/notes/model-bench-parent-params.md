# Model bench stopped on the parent's parameters

After the split ground, the model bench ended in an ngspice error at every corner ("Undefined
parameter [rsub]", then croute), so model_s21 and model_s11 gave no value in CI.

Cause: lna_analog now reads two parameters of its own file (the substrate resistor and the
cascode-gate route loads), set by a .param line above the subcircuit so that a review can sweep
them. The bench's split copy of the parent took the subcircuit's body alone.

Fix: the split copy carries the parent file's top-level .param lines
(`closematch/model_bench.py`), and the unit test of the split checks that they come first. The
model bench at typical then gives model_s21 0.25 dB and model_s11 -13.3 dB (extracted core).
