Design review
=============

The cases below were found in the design reviews of the plan of the phase injector, before any of
the injector was built. Each row holds a case that was shown to fail, the fix taken into the plan
and the test or run that covers it in the project. Rows 1 to 10 come from the first review, rows
11 and 12 from the second, whose cases were tried with the study decks named in the last column,
rows 13 to 17 from the third, rows 18 to 21 from the review of the transimpedance shaper and rows
22 to 28 from the reviews of the delay budget and of the follower buffer (rows 24, 26 and 29,
which concern the extraction, follow with it). The injector's schematic, its sizing code and all
eight of its benches on the schematic are built (supply, cv, quiescent, stress, envelope, step,
transfer and stability); the layout and the extracted runs are not, and the column says so where
a row waits for them. A row that cites a simulated figure
of the block points to the README's results table, which names the signoff run that made it, and
a row that cites a design step points to its change in the design study
(``doc/phase_injector_study.rst``). Findings made while the primitives were built follow in a
table of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A C-V probe with the sg13_hv_pmos pins out of the kit's order (d g s b), gate on INJ at
       1.0 V and vy between 0 V and the clamp spans V_GW from +1.0 V to about -0.4 V only, and
       the kit gives a Cmax/Cmin of 1.35 to 1.83 there, short of 2.0 at every corner.
     - high
     - Gate on INJ and well on vy, vy falling from near VDD as the envelope rises (PMOS
       common-source detector and inverting shaper), so V_GW runs from about -2 V to -0.45 V.
       The clamp stays between 1.0 V and 1.4 V at every corner, and the sizing code reads a C-V
       table characterised at every corner.
     - The cv bench (``benches/cv.sp``) at all seven corners and both carriers on the schematic,
       in ``signoff run signoff/phase_injector.toml``; the C-V table of the varactor unit
       (``make varactor-cv``) and its test against the plan's table
       (``tests/test_varactor_cv.py``); the sizing code's readers and unit counts against the
       committed table at tt, ss and ff (``cargo test``, ``sizing::cv_table`` and
       ``sizing::formulas``).
   * - 2
     - At ff_rbcs_cbcs the envelope bandwidth reaches 82 to 88 MHz, no tone of a grid that stops
       at 83 MHz falls below -3 dB, and the post script voids envelope_bw on a design with
       twice the bandwidth it needs.
     - high
     - Twelve tones at odd multiples of 5 MHz up to 305 MHz. When no tone falls below -3 dB the
       top tone is printed as a lower bound, and a dead path prints 0.
     - ``tests/test_envelope.py``: the envelope bench with an ideal squarer and RC low-pass reads
       a 100 MHz corner as 99.0 MHz (within 3%), a 500 MHz corner as the 305 MHz lower bound, a
       constant CTL as 0, and 39 MHz and 41 MHz corners on either side of the 40 MHz limit. On
       the schematic every corner and carrier crosses -3 dB between tones (README, results).
   * - 3
     - Im(Y)/omega at INJ includes the 2 pF driver gate, so a 594/439 fF varactor reads a ratio
       of 1.06.
     - high
     - C is taken from the INJ pin current through a 0 V source between the pin and the load.
     - ``tests/test_cv.py``: an ideal 100 fF capacitor with the 2 pF load present reads its
       value within 1%.
   * - 4
     - With no capacitor from vy to VSS the varactor sits in series with the small capacitance of
       vy: 8.3 fF at INJ against 195 fF with vy held. An ideal source on CTL hides it.
     - medium
     - Cbyp of at least five times CV,max at vy, carried through the pole, slew, delay, supply
       and area budgets. The cv bench holds CTL through an ideal bias tee.
     - The cv bench holds CTL through an ideal bias tee; ``tests/test_cv.py`` reads the series
       value of a capacitor whose far end floats behind a small capacitance. The block carries
       Cbyp at 5.1 to 6.7 times CV,max at the report corners (sizing report).
   * - 5
     - Summing 0.69/(2 pi f) gives 1.83 ns for poles at 150 MHz and 100 MHz where the exact delay
       is 2.21 ns. At ss_rwcs_cwcs a rectified carrier stepped at the unlucky zero crossing
       gives 3.02 ns against the 3 ns limit.
     - high
     - The sizing code uses the exact 50% crossing of the two-pole response to a rectified
       carrier stepped at either zero crossing, at ss_rwcs_cwcs, with 20% margin. The step bench
       steps at both crossings.
     - ``tests/test_step.py`` and ``tests/two_pole.rs``: the step bench on an ideal half-wave
       rectifier and two poles at 150 MHz and 100 MHz reads the sizing code's
       ``rectified_step_delay`` within 2 ps at both carriers, both edges and both crossings
       (``tests/cases/benches/step_two_pole.toml``). The step bench steps at a rising and a
       falling zero crossing on both edges, at every corner and both carriers (README,
       results).
   * - 6
     - A finger-level netlist with lumped C costs about 30 s per simulated microsecond at
       0.9 GHz on one core (65 s with RC). A 1 us window and stretch rows at seven corners add up
       to 29 min for the injector, and about 59 min with the second extraction.
     - high
     - 200 ns windows on a 5 MHz tone grid, lumped C in bench netlists, stretch rows at the
       typical corner, the cases with and without the injector in one deck, and budgets set
       again from the first extracted netlist.
     - Each bench's time at tt on one core on the schematic, and the expected time of the
       extracted run from it, are in the README. Not covered yet: CI printing each bench's
       time, and the budget table rewritten from the first extracted run.
   * - 7
     - A staircase of exactly 20 dB evaluates 20 log10(0.21/0.021) to 19.999999999999996 and
       fails the 20 dB minimum of transfer_range.
     - medium
     - Eleven levels 2.05 dB apart (20.5 dB), the range computed from the set amplitudes and
       rounded to 0.01 dB.
     - ``tests/test_transfer.py``: 20 log10(0.21/0.021) reads 20.0 dB, a range just under reads
       19.99 dB, and the deck's staircase reads 20.5 dB, as transfer_range does at every corner
       on the schematic (README, results).
   * - 8
     - Below -0.5 V V_GW at ff the device inverts and C climbs from 21.8 fF to 32.2 fF within
       100 mV. A clamp that drifts across corners and under overdrive can pass the minimum while
       max/min still reports the whole ratio.
     - medium
     - The ratio is taken end to end, C(no input) over C(overdrive), and the clamp stays within
       1.0 V to 1.4 V.
     - ``tests/test_cv.py``: a curve that turns back up at its end lowers the end-to-end ratio.
       The cv bench prints vy under the overdrive at seven corners and both carriers, and
       Ml's limit holds it inside the window of row 15 on the schematic (README, results).
   * - 9
     - With a 1 V quiescent drop across RF, four times RF pushes the detector into triode, its
       drain resistance shunts RF and the output pole rises; a toy circuit kept 66 MHz, so
       rf_length_x4 would not lower the bandwidth.
     - medium
     - The sizing code keeps M1 in saturation with RF four times longer and predicts the faulted
       bandwidth. A miss is listed and the design is not weakened to catch it.
     - The sizing report's bandwidth with RF four times longer and the envelope bench on the
       schematic with RF at 6 kohm, compared in the design study. The fault is not caught, and
       stands on the pending list as a miss. Not covered yet: the rf_length_x4 fault entry,
       which comes with the layout.
   * - 10
     - The kit's Magic rules leave the n-well junction capacitance out, and sg13_hv_pmos has no
       well diode, so about 50 fF to 70 fF per 200 fF of varactor is missing at the varactor's
       well.
     - low
     - The well sits on vy behind Cbyp, where it is small. The hand analysis adds it, and the
       second extraction or the project's own estimator can include it.
     - The sizing report's well section (the kit's isolation-box junction and the review's
       estimate side by side). Not covered yet: the second extraction.
   * - 11
     - The vy step kicks the driver gate bias. With 11 varactor units (sg13_hv_pmos w=9.5u l=1u
       ng=8 each, 45.0 fF at -2.0 V and 17.7 fF at -0.45 V V_GW, tt), 2 pF on INJ and a 10 kohm
       feed, a 2 ns step of vy from 3.0 V to 1.45 V pushes 0.60 pC through CV. INJ falls to
       0.713 V, V_GW reaches only -0.725 V 3 ns after the step starts, and C is still 36.0 fF
       per unit. Half of the change of C comes 9.2 ns after the step and 90% of it after
       26.6 ns, while vy and V(INJ) - vy reach their 50% points after 1.00 ns and 1.24 ns, so a
       step bench that times vy or V_GW at 50% passes. With a 100 ohm feed INJ falls to 0.963 V
       and 90% of the change comes after 1.91 ns. By hand, 0.60 pC on the 2.4 pF left at INJ
       after the step is a dip of 0.25 V, beside the 0.29 V simulated.
     - high
     - INJ must be held by a feed of low impedance at envelope rates, a condition on the user
       that the benches model. The step bench also prints the dip of V(INJ) and times the change
       of C (V_GW reaching the 90% point of the C-V table), not only the 50% point of vy.
       A decoupling capacitor behind the 10 kohm does not help. A 100 ohm feed is close to the
       88 ohm reactance of the 2 pF gate at 0.9 GHz, so it must be the driver's own source and
       not a shunt.
     - Study: ``ngspice -b benches/study/inj_kick.sp`` (tt, four feeds), with the unit's C-V
       points from ``benches/study/varactor_unit.sp``. The step bench feeds INJ from 1.0 V
       behind 50 ohm and prints the largest excursion of V(INJ) and the 50% time of
       V(INJ) - vy, held at 3 ns by a goal (README, results). ``tests/test_step.py`` reads a known kick through a coupling
       capacitor. The 90% time of the change of C is not measured.
   * - 12
     - Nothing in the hand analysis sets the varactor's absolute size. One unit's 28 fF change
       on the 2 pF gate shifts the phase by at most 0.395 degrees from any resistive source
       (0.341 degrees at 0.9 GHz from 50 ohm). Three degrees needs 0.238 pF of change with vy
       ideal, and 11.5 to 12.6 units once a bypass of five times CV,max is in series. The vy load
       is then about 3.1 pF to 3.4 pF, and moving vy by 0.775 V in 1.4 ns takes 1.71 mA to
       1.89 mA from the shaper, above the 1.5 mA supply limit before the detector and reference
       are counted. At a five-fold bypass 1.5 mA allows 10 units and 2.4 to 2.7 degrees. By
       hand, the largest shift of one unit is dC/(2C) = 28 fF / 4.0 pF, or 0.40 degrees,
       beside the 0.395 degrees simulated.
     - medium
     - The sizing code derives the change of C at INJ first, from 3 degrees and a stated driver
       source impedance, then sizes CV, Cbyp and the shaper from it and settles delay against
       supply before layout. A smaller bypass ratio is no way out without an RF ripple check,
       because it puts a third of the RF swing on vy and enlarges the kick of row 11.
     - Study: ``ngspice -b benches/study/varactor_phase.sp`` (ideal elements, tt). The sizing
       code derives the change of C for 3 degrees first and counts units over the top 10 dB
       (``cargo test``, ``sizing::formulas``); the sizing report prints the units needed and the
       degrees that the chosen 6 units buy, and the design study's step "fewer units" shows why
       the count was lowered.

