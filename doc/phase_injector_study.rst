Phase injector design study
===========================

The injector's design point was reached in the steps below, each a change to the schematic
followed by runs of the study decks in ``benches/study`` or of the signoff benches at the corners
named. The device names are those of the README's device table, and the figures of the design as
it stands are in the README's results table. Other documents cite a step by its name in the first
column.

Design steps
------------

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Step
     - Change
     - Figures
   * - first sizing
     - 14 varactor units and Cbyp 3.3 pF for 3 degrees, tail 120 uA, M3 300 uA,
       Cc 280 fF, RF 2 kohm with CF 200 fF, the clamp pinching Ml's gate
       (``injector_first.lib`` defaults, A_hi 0.6 V)
     - Quiescent vy 2.356 V to 2.371 V and supply 0.45 mA to 0.72 mA at seven corners. Step
       delay at 0.9 GHz 4.9 ns to 6.9 ns falling and 5.9 ns to 11.0 ns rising. Closed-loop
       bandwidth from m 62 MHz to 86 MHz with a peaking of 1.22 to 1.30.
   * - more bias
     - Tail 200 uA, M3 600 uA, M2 120 um, Cc 150 fF, Cac 1.5 pF, CT 80 fF, RF
       500 ohm with CF 100 fF, still 14 units
     - Loop crossover 67 MHz with 45 degrees of phase margin at ss_rwcs_cwcs. Step delay at
       ss_rwcs_cwcs and A 0.5 V 4.52 ns falling and 4.66 ns rising, and 4.08 ns and 4.12 ns with
       8 units.
   * - fewer units
     - 6 units and Cbyp 1.42 pF, tail 300 uA, Mp1 and Mp2 40 um, M3 400 uA, Cc
       80 fF, CT removed, RF 3 kohm with CF 50 fF
     - Step delay at ss_rwcs_cwcs and A 0.5 V 2.39 ns falling and 2.51 ns rising, and 2.52 ns and
       2.70 ns with 8 units. Supply 0.78 mA at A 0.5 V.
   * - RF after Ml
     - RF moved between Ml and m, RF 1.5 kohm with CF 20 fF, the clamp still pinching Ml's gate
     - vy under a 1.6 V overdrive 1.72 V to 2.19 V, drifting by 9 mV to 275 mV in 10 ns.
   * - clamp by Ml's limit
     - The clamp and its divider removed, the clamp set by Ml's limit (Ml
       to Mlr 12 to 1 at l 1 um), Cc 150 fF with Rz 4 kohm, A_hi 0.45 V (``injector.lib``
       defaults)
     - vy under a 1.6 V overdrive 1.288 V to 1.397 V with a drift under 0.6 mV. Loop phase
       margin 42 to 45 degrees at seven corners (21 degrees with Cc 80 fF). Step delay at
       0.9 GHz at a rising crossing 1.83 ns to 2.39 ns. Supply under the overdrive 1.03 mA at
       ff_rbcs_cbcs.
   * - built from primitives
     - The block built from primitives (exact rppd heads, dummies); Ml to Mlr at 12 to 1 gave vy
       1.11 V to 1.26 V under the overdrive, so the ratio became 20 to 2
     - vy under a 1.6 V overdrive 1.282 V to 1.411 V. Step delay at a rising crossing 1.89 ns to
       2.48 ns at 0.9 GHz (ss_rwcs_cwcs rising) and 1.76 ns to 2.29 ns at 1.88 GHz.
   * - CF for stress
     - Under the overdrive vx rises above VDD (M1's gate-drain capacitance
       couples g1 onto vx while Ml holds its limit), and CF sees 3.671 V at ff_rwcs_cwcs
       (1.88 GHz) with 20 fF; CF tried at 40 fF, 60 fF and 100 fF
     - Largest terminal voltage at ff_rwcs_cwcs 3.604 V with CF 40 fF. Step delay at
       ss_rwcs_cwcs and 0.9 GHz 2.51 ns falling and 2.67 ns rising with 40 fF, 2.60 ns and
       2.77 ns with 60 fF, 2.75 ns and 2.97 ns with 100 fF. CF 50 fF was kept: 3.579 V at
       ff_rwcs_cwcs, step 2.56 ns falling and 2.72 ns rising at ss_rwcs_cwcs.
   * - mismatch
     - Quiescent sigma 21.5 mV over 30 samples at tt; one group at a time made larger
       (Mp1 and Mp2, Mn1 and Mn2 at four times the area, Rv1 and Rv2, RT and Rq, Mlp, Mb and M1,
       Rref and Rbias at four times the width), then RT and Rq at w 2 um with Rref and Rbias at
       w 1 um
     - Mp1 and Mp2 at four times the area 18.5 mV. Mn1 and Mn2, Rv1 and Rv2, Mlp, Mb and M1 at
       four times 21.0 mV to 21.9 mV. RT and Rq at w 2 um 14.3 mV. Rref and Rbias at w 2 um
       18.3 mV. RT and Rq at 2 um with Rref and Rbias at 1 um, kept: 12.7 mV, step 2.58 ns
       falling and 2.75 ns rising at ss_rwcs_cwcs. The same with Mp1 and Mp2 at four times the
       area: 10.2 mV, step 3.11 ns and 3.28 ns.
   * - bias raise
     - The step bench at seven corners gave 2.733 ns worst
       (ss_rwcs_cwcs, 0.9 GHz, falling envelope at a rising crossing), 9% under the row against
       the 20% the sizing aims at. The shaper's bias raised by a quarter (Rbias 118 kohm to
       94 kohm, Mt, M2 and M3 with it), RF lowered, or both, each with the step bench at
       ss_rwcs_cwcs and the supply bench at ff_rbcs_cbcs
     - Rbias 94 kohm, Ml's limit rising with it: 2.44 ns, 1.28 mA. RF 1 kohm: 2.68 ns, 1.04 mA.
       Both: 2.40 ns, 1.28 mA, and Ml's limit a quarter higher moves the clamp toward V_GW = 0.
       Rbias 94 kohm with Mlp 3.2 um wide instead of 4 um, so that Ml's limit stays, kept: step
       2.519 ns worst (ss_rwcs_cwcs) and supply 1.248 mA (ff_rbcs_cbcs, overdrive) at seven
       corners, envelope bandwidth 189 MHz, port ratio 2.182, quiescent sigma 11.8 mV.
   * - overshoot
     - After the bias raise vy overshot its new level by 28% to 45% of an A_lo to
       A_hi step at seven corners, and the envelope response peaked by 5.5 dB near 115 MHz. Cc
       and Rz changed, each with the step bench at tt and ss_rwcs_cwcs (worst overshoot and
       delay at ss_rwcs_cwcs)
     - Rz 6 kohm: 42.8%, 2.461 ns. Rz 8 kohm: 45.3%, 2.425 ns. Cc 200 fF: 31.1%, 2.551 ns. Cc
       200 fF with Rz 6 kohm: 33.2%, 2.477 ns. Cc 250 fF with Rz 6 kohm: 26.1%, 2.488 ns. Cc
       300 fF with Rz 7 kohm: 24.7%, 2.467 ns. Cc 300 fF with Rz 6 kohm was kept, the design as
       it stands.
   * - follower buffer
     - M2, M3, Cac, Rb3, Cc and Rz replaced by a class-AB flipped voltage follower from g2 to vy,
       in six attempts (section "Follower buffer")
     - No attempt kept every binding row at least as good as the design before it, so the
       design keeps its output stage.

