Design review
=============

The plan of closematch_lna was read by reviewers who had no part in it and were given only the
specification and the plan. They worked cases by hand and reported the faults they could show.
A second reading of the plan added two cases (S1 and S2). The plan carries the fixes, and each
finding below names the test or run that covers it in this project, with what that run gave.

The figures of the first two tables are those of the first circuit, from the schematic
(sg13_lv transistors, kit passives, estimated wire loads), made by ``signoff sim`` or
``signoff run`` on ``signoff/closematch_lna.toml``. The last two tables hold the drawn core, with
stage 1, the cap bank and the bias generator drawn and extracted. The runs that are not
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
     - startup at every corner: 2.2 to 5.0 us on the first circuit. The swapped-input fault
       (fault_bias_swap) now fails it in the faults check.
   * - 8
     - A 2.2 us function transient at 1 ps is hours per corner.
     - serious
     - Settling at a 1 ns step, 25 cycles of the tone at 2 ps.
     - function at every corner within the whole ``signoff run``, whose spec check took
       117 s on eight cores. The present function bench powers up the macro top with lna_ctrl
       in the kit's cells and shifts the codes in, and takes about 3.5 minutes of one core
       at typical (``signoff sim`` on the extracted core).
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
     - The project row model_s11 holds the model's S11 at 7 GHz at every corner (-9.29 to
       -11.81 dB). One run on a copy with the planted unit (fault_capbank_unit) moved it from
       -11.01 to -10.48 dB at typical and the transistors' S11 from -10.95 to -10.43 dB, both
       inside the limit, so neither row catches this fault. The project row on the bank's
       step does (design note on the two-port model).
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

Review of the first circuit and of the plan's second edition
------------------------------------------------------------