The first review also found the area budget to close (about 5,000 um2 to 8,000 um2 against
30,000 um2 with the bypass) and could not show a supply failure without device sizes; row 12 now
shows one.

Third review and the transimpedance shaper
------------------------------------------

Rows 13 to 17 come from the third review of the plan, made by hand and with short runs of the kit's
models and invented shaper sizes. Rows 18 to 21 come from the review of the closed-loop shaper,
made with the feasibility probe's deck and the detector's RC filter added.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 13
     - The supply budget counted only the falling edge of vy. Pulling the 3.65 pF on vy up by
       0.4 V in 1.4 ns from 1 V below VDD takes 1.8 mA standing in a 550 ohm pull-up, 1.96 mA in
       a diode-connected PMOS or 2.1 mA through a current source.
     - high
     - A class-AB output stage inside the loop: M2 pulls down from the first stage, M3 pulls up
       through an AC-coupled gate. Both edges are budgeted at ss_rwcs_cwcs.
     - Supply bench (``benches/supply.sp``) at every corner, three states and both carriers,
       and the step bench on both edges at every corner, both at the same sizes (README,
       results). The slew of both edges is in the sizing report.
   * - 14
     - An inverter-like shaper trimmed to 2.31 V at tt sat at 2.96 V at ss, 2.68 V at sf, 1.56 V
       at fs and 0.29 V at ff, because its mirror tracked only the PMOS and resistor corners.
     - high
     - The loop sets vy_q = V_ref (1 + RT/Rq) - RT I_m by ratios of rppd, with V_ref from an rppd
       divider and the currents into m from rppd references.
     - Quiescent bench (``benches/quiescent.sp``) at every corner, V_GW held in -1.6 V to
       -1.2 V by a goal, and its 30 mismatch samples at tt; the sizing report's quiescent
       point and its sigma beside them.
   * - 15
     - With 12 units, a clamp at V_GW = 0 V, Cbyp 2.7 pF in series and 15 fF of INJ wiring, the
       port ratio at ss_rbcs_cbcs was 2.00, and 1.94 once the overdrive pulled vy to 0.86 V.
     - high
     - The clamp holds V_GW between -0.45 V and -0.2 V at every corner and under the overdrive,
       and the port ratio is budgeted at ss_rbcs_cbcs.
     - cv bench at every corner and both carriers; the sizing report's port ratio at
       ss_rbcs_cbcs. Not covered yet: the extracted INJ capacitance.
   * - 16
     - With a soft diode clamp, vx at 2.0 V drew 8.1 mA at tt and vy fell to 0.86 V, below the
       clamp window.
     - medium
     - Ml bounds the detector current, and its limit, a ratio of Mlr's current, is the clamp.
       The supply bench adds the overdrive state.
     - Supply bench (overdrive state) and cv bench at every corner.
   * - 17
     - Counting 28 fF a unit from V_GW = -1.5 V gave 12 units and 2.81 degrees; from -1.3 V to
       -0.5 V a unit gives 26.8 fF.
     - low
     - Units are counted over the top 10 dB of the input range inside the window.
     - ``cargo test`` (``sizing::formulas``, the unit count just past an integer number of
       units); the sizing report's phase section. Not covered yet: the driver bench.
   * - 18
     - With RF = 5 kohm (pole near 110 MHz) RF four times longer broke the bandwidth row at
       ss_rwcs_cwcs (36 MHz) but not at ff_rbcs_cbcs (53 MHz), and the rising step delay at
       ss_rwcs_cwcs went from 2.96 ns to 3.54 ns. The pole formula left out M1's drain
       capacitance.
     - high
     - The detector pole is sized for carrier rejection within the delay budget, with M1's drain
       counted. Binding rows come first, faults next, stretch rows last, and a smaller varactor
       is the lever when delay and supply cannot close.
     - The sizing report's detector pole, lumped and by open-circuit time constants, and the
       bandwidth with RF four times longer. The design study's steps "fewer units", which
       lowered the units to 6, and "bias raise", which raised the shaper's bias for delay
       margin. The step and envelope benches at every corner (README, results). Not covered
       yet: the rf_length_x4 entry.
   * - 19
     - Twelve driven states at 400 ns of settling plus 3.4 us of windows came to 57 CPU minutes
       per extraction at 30 s per simulated microsecond.
     - high
     - The slow nodes settle within about 150 ns, each bench drives only the states it needs and
       starts from the operating point, and the drift of vy over every window is held by a goal.
     - Drift goals of all seven benches (2 mV) in ``signoff/phase_injector.toml``, and the step
       bench's settling time held at 150 ns by a goal (README, results); the sizing report's
       settling section. Not covered yet: the run times of the extracted benches.
   * - 20
     - At the overdrive g1 swung from 1.12 V to 4.21 V at ff_rbcs_cbcs, 4.2 V from Riso's
       substrate terminal, and vx reached 3.44 V.
     - medium
     - The stress bench holds MOS terminal pairs and MIM plates at 3.6 V and prints rppd bodies
       beside them.
     - Stress bench (``benches/stress.py``) at every corner with its goal;
       ``tests/test_stress.py`` with the largest pair first and last.
   * - 21
     - The diode reference of Ml returns 9 uA to 12 uA into m, so the formula without it gave
       2.50 V at tt where the probe gave 2.40 V.
     - medium
     - The formula counts every quiescent current into m (M1's and the feed of Mlr).
     - ``cargo test`` (the sizing code's quiescent point against the hand formula); quiescent
       bench at every corner beside the sizing report.
   * - 22
     - The three-part delay budget does not close. 0.11 / f_d is 1.10 ns at 100 MHz, so the
       rectifier (0.55 ns), the filter and a 1.3 ns loop come to 2.95 ns against 2.50 ns, and
       probes found the loop at 1.67 ns to 2.1 ns with class-AB controls and 2.46 ns even for
       an ideal 50 mS output stage with the RC pole dominant.
     - high
     - No class-AB control is taken; the RC pole stays sized for carrier rejection and
       rf_length_x4 stays on the pending list; the full-wave detector, the anti-series varactor
       and the class-AB control stay in reserve with their measured costs. The follower buffer
       was tried in six recorded attempts and is not in the block.
     - Step bench's three parts (``rectifier_ns``, ``filter_ns``, ``loop_ns``) at every corner
       beside the sizing report's predictions (``make sizing-report``); the design study's step
       "follower buffer" with its six attempts (``benches/study/buffer_attempts.py``).
   * - 23
     - A delay split that reads M1's drain current needs device names, which extraction
       renumbers, so the post script would fail and void step_delay on every extracted run.
     - high
     - The split reads labelled nets only: the rectifier part from v(rfin), the filter part
       from the one-period mean of vx, the loop part from vx to vy.
     - ``tests/test_step.py`` (stand-ins of known parts in both orders, missing vx or rfin,
       a flat vx, vy ahead of vx). The step bench on an extracted netlist waits for the layout.
   * - 25
     - A lever that adds bias legs overruns the supply at the fast corner: the class-AB controls
       and the full-wave detector drew 1.53 mA at ff_rbcs_cbcs at the overdrive.
     - medium
     - Any lever is budgeted at ff_rbcs_cbcs at the overdrive with every bias leg counted.
     - Supply bench at every corner beside the sizing report's supply section; the supply of
       each follower-buffer attempt at ff_rbcs_cbcs (design study, step "follower buffer"),
       where attempts 2 and 3 drew 1.46 mA and 1.35 mA.
   * - 27
     - The port ratio falls once INJ is extracted: 15 fF of wiring at both ends takes the
       design's 2.18 at ss_rbcs_cbcs to about 2.03, and a follower buffer's clamp lift leaves no
       room to win it back with the clamp level.
     - high
     - The ratio is budgeted at ss_rbcs_cbcs and ff_rbcs_cbcs with 15 fF at both ends, at least
       2.15, before a design change is taken; a clamp lift is removed by DC gain in the clamp
       loop, not by moving the clamp level.
     - The cv bench's ``ratio_wired`` at every corner (stretch row cv_ratio_wired, at least 2.15,
       unmet and on the pending list) beside the sizing report's port ratio with 15 fF
       (``tests/test_cv.py`` checks the figure by hand). The extracted cv run waits for the
       layout.
   * - 28
     - A buffer whose local loop rings or oscillates passes every gated figure, because the
       envelope tones stop at 305 MHz, the cv figure comes from an AC run and the other figures
       are means.
     - high
     - A stability bench prints the peak of vy's output impedance to 2 GHz at rest and with the
       clamp engaged and vy's peak-to-peak after a kick at rest, each held by a goal, and the
       main loop's margin from a loop-gain run at rest and at A_mid.
     - Stability bench (``benches/stability.py``) at every corner on the schematic with its
       goals (README, results); ``tests/test_stability.py`` (an RLC of known peak, a sine of
       known amplitude, a two-pole loop of known margin, and failing inputs). It found attempt 2
       of the follower buffer at -1.5 to 3.2 degrees of margin with a 5.2 kohm zout peak at
       ss_rwcs_cwcs, where the step, envelope and transfer benches passed (design study,
       follower buffer). The extracted run waits for the layout.

Findings while building the benches
-----------------------------------

Each case below was found by a run of the envelope, step or transfer bench on the schematic, by
timing the benches or, for B5, by a falling step from the overdrive on the schematic, and was
mended or stands as a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - At 20 time steps a carrier period the transfer staircase's top three levels drifted by
       -0.70 mV, -1.30 mV and -2.88 mV at 1.88 GHz (ss_rwcs_cwcs), against -1.06 mV at most
       with 40 steps and the same 80 ns of settling, and 20 steps with 100 ns of settling still
       gave -2.64 mV. The drift goal failed on a figure made by the time step, not the block.
     - medium
     - Every bench keeps 40 time steps a carrier period.
     - The transfer drift goal at every corner and carrier (README, results).
   * - B2
     - The step bench's first run at seven corners gave 2.733 ns at ss_rwcs_cwcs (0.9 GHz, a
       falling envelope at a rising crossing), 9% under the row where the sizing aims at 20%,
       before any extraction.
     - medium
     - The shaper's bias a quarter higher (Rbias 94 kohm) with Mlp narrowed to 3.2 um so that
       Ml's limit and the clamp stay: 2.519 ns, 16% under the row, for 0.21 mA more supply
       (1.248 mA worst). The design study's step "bias raise".
     - Step and supply benches at every corner.
   * - B3
     - vy overshoots its new level by 28% to 45% of an A_lo to A_hi step, and the envelope
       response peaks by about 5.5 dB near 115 MHz, where the sizing's loop model predicts 1.7 dB
       to 3.0 dB of peaking at the quiescent point. No row bounds either, but an envelope edge is
       over-corrected while vy rings.
     - medium
     - Cc from 150 fF to 300 fF and Rz from 4 kohm to 6 kohm (the design study's step
       "overshoot"); the overshoot, peaking and step delay that remain are in the README's
       results table. The loop's phase margin at A_mid has not been simulated.
     - The step bench prints ``overshoot_pct`` for every step (``tests/test_step.py`` reads 37.2%
       from a second-order stand-in with a damping of 0.3); the envelope bench prints the
       response at each tone.
   * - B4
     - The seven benches take 670 s a corner at tt on one core on the schematic, about 80 CPU
       minutes for the whole configuration with its mismatch samples, so the injector's signoff
       run takes about 40 minutes on two cores against the plan's 20, before extraction.
     - high
     - Not mended. The windows and settling times were set from the measured settling (116 ns
       worst to within 2 mV, 80 ns a transfer level) and the drift goals; the budget is to be set
       again from the first extracted netlist.
     - The README's bench times and the time of ``.ci/run`` on a clean clone held to two cores
       with taskset.
   * - B5
     - A falling step from the overdrive to A_lo takes over 3 ns, because vx charges far above
       its in-range level while Ml holds its limit.
     - high
     - Not mended. step_delay stays on the pending list.
     - None. The step bench steps between A_lo and A_hi only.

