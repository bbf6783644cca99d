# Buffer gain into 50 ohm stopped near 0.45

The follower into 50 ohm gave 0.42 to 0.45 from 4.4 to 8.8 mA (sparam bench, schematic),
against 0.59 in the budget.

Cause: at L = 0.13 um the output conductance of the follower and of its sink (8 and 10 mS)
stands beside the 20 mS of the load and the body effect, so the gain is near
gm / (gm + gmb + gds + 20 mS) whatever the current.

Fix: the sink is 200 um at L = 0.3 um, which halves its gds, and the follower is 150 um at
8 mA. The buffer gives 0.49. The rest of the gain comes from stage 1 at 1.9 mA.
