Design review
=============

The plan of closematch_lna was read by reviewers who had no part in it and were given only the
specification and the plan. They worked cases by hand and reported the faults they could show.
A second reading of the plan added two cases (S1 and S2). The plan carries the fixes, and each
finding below names the test or run that covers it in this project, with what that run gave.

The figures of the first two tables are those of the first circuit, from the schematic
(sg13_lv transistors, kit passives, estimated wire loads), made by ``signoff sim`` or
``signoff run`` on ``signoff/closematch_lna.toml``. The last table holds the present design,
with stage 1, the cap bank and the bias generator drawn and extracted. The runs that are not
CI rows are made by ``make review`` and were run once for these tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 1
     - The simplified match relation overstated R_dev (11.8 ohm, not 31 ohm), so S11 reached
       -7.6 dB at 7.5 GHz.
     - serious
     - Sized from the exact relation R_dev = G/(G² + B²), no added feedback capacitor.
     - sparam prints ``re_zin_7g`` beside ``re_zin_hand``. At typical 26.3 ohm simulated
       against 18.2 ohm from the relation, with C_L (236 fF) taken from the stage-1 gain.
       S11 is met at typical (-8.8 dB) and missed at the slow corners (-6.8 dB), pending.
   * - 2
     - A stage 2 at 0.3 to 0.5 um would load stage 1 with about 0.5 pF.
     - serious
     - Stage 2 at 0.13 um. Its input is now about 100 fF, above the plan's 60 fF, because the
       capacitive divider at its input cost 10 dB of gain and was removed.
     - sparam prints the stage-2 input from the currents through its coupling capacitors
       (``cin2_ff``, 103 fF at typical), the stage-1 load ``cl_ff`` (236 fF), the gains
       ``a1_7g``, ``a2_7g``, ``a3_7g`` (2.54, 1.62 and 0.50) and S21 at 8 GHz. At typical S21 is 14.8 dB at 7 GHz and 11.1 dB at
       8 GHz.
   * - 3
     - A self-biased stage 2 at 0.13 um runs out of supply at slow_cold and loses current at
       slow_hot.
     - serious
     - Stage 2 takes its current from vbp2 on a coupled PMOS gate, and self-biases its NMOS.
     - sparam and op print ``istage2_ma``: 1.38 to 1.53 mA at typical and 1.11 to 1.22 mA at
       slow_cold over ten samples.
   * - 4
     - Stage 1 copied open-loop from its replica drove stage 2 to a rail with mismatch.
     - serious
     - Stage 1 is AC-coupled to stage 2 and Mp1 self-biases from the stage-1 output.
     - op bench on ten samples (``make review``): at typical vo1 0.58 to 0.63 V and vo2 0.57
       to 0.59 V, at slow_cold vo1 0.52 to 0.58 V and vo2 0.56 to 0.58 V. Neither stage goes
       near a rail.
   * - 5
     - A fixed cascode ladder does not track threshold and leaves no output window at ff,
       85 C, 1.32 V.
     - serious
     - Cascode gates from diode copies plus an Ib Rc drop (rppd, for its spread of about 10 %).
     - op bench (``make review``). At slow_cold the input devices fall 0.06 to 0.17 V below
       Vdsat while the cascodes keep 0.05 to 0.19 V, and S21 and NF miss there. At ff, 85 C,
       1.32 V the cascodes fall up to 0.1 V below Vdsat. Pending.
   * - 6
     - The swings at -22 dBm exceed the device windows, and S21 was budgeted at 7 GHz only.
     - serious
     - Budget at 8 GHz and slow_hot. The stage-2 divider was removed for gain (case 2).
     - compression prints each device's Vds - Vdsat at the peaks at -22 dBm, and the
       compression row is judged at typical.
   * - 7
     - The start-up row read only the stage-1 current, so a latched bias loop passed.
     - serious
     - Settled means stage-1 current within 2 %, replica output within 20 mV of vdd/2, and
       both stage outputs within 20 mV of their operating point and within 0.1 V of vdd/2,
       from vbn (with the stage-2 filter nodes) at 0 and at vdd. An unsettled run counts as
       its own length.
     - startup at every corner: 2.2 to 5.0 us. The swapped-input fault is not written yet
       (pending).
   * - 8
     - A 2.2 us function transient at 1 ps is hours per corner.
     - serious
     - Settling at a 1 ns step, 25 cycles of the tone at 2 ps.
     - function at every corner within the whole ``signoff run``, whose spec check took
       117 s on eight cores.
   * - 9
     - A single feedback resistor in stage 2 turns the match negative near 1 GHz.
     - moderate
     - Two rhigh with a cap_cmim between them.
     - sparam prints ``mu_min_low`` from 0.1 to 1 GHz (1.008 to 1.012 over the corners), and
       loop_stage2 reads 59 to 67 degrees.
   * - 10
     - Start-up through 20 kohm into the source's DC block takes too long.
     - moderate
     - A 5 pF cap_cmim block at the input of stage 1.
     - startup at slow_hot with a 100 pF port block (``make review``): 5.0 us, the same as
       with 20 pF.
   * - 11
     - A 3 dB pad at 290 K cannot catch a wrong reference temperature.
     - moderate
     - Noise referred to 290 K at every circuit temperature.
     - ``tests/test_rf.py``: 2.88, 3.09, 3.49 and 3.01 dB for the pad at 0, 27, 85 and
       16.85 C, and the planted factor of 2 fails them.
   * - 12
     - A cap-bank fault moves model and transistors alike.
     - moderate
     - Caught by the s11 row and a project row on the model's S11.
     - Not built yet. The fault and the rows are pending.
   * - S1
     - Self-biased outputs sit one Vgs from a rail, so both stages lose headroom at
       slow_cold.
     - serious
     - A level-shift current at the self-bias node of each stage. In stage 1 the error
       amplifier sets it through the replica, in stage 2 an output sense inverter does.
     - op bench on ten samples: vo1 and vo2 within 40 mV of vdd/2 at typical and slow_cold.
   * - S2
     - R_dev falls with C_L below 50 ohm, so the cap trim always ends at code 0, and a unit
       ten times too large escapes.
     - serious
     - Held. The trim does pick code 0 at every corner, and the budgets are taken at that
       code. The project row capbank_step holds the S21 change at 7 GHz from code 0 to
       code 7 between 0.5 and 2.5 dB, and the planted oversize unit is to be aimed at it.
     - sparam and trim print ``cap_code`` (0 everywhere). capbank reads 1.25, 1.57, 0.99 and
       1.27 dB at typical, slow_hot, fast_cold and slow_cold. The planted fault is pending.