Findings while building the primitives
--------------------------------------

Each case below was found by a run of ``signoff/primitives.toml``, the parity bench, the
extracted-geometry comparison, the varactor's C-V generator, two draws of legal primitive sizes at
random (fixed seeds, 42 cells through signoff and 16 pairs through the parity bench and the
geometry comparison) or a reading of the kit's LVS reader, and was mended in the library or stands
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The plan's C-V table of the varactor unit is said to hold within 2% at 1 MHz and 0.9 GHz.
       It holds at 1.88 GHz (within 0.24% at every listed point at tt, ss and ff), but from
       -0.55 V upward the 0.9 GHz values lie up to 4.0% higher (tt, -0.45 V: 2.9%), and a
       charge-method transient gives 18.93 fF against 18.23 fF at tt and -0.45 V. The unit shows
       about 770 ohm in series at that bias.
     - low
     - The table holds both carriers, so sizing at 0.9 GHz reads its own column and not the
       1.88 GHz one.
     - ``tests/test_varactor_cv.py``: the 1.88 GHz comparison passes; the 0.9 GHz and
       charge-method points beyond 2% stand as expected failures with their figures.
   * - P2
     - pmos_hv_min's gate capacitance was 4.29% above its PCell twin's at ss_rwcs_cwcs (limit
       2%). The kit's pmosHV PCell draws its thick oxide over the whole n-well, 620 nm around the
       Activ, where the primitive drew 270 nm at the sides and 340 nm at the ends, so the
       primitive's ring sat closer to the gate.
     - medium
     - ``MosArray`` draws a pmos's ThickGateOx over its n-well, as the PCell does.
     - Parity bench, ``primitives:spec:mos_gate_cap``: 0.17% at worst.
   * - P3
     - var_min's capacitance was 8.4% off its twin at -0.45 V. The varactor rows reused the
       MosArray with the drain on Metal2 and the twin ran its strap under the gate ends, so the
       gate saw different wiring on each side.
     - medium
     - The varactor rows tie every stripe to the Metal1 strap below (``Straps::Tied``), their pitch
       leaves out the shared implant and oxide, and the twin draws its strap as irolay does.
     - Parity bench, ``primitives:spec:varactor_capacitance``: 0.43% at worst.
   * - P4
     - Where source and drain are one net, Magic gives the diffusion that no finger claims to one
       finger of its choice, so finger-by-finger AS and PS of var_large differ by up to 97%
       between primitive and twin with equal Activ.
     - low
     - Such fingers are compared by their totals over the net. var_large then lay 1.35% apart in
       PS + PD, which the strap of row P10 closed.
     - ``make parity-geometry`` and its tests in ``tests/test_geometry.py``.
   * - P5
     - A substrate ring around an rppd string put its pSD 240 nm from the string's pSD and
       EXTBlock, under pSD.b and EXTB.c (310 nm).
     - medium
     - ``in_ring`` keeps a substrate ring's Activ 340 nm from the enclosed pSD and EXTBlock.
     - DRC of rppd_min, rppd_mid and rppd_large; the unit test
       ``the_substrate_ring_keeps_clear_of_the_implants``.

   * - P6
     - Two draws of legal sizes at random (fixed seeds) found a varactor array of 12 rows of 49
       fingers, 10 um by 0.55 um, that fails the kit's LU.a: P+ Activ in rows 2 to 11 lies more
       than 20 um from an n-well tie (10 markers), because the array tied its well only through
       its ring, and the constructor accepted it.
     - high
     - ``VaractorArray`` draws an n+ tie strip on the well net below every row that neither the
       ring nor the strip below reaches within LU.a (``LU_a`` in ``src/tech/sg13g2.rs``), and
       the twin flow draws the same strips. MOS arrays, pairs and mirrors have at most two rows
       of fingers 10 um long and stay within about 11 um of their ring at the largest legal
       sizes; LU.b is judged on whole Activ shapes, which all end a few micrometres from their
       ring.
     - Cases var_tie_inside (no strip), var_tie_past (one strip) and var_wide (nine strips) in
       the DRC of ``signoff/primitives.toml``; the fault ``varactor_ties_removed``, which must
       fail DRC on var_tie_past; the unit tests ``a_wide_tall_array_gets_tie_strips``,
       ``strips_start_just_past_the_latch_up_distance`` and
       ``the_largest_pmos_groups_stay_within_reach_of_their_ring``; the twin test
       ``test_twin_ties_reach_every_finger``. Before the fix var_tie_past and var_wide failed
       LU.a (2 and 10 markers) and var_tie_inside passed.
   * - P7
     - ``CapArray::new`` accepted a unit of 1,140 nm by 1,500,000 nm, over the kit's longest cmim
       side of 1 mm (cmim_maxLW).
     - medium
     - Each side is refused above ``CMIM_MAX_SIDE`` with the parameter, its value and the rule.
     - ``refuses_a_side_over_the_kit_limit_in_either_order``; the CLI test
       ``cmim_side_over_the_kit_maximum_is_refused``; the case cmim_long (1.14 um by 1 mm) signed
       off with its twin.
   * - P8
     - The deck's recommended MIM total per chip (MIM.gR, 174,800 um2) failed in a signoff run
       that checked several large arrays together, although each passed alone.
     - low
     - Not a drawing fault: signoff checks the cells of one configuration in one layout. The
       README says so where the primitive cases are described.
     - The README's primitive section.
   * - P9
     - The kit's KLayout LVS reader takes only M, R, C, Q, L and D element lines, so fed irolay's
       SPICE, whose devices are X calls, it read no device and the netlists did not match.
     - medium
     - ``irolay build`` writes a CDL view beside every SPICE subcircuit with the kit's element
       letters, and refuses a garbled device or a model without a letter.
     - ``tests/writers.rs`` compares CDL and SPICE device by device for one case of every
       primitive kind and for the injector; ``export::cdl`` tests; the CLI test
       ``every_spice_view_has_a_cdl_beside_it``. A one-off run of the kit's ``run_lvs.py`` on
       nmos_hv_mid, rppd_large and cmim_mid with their CDL matched, where the SPICE of
       nmos_hv_mid did not.
   * - P10
     - A varactor of 3 rows of 19 fingers, 1.96 um by 0.4 um, failed the geometry parity on its
       W net (AS + AD 2.12% and PS + PD 3.28% from its twin) with equal fingers and Activ, and
       its capacitance lay 1.07% to 1.31% apart. The twin's stripes carry five contacts 415 nm
       apart over the whole finger and Metal1 to both Activ ends, where ``MosArray`` packed its
       contacts at 340 nm in the middle and stopped Metal1 50 nm past the last one.
     - medium
     - ``MosArray`` spreads its contacts and runs Metal1 over the whole stripe as the kit's PCells
       do (``spread_column`` in ``src/route.rs``), and the MOS twin's via pads and strap follow
       the PCell's stripe.
     - The case var_strap in ``signoff/primitives.toml`` and ``make parity-geometry``: every pair
       agrees, var_large included (1.35% apart in PS + PD before), var_strap's capacitance lies
       0.05% to 0.06% from its twin's, and each MOS pair's gate capacitance equals its twin's.

The primitives are checked by the signoff run of ``signoff/primitives.toml`` (DRC, LVS,
extraction and LEF on 26 cells and 20 twins, the parity rows at three corners, the faults
``ring_removed`` and ``varactor_ties_removed``), by ``make parity-geometry`` and by the guard-ring
rule with its tests in ``tests/ring_rule.rs``.
