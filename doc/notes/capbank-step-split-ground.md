# Cap-bank step below its window at fast_cold

After the split ground, the S21 step of the cap bank (code 0 less code 7, 7 GHz, trimmed bias)
fell to 0.490 dB at fast_cold, under the project row's 0.5 dB (CI run of the split-ground
commits, extracted core). It had been 0.53 to 0.75 dB over the corners.

Cause: the step fell by about 8 % at every corner, with the ground bonds, the split ground and
the cascode-gate isolation as the only changes to the stage-1 load. We did not run them one at
a time to split the loss between them.

Fix: the unit capacitor went from 2 um to 2.2 um a side (6.3 to 7.6 fF), redrawn by `make
core`, which keeps the switches and their Q. The step is now 0.63 dB at fast_cold and 0.87 dB at
slow_hot (capbank bench, extracted core), and the bank's reach on its own bench is 25.9 to
32.7 fF over the corners, inside its 15 to 40 fF window.