The first circuit was read against the specification and the plan, with short simulations that
reproduced its README figures. A reviewer then worked the plan's second edition by hand and with
short simulations of the chain under ideal bias, and an exploration of the whole chain followed.
Cases 13 to 26 are theirs. Case T is a slip of a make target found on the way. Figures are from
the extracted core (stage 1, the cap bank and the bias generator drawn and extracted, stage 2,
the buffer and the decoupling schematic), made by ``signoff run signoff/closematch_lna.toml`` on
the tree of that review, before the split ground, unless a row names another run. They were not
run again for the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 13
     - The four-device stacks do not fit 1.08 V. At slow_hot the bias left the input devices
       0.10 to 0.17 V below Vdsat and the cascodes above it, the cascode-bias feeds got 5 to
       8 uA instead of 10 uA, and S21 fell to 3.1 dB.
     - serious
     - The cascode gates come from a copy of each cascode at its density raised by Ib Rc, so
       each input device gets Ib Rc of Vds and the cascode takes the rest. The feeds come from a
       sparse PMOS mirror and an iref sink. The PMOS cascodes sit in wells tied to their sources.
       Partly fixed: with the cascodes' Vgs at 0.7 to 0.78 V the NMOS cascode gate still sits
       within 70 mV of vdd at slow_hot, where the feed runs short.
     - op bench on the schematic (``make review``), slow_hot: stage-1 Mn1 and Mp1 at -0.006
       and -0.063 V from Vdsat, stage-2 inputs at +0.019 and -0.092 V, the cascodes at +0.059 and
       +0.004 V (stage 1). S21 at slow_hot is 1.24 dB on the
       extracted core, and the S21 row is pending (design notes on the sizing map and the S21
       attempts).
   * - 14
     - The cap trim trims nothing: it picks code 0 everywhere, and the 0.3 um hold PMOS loads the
       stage-1 output with about 330 uS when the bank is off.
     - serious
     - The hold devices are 4 um long. The bank's reach is measured and stated. The trim still
       picks code 0, because a smaller stage-1 load deepens the match at every corner of this
       sizing, so the bank is a fine trim that this design does not call on.
     - trim prints S11 at every cap code: -10.91 to -10.49 dB at typical from code 0 to 7, code
       0 in all 30 samples. capbank_step reads 0.53 to 0.75 dB, and the planted ten-times unit
       (fault_capbank_unit) fails it.
   * - 15
     - The supply was ideal; 1 nH in each supply took S21 at 7 GHz from 14.8 to 10.6 dB.
     - serious
     - Every bench feeds vdd and vdd1 through 1 nH and 0.2 ohm. lna_decap holds each rail with
       22 pF and a 59 pF bank behind 6.5 ohm, Q of the resonance 0.75 to 1.19.
     - Design note on the supply network: S21 and NF within 0.07 dB of an ideal supply at
       typical and slow_hot (schematic). mu 1.23 to 1.49 and mu below the band 1.020 to 1.029.
   * - 16
     - Compression was read from a switch-on transient (-28.2 dBm) while the settled
       continuous-wave figure was -24.3 dBm.
     - serious
     - A stepped tone ramped in over 50 ns and 40 ns steps, gain read over the last quarter of
       each 300 ns hold, drift of gain and stage-output means from the quarter before printed.
     - compression at typical: -20.47 dBm, drift -0.01 dB, o1 +1.3 mV, o2 +13 mV at the power
       nearest the compression point; met. ``make compression-long`` holds each power 3 us.
   * - 17
     - 47 to 50 dB of gain at 0.3 GHz and mu of 1.008 to 1.012 below 1 GHz.
     - serious
     - Project row mu_low from 0.1 to 1 GHz. The below-band peak is printed. It was not lowered
       in this round; the stage loads carry it, and any resistive load costs the band.
     - sparam: peak 34.3 to 41.2 dB at 0.2 to 0.3 GHz, mu_low 1.020 to 1.029, met at every
       corner.
   * - 18
     - Devices of 128 to 400 fingers and a 14 um length exceed the kit's PCell limits.
     - moderate
     - Every device is at most 100 fingers, wider ones repeated as instances, lengths at most
       10 um, and the schematic is written as drawn.
     - The three drawn blocks pass DRC and LVS in their own configurations (SIGNOFF PASS).
   * - 19
     - The loop bench ran at the reset codes, and the stage-1 and replica loops had no margin.
     - moderate
     - The loop bench runs the trim first and opens four loops by 0 V sources at test ports;
       lna_bias gained the replica's port senser.
     - loop: bias 50.7 to 62.0, stage 2 60.1 to 70.4, stage 1 51.9 to 96.8, replica 69.9 to
       87.2 degrees over the corners.
   * - 20
     - At densities that fit 1.08 V, width and current set R_dev, and C_L moves it by under
       1 ohm.
     - serious
     - Confirmed by the map; the undecoupled cascode gates add the real part that the width
       cannot.
     - op bench on the schematic at typical: Re(Zin) 38.2 ohm against 16.3 ohm from the relation
       with the gates held, the difference being the cascode gates' own motion. S11 is met at
       every corner (-8.06 to -9.40 dB).
   * - 21
     - At gm/ID 10 the inverter's fT is about 13.5 GHz and S21 at 8 GHz and slow_hot is near
       0 dB.
     - serious
     - No density rule. The sizing came from the map of the whole chain.
     - ``make explore``: best S21 at 8 GHz and slow_hot 8.0 dB over 300 random points with the
       plates and rail-bound bias (design note on the sizing map). Pending.
   * - 22
     - The noise budget of 3.0 and 4.0 dB fails at those densities.
     - serious
     - The budget is taken from the simulated chain.
     - noise: 3.98, 6.16, 3.43 and 4.77 dB over the corners. The nf row is pending at the slow
       corners.
   * - 23
     - Holding 11 dB at 8 GHz at slow_hot puts about 16 dB at 7 GHz at typical, which stage 2
       cannot swing at -22 dBm.
     - serious
     - Held. The present gain is lower (10.3 dB at 7 GHz), which is what lets compression meet
       its row while S21 misses its own.
     - compression at typical: -20.47 dBm with 10.15 dB of small-signal gain, met.
   * - 24
     - With half-width cascodes the PMOS cascode keeps only 16 mV at ss, 1.08 V, 85 C.
     - moderate
     - Superseded by case 26.
     - op bench at slow_hot, schematic: stage-1 Mp2 at +0.007 V from Vdsat.
   * - 25
     - Reading a settled gain needs microseconds of 2 ps steps, hours for twelve powers.
     - moderate
     - CI reads the gain in the last quarter of 300 ns holds at a 5 ps trap step and prints the
       drift; the long run holds 3 us.
     - compression takes about 10.5 minutes of one core at typical; the time of the whole CI
       run is printed by it.
   * - 26
     - The plan's density rule fails; dense devices with the cascodes in triode met every row
       under ideal bias and ideal capacitors, 10.1 to 10.4 dB at slow_hot with the plates.
     - serious
     - The map was redrawn with the plates and with the bias held within the rails, which costs
       another 1.3 dB. No point meets S21 at slow_hot; the point chosen meets the most rows.
     - ``make explore``: the plan's point gives 10.6 dB at 8 GHz and slow_hot without the plates
       and the rails, and 6.1 dB with both. Design notes on the sizing map and the S21 attempts.
   * - T
     - ``make trim CORNER=ss``, as the specification writes it, stopped with "there is no corner
       ss".
     - minor
     - The target maps tt, ss and ff to typical, slow_hot and fast_cold, since the trim runs at
       27 C and 1.2 V on the named process.
     - ``make trim CORNER=ss`` runs at slow_hot.