Review of the first-round changes
---------------------------------

The changes made while the first whole circuit was built (stage-1 centering by a level-shift
current under the error amplifier, no stage-2 divider, stage-2 output centering, the loop test
ports, the pin bleed resistors, a 0.46 vdd reference and the start-up criterion) went through the
same kind of reading, given the specification, the plan and a list of the changes. Nothing was
simulated in the reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - Without the divider, 174 mV at the stage-1 output reaches the stage-2 gates (0.52 of
       Vov), and stage 1 keeps 58 mV (NMOS pair) and 30 mV (PMOS pair) above Vdsat at rest,
       so the input P1dB falls about 5 dB short.
     - serious
     - None yet. The divider cost 10 dB of gain, so the fix is a flatter gain and lower
       current densities in the next sizing round.
     - compression prints Vds - Vdsat at the peaks. The ip1db row is pending with its three
       recorded attempts.
   * - R2
     - The PSP Vdsat of the stage-1 stack exceeds 1.08 V at slow_hot, so no centering works
       there, and S21 and NF miss at the slow corners.
     - serious
     - None yet. The rows are pending with their figures.
     - op bench and sparam at every corner, ``make review`` at slow_cold.
   * - R3
     - Mismatch of the two level-shift sinks and of the 1/16 replica moves the stage-1 output
       by about 12 mV at 1 sigma, more than the PMOS pair's margin at 3 sigma.
     - moderate
     - Both sinks are now 0.75 um by 10 um (the longest the models allow) instead of
       0.3 um by 8 um.
     - op bench on ten samples: the replica error is 0.5 to 9.6 mV at typical and -10 to
       -3 mV at slow_cold, and vo1 stays within 40 mV of vdd/2.
   * - R4
     - A 5-transistor error amplifier with a gain near 13 might leave the replica 28 mV off its
       reference at fast_cold, outside the 20 mV start-up window.
     - moderate
     - Seen at a crossing, not at the corners. The replica missed the window at slow_hot
       first, which stronger sinks fixed (design note on the replica window). At ff, 85 C,
       1.32 V the replica still sits 24 mV high.
     - startup settles at the four corners (2.2 to 5.0 us). The op bench prints
       ``replica_error_mv``, and the crossing is listed as pending.
   * - R5
     - The specification holds the replica output at mid-supply, and 0.46 vdd departs from it.
     - moderate
     - The reference is back at vdd/2.
     - The start-up check judges the replica at half the supply.
   * - R6
     - The start-up states reach only vbn, and stage outputs judged against their own operating
       point would pass a stable but mis-centred stage 2.
     - minor
     - The stage-2 self-bias and sense filter nodes now start at 0 and at vdd with vbn, and
       each stage output must also lie within 0.1 V of mid-supply.
     - startup at every corner, and ``tests/test_settle.py`` with an off-centre output.
   * - R7
     - The stage-1 self-bias loop and the replica's own loop have no measured margin.
     - minor
     - Stage 1 gets a sense port like stage 2, and the loop bench measures its loop. The
       replica's own loop has no port and is not measured.
     - loop prints ``stage1_pm_deg``, 73 to 120 degrees over the corners. The replica loop is
       listed as pending.
