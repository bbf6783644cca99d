# Compression bench past its time-out

A clean-clone CI run (`bash .ci/run`, empty HOME) ended SIGNOFF FAIL on closematch_lna with one
error: the ip1db row gave no value, because the compression bench at typical had not finished
after its 25 minutes. The tree's circuits and benches were those of the last green CI run; only
documents had changed.

Cause: the bench's run time, not the circuit. The deck holds seven powers for 300 ns each and
steps at 5 ps through about 2.4 us, on the extracted stage 1, cap bank and bias generator. On
the machine of that run (eight cores of a 2.0 GHz Xeon), `signoff sim
signoff/closematch_lna.toml compression --corner typical` alone took 1439 s (24 minutes) and gave
-19.45 dBm, the figure of the whole sign-off run in the README. Beside the other benches of a
whole run it took longer than 25 minutes. The design note on the stepped tone gives 630 s for an
earlier circuit, and the last green CI run finished in 17 minutes all told; what machine those
ran on is not recorded. On this one, 25 minutes left no room.

Fix: the compression bench's time-out in `signoff/closematch_lna.toml` is 60 minutes. The deck,
its holds and its steps are unchanged, so the figure is the same; a run that hangs still fails,
after an hour. The next clean-clone CI run finished it, with -19.45 dBm, its spec checks taking
1394 s in all.
