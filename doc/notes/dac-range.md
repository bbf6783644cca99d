# Bias code at the end of its range at ff

At ff the nominal bias code was 3, and 2 of 30 mismatch samples trimmed to code 0, the end of the
4-bit range (design review of the drawn core, case 31). A part at that end has no code left to
correct it.

Cause: the DAC's fixed part was 24/32 of iref (code 8 gave iref), which put the code for the
1.8 mA target near the middle at typical and low on the fast process.

Fix: the fixed part is 20 units (XMdfix, 20 fingers of 0.5 um by 2 um), so code 12 gives exactly
iref and the DAC spans 20/32 to 35/32 of it. The nominal codes are now 9 (tt), 10 (ss) and 7
(ff). The trim with 30 mismatch samples at each process (`make review`, run codes, extracted
core) gives:

| Process | Bias codes | Samples at each code |
|---|---|---|
| tt | 6 to 11 | 6: 5, 7: 8, 8: 5, 9: 4, 10: 7, 11: 1 |
| ss | 7 to 12 | 7: 3, 8: 7, 9: 4, 10: 6, 11: 7, 12: 3 |
| ff | 4 to 9 | 4: 2, 5: 5, 6: 7, 7: 6, 8: 6, 9: 4 |

Every sample sits at least three codes from either end, and the stage-1 current is within
-1.86 to 1.76 % of its target.
