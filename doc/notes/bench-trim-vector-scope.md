# Trim procedure lost its vectors

The first trim procedure stopped with "Wrong format in line 'alterparam bit0='".

Cause: ngspice creates a vector made by let in the current plot. Vectors made after the
first op lived in that op's plot, and the destroy all after each trim run removed them.

Fix: every vector of the procedure is made before the first analysis, in the constant plot,
which destroy all leaves. The other benches follow the same rule.