Review of the drawn core
------------------------

The landed design was read again with its core drawn, with short simulations to show each case
(cases 27 to 34), and a reviewer then worked the plan's third edition by hand (cases 35 to 40).
Case M collects what a new user met in the make targets. Figures are from the extracted core
(stage 1, the cap bank and the bias generator drawn and extracted), with each ground pin
returned through 0.1 nH and 0.05 ohm, unless a row names another view. The CI rows are from
``signoff run signoff/closematch_lna.toml`` on the tree that carries this table. The review runs
are those of ``make review``, run once for this table, and ``python3 -m closematch.review rows``
prints their tables from the run folders under ``build/review``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 27
     - No bench had a ground return. With the macro's one vss returned through 30 pH and
       0.2 ohm mu fell to 0.26, and with 0.25 nH a kick set off a steady 1.39 GHz oscillation.
       The input and output currents shared one return around 34 to 41 dB of gain below the
       band.
     - serious
     - Each ground pin is returned through 0.1 nH and 0.05 ohm in every bench. Stage 1, its cap
       bank and the vdd1 decoupling moved to a second ground pin, vss1, and the parent joins
       vss and vss1 through the substrate, 1 kohm from the kit's substrate resistivity and the
       tap spacing (design note on the split ground).
     - Rows mu and mu_low with the ground network at every corner: mu 1.84, 2.10, 1.65 and 1.87, mu_low 1.023, 1.026, 1.019 and 1.020 at typical, slow_hot, fast_cold and slow_cold. Review runs with
       0.3 nH on each ground and the substrate at a third (333 ohm): mu 2.22, 2.46 and 1.98 at
       typical, slow_hot and fast_cold, and 1.018 to 1.025 below 1 GHz. The ground inductance
       swept from 0 to 0.5 nH at typical never takes mu below 1 (1.64 to 2.23). mu holds down to
       20 ohm of substrate (1.48) and fails at 10 ohm (0.61). A kick of 149 mV peak to peak at
       the output decays to 0.21 uV over 300 ns (-117 dB).
   * - 28
     - The model cascades the circuit's own two-ports, so it cannot disagree with it.
     - serious
     - Taken by the issue on the model's own equations (issue 14).
     - Not run here.
   * - 29
     - S11 at the slow corners rested on the 20 fF estimate of the route to the undecoupled
       cascode gates. With 40 fF it failed the row (-7.87 dB at slow_hot).
     - serious
     - Each cascode gate takes its bias through 20 kohm of rhigh at the stage end and is held by
       a 39 fF MIM to its own rail (design note on the cascode-gate isolation).
     - Review run at both slow corners and with the opposite passive corners, with 20 and 80 fF
       of route and 0.03 and 0.1 nH on each ground: the route moves S11 by less than 0.001 dB,
       and the least margin to -8 dB is 0.60 dB (ss, 0 C, wcs passives, 0.03 nH). Row s11 at
       the four corners: -10.11, -9.11, -10.24 and -9.35 dB.
   * - 30
     - The block benches did not load their blocks as the amplifier does: ideal sources on the
       stage-1 cascode gates, a 2.6 nH gate inductor, a superseded 0.75 um sink on vls.
     - minor
     - The stage-1 bench takes the product's gate inductor and each corner's trimmed rest point
       through the bias generator's output impedance (read from an AC run of lna_bias at code 9)
       and the route. The bias bench loads vls with the 0.5 um sink and the cascode gates with
       their networks. Every block bench returns through its ground bonds, and the three
       configurations write out the typical corner's res, cap and hbt.
     - ``signoff run`` of the three analog configurations, each SIGNOFF PASS: stage-1 gain
       1.94 dB at typical (window 1 to 4 dB; 0.6 dB at slow_hot on the schematic, the open s21
       row's shortfall), replica error -9.0 to 9.7 mV, bank reach 25.9 to 32.7 fF. lna_stage1's
       run still notes typical resistors and capacitors, since its one row runs at typical alone.
   * - 31
     - Merged fingers share their width and length draws, while the README said that the merge
       simulates exactly as the fingers. At ff the nominal bias code was 3, and 2 of 30 samples
       reached code 0.
     - moderate
     - The README says what the merge keeps and what it does not. The DAC has 20 fixed units,
       so code 12 gives iref and the nominal codes are 9 (tt), 10 (ss) and 7 (ff).
     - istage1 on Magic's netlist, ten samples at each of its three corners: -1.60 to 2.07 %, against -1.59 to 1.66 % merged.
       sparam at typical gives the same S21, S11 and mu to five digits on both. Trim with 30
       samples at each process: codes 6 to 11 (tt), 7 to 12 (ss) and 4 to 9 (ff), cap code 0 in
       every sample.
   * - 32
     - The second edition's 12.6 dB at slow_hot was an artefact of servos beyond the rails.
     - serious
     - Taken by the issue on the gain at typical (issue 13), with the out-of-reach records.
     - Not run here.
   * - 33
     - Compression bounds the gain at typical.
     - serious
     - Issue 13.
     - Not run here.
   * - 34
     - The extracted stage 1 costs 2.9 dB of S21 against its schematic.
     - serious
     - Taken by the issue on the drawn stage 1 (issue 12).
     - Not run here. With the ground network the gap at typical is 2.82 dB at 8 GHz (8.61 dB on the schematic, 5.79 dB extracted, sparam).
   * - 35
     - A model without the cascode-gate network computes the held-gate match.
     - serious
     - Issue 14.
     - Not run here.
   * - 36
     - A shunt element heavy enough to hide 60 fF of route holds the cascode gates like 300 fF
       and costs about 1.5 dB of S11 at slow_hot.
     - serious
     - A series rhigh of 20 kohm at the stage end of vcn and vcp, with no shunt beyond the
       gate's own 39 fF MIM (case 29).
     - The review runs of case 29.
   * - 37
     - Out of reach was shown for S21 at 8 GHz at slow_hot only.
     - serious
     - Issue 13.
     - Not run here.
   * - 38
     - Compression was budgeted on the extracted gain, while the specification takes it from
       the schematic.
     - serious
     - Issue 13.
     - Not run here.
   * - 39
     - The plan's 5 pF input block, against the landed 2 pF.
     - moderate
     - Issue 13 (the plan's text). The circuit keeps 2 pF.
     - Not run here.
   * - 40
     - A design hardened for a low substrate resistance may keep mu above 1 with stage 1 wrongly
       on vss, so mu cannot catch that fault.
     - moderate
     - Project row vss1_share: the current out of the vss1 bond over stage 1's supply current,
       0.95 to 1.05, from the power bench.
     - vss1_share reads 1.0001 to 1.0002 at the four corners. The planted fault_shared_ground (stage 1 on vss) is caught by it:
       vss1_share 0.00020 to 0.00026 at the four corners, in the faults check of
       ``signoff run``.
   * - M
     - The make targets, as a new user meets them on a fresh clone: every simulation redrew
       all 69 PCells, a wrong CORNER was refused only after the last run's folder was emptied,
       trim and model took different corner names, the trim named the wrong condition,
       ``make review`` exited 1 after finishing, a missing PDK_ROOT gave a silent fallback or a
       traceback, ``make typ``'s ignored error and schematic label went unexplained, and the
       plot and picture generators changed the committed PNGs on every run.
     - minor
     - The drawing and extraction are file targets of their sources, so an unchanged block is
       neither redrawn nor extracted again. CORNER is checked when the Makefile is read, and
       trim and model take the same names (the four corners, or tt, ss and ff at 27 C and
       1.2 V). The trim is run at 27 C and 1.2 V, so that signoff names that condition.
       ``make review`` runs every run, fails only on a run that gave no figures, and ends with
       where they are. A missing PDK_ROOT stops with one line. The README explains
       ``make typ``'s ignored error and the view label. The plot and picture generators fix
       their style, fonts and metadata.
     - A second ``make core`` does nothing (0.005 s), and ``make trim CORNER=ss`` takes 7 s
       against 47 s. ``make trim CORNER=nokit`` stops at once with exit 2 and leaves no folder.
       ``make model CORNER=ss`` runs. ``make review`` ran to its end with exit 0, with four
       crossings listed as finished with a row missed, and it failed when a merged netlist was
       moved away. ``make plots`` and ``make pictures`` run twice gave identical files (cmp).
       Unit tests of the review runner's judgement and of the missing PDK_ROOT.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that no corner of the lock
holds (``make review``: the op bench on the schematic for its device probes, the S-parameters on
the extracted core), with each ground pin on its bonds. The corners are written out in
``review/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Crossing
     - Operating point (schematic)
     - S-parameters (extracted core) and outcome
   * - ff, 1.08 V, 85 C, bcs passives
     - Stage-1 inputs +0.060 and +0.036 V from Vdsat, cascodes -0.020 and -0.099 V.
     - S21 3.32 dB, S11 -10.43 dB, mu 1.83, mu below the band 1.018. Works. S21 as at the slow
       corners, and NF misses 4.5 dB there (listed with the nf row).
   * - ss, 1.32 V, 0 C, wcs passives
     - Every stage-1 device at or above Vdsat but Mp2 (-0.001 V).
     - S21 7.32 dB, S11 -10.03 dB, mu 1.86, 1.029. Works.
   * - ss, 1.2 V, 27 C, bcs passives
     - Every stage-1 device above Vdsat.
     - S21 4.67 dB, S11 -10.17 dB, mu 1.84, 1.022. Works.
   * - ff, 1.2 V, 27 C, wcs passives
     - Stage-1 cascodes -0.029 and -0.109 V from Vdsat.
     - S21 6.48 dB, S11 -10.14 dB, mu 1.84, 1.023. Works.
   * - ff, 1.32 V, 85 C (two samples)
     - The replica sits 12.1 to 16.2 mV above vdd/2 and the stage-1 output at 0.67 to 0.69 V.
       An earlier state with wider level-shift sinks had the replica 29 to 31 mV high, outside
       the start-up window (design note on the replica window at ff and 85 C).
     - The project row startup_fast_hot gives 1.52 us in the whole sign-off run.

Over the ten samples at typical the stage-1 output rests between 0.58 and 0.63 V and the replica
within 9.7 mV of vdd/2. At slow_cold the stage-1 output rests between 0.51 and 0.57 V and the
replica within 15.2 mV. The stage-2 output sits between 0.56 and 0.59 V in both. Start-up
behind a 100 pF port block at slow_hot takes 4.37 us.