The varactor was lowered from 14 units to 6 in the step "fewer units" because the step
delay did not close, and the 6 units buy 0.23 to 0.55 degrees over the top 10 dB at the report
corners (sizing report), because Ml's limit margin leaves V_GW at A_hi near -0.8 V, halfway along
the inversion edge.

Follower buffer
---------------

In every attempt the follower Mf (sg13_hv_pmos, 40 um, in an n-well of its own on vy) takes g2 on
its gate, and its drain x gates the pull-down Mpd directly and the pull-up Mpu through a level
shift, so the follower's local loop drives both edges of vy. The pair's inputs are swapped (m on
Mp2), because the follower does not invert, Mn1 and Mn2 are 40 um wide so that Mn2 stays near
saturation with g2 at 0.4 V to 0.5 V under the clamp, and a series Rz and Cc from g2 to VSS sets
the main loop's dominant pole. The netlists are in ``benches/study/buffer``.
``benches/study/buffer_attempts.py`` runs the step, supply, cv, transfer, envelope and stability
benches on each with ``signoff sim`` at all seven corners and both carriers (2026-12-21), and the
figures below are the worst of those runs.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Attempt
     - Change
     - Figures
   * - 1
     - Mxd as a diode and a 20 kohm rppd at x, Mpd 20 um, Mpu 48 um, a PMOS level-shift
       follower at 50 uA, Cc about 250 fF with Rz about 2 kohm
     - Step 2.941 ns (ss_rwcs_cwcs), slower than the design, because x falls only through the
       rppd once Mf cuts off. Supply 1.121 mA, ratio 2.187, transfer 0.276 dB, bandwidth
       194.3 MHz. Phase margin 17.8 degrees and zout peak 4.08 kohm at ss_rbcs_cbcs.
   * - 2
     - A 100 uA NMOS sink and a 10 kohm rppd at x, Mxd 10 um, Mpd 30 um, Mpu 64 um, tail 160 um,
       Cc about 180 fF with Rz about 3 kohm
     - Step 2.208 ns at ss_rwcs_cwcs, loop part 1.32 ns to 1.62 ns there. vy oscillates at
       ss_rbcs_cbcs (255 mV peak-to-peak in the stability bench, the step never settles, the
       envelope bench reads 7.3 MHz and the transfer 2.90 dB) and nearly does at ss_rwcs_cwcs
       (phase margin -1.5 to 3.2 degrees, zout peak 5.20 kohm, where the step, envelope and
       transfer benches pass). Supply 1.462 mA.
   * - 3
     - Attempt 2 with a 75 uA sink and an 8 kohm rppd, tail 128 um, Cc about 250 fF
     - Step 2.318 ns where it settles, none at ss_rbcs_cbcs, where the stability bench reads a
       zout peak of 17.9 kohm and a phase margin of -20 degrees. Supply 1.345 mA, ratio 2.171,
       transfer 0.290 dB, bandwidth 209.5 MHz.
   * - 4
     - A floating class-AB control in place of the level-shift follower (Mfn and Mfp between
       the gates of Mpd and Mpu, biased from two stacked diode replicas), Mpd and Mxd equal, a
       162 uA sink at x against 62 uA into Mpu's gate, 1.35 pF from x to Mpu's gate, Mpu 72 um,
       Cc about 380 fF with Rz about 4.5 kohm
     - Step 2.331 ns (ss_rwcs_cwcs), loop part up to 1.750 ns there. Supply 1.188 mA, bandwidth
       243.8 MHz, phase margin 72.9 to 74.8 degrees, zout peak 651 ohm, loop gain 23.3 dB to
       24.5 dB. Ratio 2.153 and transfer 0.289 dB at ss_rbcs_cbcs, both worse than the design.
   * - 5
     - Attempt 4 with g2 shifted about 0.4 V above Mf's gate (an rppd of about 16 kohm bypassed
       by a cap_cmim and fed by a PMOS source and an NMOS sink)
     - Step 2.378 ns, loop part up to 1.795 ns at ss_rwcs_cwcs. Supply 1.217 mA, bandwidth
       224.5 MHz, phase margin 75.4 to 88.8 degrees, zout peak 623 ohm, loop gain 14.6 dB to
       21.6 dB, transfer 0.262 dB. Ratio 2.154 at ss_rbcs_cbcs. vy with no input lies 19 mV
       (ss_rbcs_cbcs) and 39 mV (ff_rbcs_cbcs) below the design's.
   * - 6
     - Attempt 5 with Cbyp 2.0 pF (five plates in place of four)
     - Step 2.487 ns (ss_rwcs_cwcs, 9 ps under the design's), loop part up to 1.902 ns there.
       Ratio 2.204 (ss_rbcs_cbcs), with 15 fF of wiring 2.052. Supply 1.217 mA, transfer
       0.262 dB, phase margin 70.2 to 84.2 degrees, zout peak 574 ohm, quiescent sigma 10.58 mV.
       Bandwidth 211.5 MHz at ss_rwcs_cwcs, 1.1 MHz under the design's.

Attempts 1 to 3 set the output stage's standing current by three devices in series across VDD
(Mpd's gate-source voltage, the level-shift follower's and Mpu's), so it follows the process. At
the slow corners Mpd starves and the follower's local loop peaks (the stability figures above),
and at ff_rbcs_cbcs the supply climbs to 1.35 mA and 1.46 mA in attempts 3 and 2. The floating control of attempt 4 sets it from a reference current
instead, and every stability figure holds with margin. The port ratio is what none of the
attempts keeps. At ss_rbcs_cbcs and 0.9 GHz attempt 4 reads 221.8 fF with no input and 103.0 fF
under the overdrive, against 225.4 fF and 103.3 fF for the design, and at ff_rbcs_cbcs 235.8 fF
against 240.7 fF. The loss is at the quiescent end, where the clamp's level plays no part, so it
comes from vy's RF ground: the buffer's devices on vy are smaller than M2 and M3, so Cbyp in
series with the varactor loses more. The clamp does sit higher under the overdrive (vy 1.481 V
against 1.402 V at ss_rbcs_cbcs), because the main loop's DC gain is 23 dB to 25 dB against 48 dB
to 52 dB, but at ss_rbcs_cbcs the capacitance there lies on the window's flat floor. Attempt 6
buys the quiescent end back with 0.4 pF more Cbyp, which uses up the delay that the buffer had
won and leaves the envelope bandwidth 1.1 MHz short of the design's. Every attempt leaves the
step at 2.2 ns or more and its loop part at 1.3 ns or more at ss_rwcs_cwcs, so none comes near
the aim of 2.0 ns, and none reaches a ratio of 2.15 with 15 fF of INJ wiring, which with six rows
needs about 2.3 on the schematic and therefore still more Cbyp.

Predictions against simulation
------------------------------

``make sizing-report`` puts the figures of the last signoff run beside the sizing code's
predictions at tt, ss_rwcs_cwcs, ss_rbcs_cbcs and ff_rbcs_cbcs. The statements below were made
from the signoff run that the README's results table names, on the design as it stands.

The supply agrees within 0.5% with no input and at A_hi at every report corner, and the overdrive
state reads 2% to 3% above the prediction, which takes the detector's average as bounded by Ml's
limit alone. The port ratio agrees within 3%. The quiescent vy reads 25 mV to 35 mV below the
prediction. RT times 2.5 uA to 3.5 uA more current into m would account for it, but the currents
themselves were not compared. The transfer's exponent is predicted at 1.93 to 1.96 and the
largest residual at 0.39 dB to 0.45 dB, against 0.23 dB to 0.28 dB simulated. Both sit well inside
the 1 dB row, and the prediction, which takes vy's change as RT times the detector's average
alone, is the more pessimistic.

Four figures disagree. The clamp (V_GW under the overdrive) is 0.14 V to 0.17 V nearer zero in
simulation, so Ml's limit is higher than predicted by about that voltage over RT, 14 uA to 17 uA.
The device table's points for Ml at l 1 um with its source above the bulk are the likely cause and
were not checked against a run of Ml alone. The quiescent sigma predicted from Mp1 and Mp2, Mn1
and Mn2 and the two mirrors feeding m is well under the 11.8 mV of the 30 mismatch samples at tt.
The prediction leaves out the mismatch of the rppd strings, which the kit's statistical resistor
models carry, and the step "mismatch" shows that it is a large part. The largest terminal
voltage under the overdrive, across CF at vx, is predicted 0.11 V to 0.14 V low, because the
prediction lifts vx above VDD through M1's gate-drain overlap alone. The g1 swing, which sets
Riso's body voltage, agrees within 0.4%.

The step delay is predicted at 0.61 ns to 0.91 ns and simulated at 1.86 ns to 2.50 ns at the
report corners. The step bench splits each delay into its rectifier, filter and loop parts, and
``make sizing-report`` sets the parts of each carrier's slowest step at a rising zero crossing
beside their predictions. The rectifier part agrees within 0.4% (0.5556 ns predicted, 0.557 ns
simulated at 0.9 GHz, RFIN lagging its source by about 2 ps). The filter part agrees within 15%
at 1.88 GHz. At 0.9 GHz it is the difference of the detector pole's 50% time and a quarter
carrier period, both near 0.28 ns, so it is predicted at -0.10 ns to -0.05 ns and simulated at
-0.06 ns to +0.02 ns, within 0.07 ns of each other but not within 25%. The loop part is predicted
at 0.69 ns to 1.02 ns and simulated at 1.53 ns to 1.93 ns, about half. The prediction takes the
closed loop as one pole and adds the rising edge's time over half the step at M3's current
through Cac. The study deck ``step_nodes.sp`` runs the slowest step (ss_rwcs_cwcs, 0.9 GHz,
falling envelope at a rising crossing) and shows the cause. g2 falls only from 0.831 V to
0.683 V, so M2 cuts off while M3's gate moves by 118 mV through Cac, and vy rises at no more than
0.29 V/ns, against the 0.43 V/ns predicted. At that rate about 2.1 pF takes 1.0 ns over half of
the 0.6 V step. In the same bench vy overshoots by 8% to 22% of the step at the seven corners,
where the prediction's real pole has none.

The envelope bandwidth is predicted at 290 MHz to 380 MHz and simulated at 213 MHz to 261 MHz. The
simulated response peaks by 1.8 dB to 3.4 dB near 155 MHz (205 MHz at ff_rbcs_cbcs), where the loop
model, at 70 to 73 degrees of phase margin, predicts none. The stability bench's loop-gain run
gives 43.8 to 49.5 degrees at rest and at A_mid at the seven corners, with the crossover at 137 MHz
to 161 MHz, which fits the peaking.

The carrier ripple at A_hi is predicted at 11 to 18 times the simulated one (9.3 mV simulated at
tt and 0.9 GHz). The amplifier model keeps a gain floor above its nulling zero, omega Cc (Rz -
1/gm_out) over the output pole, so at the carrier it passes the detector's fundamental on to vy.
In the step "overshoot", when Cc and Rz went from 150 fF and 4 kohm to 300 fF and 6 kohm, the
predicted ripple rose from 52 mV to 123 mV at tt while the simulated one moved from 9.0 mV to
9.3 mV, which fits that floor.

The port ratio with 15 fF of INJ wiring at both ends is predicted within 2% (2.023 predicted and
2.033 simulated at ss_rbcs_cbcs and 0.9 GHz).

With RF four times longer (6 kohm, ``signoff sim`` on the schematic) the envelope bench gives
207 MHz at tt and 178 MHz at ss_rwcs_cwcs, against 134 MHz and 112 MHz predicted, so the fault
rf_length_x4 is not caught, as predicted.
