Design review
=============

The plan was reviewed before design work (R1 to R11). It was reviewed again after the first transistor
cut, when it was revised (R12 to R18). The table keeps each finding's failing case, its severity, the fix
or the reason for none, and the test or run that covers it, with that run's result.

Every result is from the schematic (transistors, lumped coils and balun, estimated wire loads), run before
the NCAP cell was drawn and its DAC reference raised from 50 to 90 uA. The same benches on the drawn and
extracted cell are in the README. A run named ``BENCH, CORNER`` is ``signoff sim signoff/ulu_span.toml BENCH --corner CORNER
--samples 0`` on the committed blocks, and "10 seeds" is the same command with the configuration's ten
fixed mismatch samples at tt. Tests are ``pytest tests``. The corners are tt, slow_cold, slow_hot and
fast_cold as the locked limits define them.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 22 17 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - One npn13G2 Nx=10 at 6.5 mA has gm_eff near 0.145 S, and a DC load resistor caps RL near 50 ohm,
       so S21 is 4 to 9 dB against 10 dB.
     - serious
     - Three Nx=10 a side, and a peaked load with a small series R.
     - gain, every corner (s21_6g_db, av_db, gm_eff)
     - S21(6 GHz) 14.13 dB at tt (av 17.61 dB, gm_eff 0.183 S), 13.83 dB at slow_cold, 12.90 dB at
       slow_hot, 14.88 dB at fast_cold. The row function is met at every corner.
   * - R2
     - With L near 2 nH and the NCAP choke on P+, S11 at 4 GHz is -3.5 to -7 dB.
     - serious
     - L near 3 nH with k 0.9, a series C_in forming a high-pass match, chokes of 5 nH or more.
     - trimmed, every corner (s11_max_db); balun, tt
     - S11 over the band at the trimmed code: -11.42 dB at tt, -11.15 dB at slow_cold, -10.37 dB at
       slow_hot, -8.79 dB at fast_cold, where the trim lands at code 7 (C_in 2.0 pF, chokes 10 nH). S11
       worsens toward code 0 (-8.4 dB at fast_cold, hand run). Chokes of 8 to 15 nH move the code 7
       figure only between -8.6 and -8.9 dB, and 15 nH chokes start an oscillation near 1.2 GHz
       (doc/design-notes.md).
   * - R3
     - -Im[Y12]/ω of the grounded P+/S+ pair is C_c/2 - M/(ω²Δ), not C_c, so a -C sized to the curve has
       the wrong value or sign.
     - serious
     - model/interwinding.py reads the three-port and fits C_c/2 and M/Δ. The -C is sized by sweeping an
       ideal -C in the cascade with the stage.
     - tests/test_interwinding.py; the balun sweep (doc/balun.md)
     - Tests pass (a lone capacitor gives C exactly, the lumped balun gives the formula within 1 %). The
       chosen balun's zero is at 12.16 GHz, C_c/2 205.5 fF.
   * - R4
     - A linear tail DAC saturates C_eff, so the first steps are large and the top codes do nothing, and
       the negative conductance peaks at mid codes.
     - serious
     - Offset and LSB chosen from -C against current, with S21(10 GHz) monotonic and ≤ 0.3 dB a step.
       Stability printed at every code.
     - trimmed, every corner (S21(10 GHz) at each code); stability, every corner (k_min_all_codes,
       worst code)
     - S21(10 GHz) rises at every step at every corner, by 0.013 to 0.246 dB (tt: 12.12 dB at code 0,
       13.39 dB at code 15). Least K over every code and state: 1.187 (tt, code 6), 1.129 (slow_cold,
       code 8), 1.223 (slow_hot, code 8), 1.186 (fast_cold, code 5).
   * - R5
     - At -30 dBm the rectifier sees x near 1.2 to 1.6 at fast_cold, outside the square law.
     - serious
     - A capacitive tap keeps x small, a DC buffer gives each tone a reading of 10 mV or more, and the
       tone-off reading is subtracted.
     - detector, every corner and 10 seeds; tests/test_detector_law.py
     - Each tone moves the reading by 13.3 mV or more at every corner (least at slow_hot, 10 GHz, code 0).
       err_code0 and err_code15 at most 0.015 and 0.041 dB over the corners, and 0.395 and 0.142 dB over
       the ten seeds. The law test passes.
   * - R6
     - Gear at a 5 ps step reads a 10 GHz tone about 0.3 GHz high, which biases D10 - D4 by about one
       trim step.
     - moderate
     - Tone transients use trap with a 1.5 ps maximum step (1 ps before the drawn stage, which made the
       runs longer).
     - tests/test_timestep.py (a known RLC's transient ratio at 10 and 4 GHz against .ac)
     - Passes: at 1 ps the transient is within 0.02 dB of .ac (about 0.006 dB), at 1.5 ps too (about
       0.013 dB), and at 4 ps it misses by more than 0.02 dB (about 0.09 dB), as the test requires. 2 ps
       would miss (0.023 dB), so it is not used.
   * - R7
     - A trim written again inside the bench would test a second implementation, not the production
       trim.
     - moderate
     - The trimmed bench runs model/trim.py on readings simulated through the sign-off header and netlist.
     - tests/test_trim.py; trimmed and model, every corner
     - Tests pass. The trimmed bench prints code 15 at tt, slow_cold and slow_hot and 8 at fast_cold
       (extracted cell). The model bench runs the same trim with the model as its reader and picks the
       same codes.
   * - R8
     - Re-trimming at each corner hides how a code trimmed once at the tester drifts with temperature and
       supply.
     - moderate
     - Project rows with the code trimmed at 27 C and 1.2 V on the corner's process, then held.
     - held, every corner (rows held_s21_min and held_ripple)
     - Held code 15 at tt and both slow corners, 12 at fast_cold. Least S21 13.39, 12.51, 11.09 and
       14.43 dB, ripple 0.74, 1.36, 1.88 and 0.56 dB (tt, slow_cold, slow_hot, fast_cold). Both rows are
       met at every corner.
   * - R9
     - Stability was judged where the NCAP is not worst, on too coarse a grid, by K alone, and with gear.
     - serious
     - fast_cold takes cap wcs; K on 200 points a decade refined at each minimum; μ printed; kick with trap;
       the ff, res bcs, cap wcs crossing run once.
     - stability and kick, every corner and 10 seeds; ``make crossings``
     - Least K at code 15: 1.190 (tt), 1.130 (slow_cold), 1.225 (slow_hot), 1.192 (fast_cold); 10 seeds
       1.173 to 1.213. Least μ 1.216 (slow_cold). Kick decay ratio 0.006 to 0.008 at code 15. ``make crossings``
       (doc/crossings.md): every block's bench ran at the five crossings and met its rows; least K 1.142
       (tt with res wcs and cap bcs), 1.256 at fast and hot at 1.14 V, 1.274 at ff with res bcs and cap
       wcs at 85 C.
   * - R10
     - Common mode from the unbalanced balun and the tail-less pair reaches a detector that rectifies each
       output.
     - moderate
     - The detector rectifies V(OUTP) - V(OUTN) with a matched replica, and the stage's common-mode gain is
       printed.
     - detector, every corner (err_code0_db, err_code15_db, cm_gain)
     - Errors as R5. The common-mode gain at 10 GHz is +3.2 dB at code 0 and +0.7 dB at code 15 at tt,
       up to +5.1 dB at fast_cold, against -9.6 dB in the first cut: the 10 um balun is less balanced at
       10 GHz. doc/detector.md names the term through which common mode reaches the reading under
       mismatch. The worst of the ten seeds is 0.395 dB at code 0, a margin of 0.1 dB.
   * - R11
     - start_ratio compares two runs that both hold the start-up circuit, so a branch that never turns off
       passes.
     - minor
     - The start-up branch's current after start is printed and bounded by the project row startup_branch.
     - startup, every corner
     - start_ratio 1.000 at every corner; start-up branch 0.30, 0.28, 0.20 and 0.45 uA (limit 1 uA).
   * - R12
     - The -C is bounded by gm/(4ω), so with 3.5 mA no DAC trims at codes 6 to 10 at tt and still reaches
       both slow corners.
     - serious
     - The cell is sized from the bound, up to 2.2 mA a side at code 15 within 22.7 mW.
     - ncap_block, tt and slow_cold; trimmed, every corner
     - Not met. Every cell with more reach than the built one loses K ≥ 1 at fast_cold, and the corners
       need the most lift where the cell is weakest. The built cell's -C swings 70 fF at 10 GHz from code 0
       to 15 (doc/ncap.md), S21(10 GHz) rises 1.27 dB at tt, and the trim lands at code 15 at tt and both
       slow corners and at code 7 at fast_cold. Every locked row is met. Four attempts are in
       doc/design-notes.md.
   * - R13
     - At slow_cold a series tail filter resistor can be at most about 50 ohm and makes as much noise as
       the tail, so the NCAP adds about 1.5 dB.
     - serious
     - A coil from each emitter to the tail, the tail bypassed, the coils in the top level.
     - noise_split, every corner; trimmed, every corner (nf_avg_db)
     - NF 4.32 dB (tt), 4.03 dB (slow_cold), 5.52 dB (slow_hot), 3.64 dB (fast_cold). The NCAP's share
       of the output noise at 6 GHz, trimmed code: 5.7 % at tt (coils 2.4 %, resistors 2.0 %, pair
       1.3 %, tails under 0.01 %), 5.3 % at slow_cold, 6.3 % at slow_hot, 5.4 % at fast_cold. Without the
       cell NF is 3.87 dB at tt (hand run), so the cell adds 0.45 dB.
   * - R14
     - A resistor in series with C_E lowers the -C bound, a resistor across a choke is a flat shunt on P+
       and S+, and without base resistors the negative conductance is 20 to 30 mS above the band at
       fast_cold.
     - serious
     - A series R-C per collector to ground with its corner above the band, and 1.5 kohm or more across
       each choke. We placed the series R-C across the collectors instead (2 x 40 ohm, 50 fF), because
       the negative conductance is differential, and made the cell small enough for that light damper
       (doc/ncap.md). 3 kohm is across each choke.
     - stability and kick, every corner; ``make crossings``
     - K as R9. Greatest \|S11\| from 10 to 30 GHz 0.874 to 0.939, \|S22\| 0.44 to 0.52.
   * - R15
     - The sizing cascade left out the NCAP's passive loading, which moves S11 at 4 GHz and unbalances the
       secondary.
     - serious
     - The cascade holds the chokes, C_ac, collector parasitics and the pair's common mode, and the chokes
       are sized from S11 at 4 GHz.
     - model.balun sweep with the loading (doc/balun.md); trimmed, every corner (s11_max_db)
     - The cascade with the first-cut loading needs -260 fF between the collectors for a flat band at tt.
       The chokes (10 nH) were then set by S11 at 4 GHz in the whole amplifier and by the mode near 1.2 GHz
       that larger chokes start (8, 10, 12 and 15 nH tried). S11 at the trimmed code as R2.
   * - R16
     - At x = 0.5 the rectifier's law errs 0.068 dB, not ≤ 0.05 dB.
     - minor
     - x ≤ 0.43 at the strongest corner.
     - detector_law, every corner; detector, fast_cold
     - x at the tap is at most 0.41 in the whole amplifier at fast_cold. The law bench's 80 mV pair
       gives x = 0.42 and a law error of 0.052 dB there, 0.021 to 0.036 dB at the other corners.
   * - R17
     - The zero quoted for twice the C_c is the lossy curve's, and a wider winding also lowers L.
     - minor
     - Both zeros given, and the NCAP range sized from the chosen balun's own sweep.
     - the balun sweep (doc/balun.md)
     - Zero at 12.16 GHz lossy, 12.66 GHz lossless, for the chosen balun.
   * - R18
     - About 280 tone transients over four corners and ten seeds could take the whole CI time.
     - minor
     - The hold settles fast, the codes run in parallel with one thread a run, and the CI time is printed.
     - .ci/run prints its time
     - .ci/run ends with ``ci: make test took N s``. On a clean clone of the committed tree it took
       11 min 10 s on 8 cores (make test 670 s, signoff run 612 s), within the 30 minutes, at sign-off.
       With the bias from unit instances and both cells extracted it takes 2067 s (34 min), over the 30
       minutes; the attempts are in doc/design-notes.md.

Review after sign-off
---------------------

The signed-off design was measured beyond its rows (R19, R20), and the plan was revised for margin, a
drawn stage and a power-down mode (R21 to R25). R19, R20, R22 and R23 are closed by the margin work and
the bias from unit instances. R24 and R25 are closed with the drawn stage. R21 is closed with the
power-down mode (its figures from the CI run named in the README). Results of R19 to R23 are from the extracted
NCAP cell with the other blocks as schematic, each from ``signoff sim signoff/ulu_span.toml BENCH --corner
C`` as named; the figures with both cells extracted are in the README. The margin work also moved the result of R4: S21 at
10 GHz still rises at every code step at tt and both slow corners, but at fast_cold its first step is
0.47 dB, above the 0.3 dB a step of the plan, and it falls 0.006 dB from code 12 to code 15 (trimmed
bench), where the cell saturates; the trim there lands at code 2.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 22 17 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R19
     - The NCAP barely cancels. Its floating C at 10 GHz ran from +47.9 fF (code 0) to -29.5 fF (code 15)
       at tt against about -260 fF needed. The code-0 tilt spread 1.75 to 3.20 dB over the corners against
       a 1.33 dB trim range, so the trim stopped at code 15 at three corners and slow_hot kept 1.91 dB of
       ripple.
     - serious
     - The collector damper (about 70 fF of positive floating C with the pair's C_bc) leaves the cell. A
       series R-C from P+ to ground (100 ohm, 80 fF) holds K, a 0.3 nH series coil at the input cancels the
       capacitance at P+ at 10 GHz, and 2.5 nH feedback coils let the stage rise a little. The trim window
       stays open (bound in doc/ncap.md).
     - ncap_block and trimmed, every corner; held, slow_hot; model (ncap lift figures)
     - Floating C at 10 GHz +8.4 to -83.9 fF at tt. Ripple 0.43, 0.83, 1.43 and 0.59 dB, trimmed code 9, 15, 15 and 2 (tt,
       slow_cold, slow_hot, fast_cold). Held ripple at slow_hot 1.43 dB. Window 3 to 12 at tt and 1 to
       14 everywhere missed at tt and both slow corners (code 15).
   * - R20
     - The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx. The stage's current
       followed one Nx=1 replica and the core's Q1 was one instance: gm_eff 0.148 to 0.226 S over 30 samples
       at tt.
     - serious
     - Mains as thirty Nx=1 instances a side, the core 8:64 from unit instances, the replica seven units at
       the mains' density (R22).
     - gain, 30 samples at tt and at slow_hot; band, 10 samples at slow_hot (project row
       s21_min_mismatch_slow_hot)
     - gm_eff sigma 2.74 % at tt and 2.15 % at slow_hot with the rebuilt bias, 3.06 % at tt on the final
       blocks (input coil and damper added, doc/bias.md). Least S21 at code 15 over 10 samples
       at slow_hot 11.40 (worst of 10) dB against 10.5 dB.
   * - R21
     - Wake-up: the pMOS gate line pg drives tens of pF from a 10 uA core, so EN rising would take 0.3 to
       1 us. The seven-unit replica made it worse: pg carried about 93 pF (hand run of the bias block,
       doc/bias.md).
     - serious
     - Half-micron mirror units (5.7 pF of gates on pg at tt, hand run of the bias block, schematic), the core at 150 uA a side (0.34 mW more,
       counted in the power rows), kicks into nb, the stage's replica line and the DAC line and a boost on
       pg, all released by a sense of the mirror's current, and a sense node cleared while EN is low
       (doc/bias.md, hand budget as C/I).
     - wake bench at every corner, three EN cycles from a long sleep, 20 ns and 60 ns low (project rows
       wake, wake_sleep_spread; goal wake_goal printed); the envelope's overshoot printed for the NCAP's
       ringing while its tail and the stage ramp; the circuit fault startup_sense_not_cleared
     - Closed. CI run on a clean clone of commit a1f7a2a: wake 36.7, 44.5, 34.5 and 44.8 ns (tt,
       slow_cold, slow_hot, fast_cold) against 100 ns, the short sleeps no slower than the long one,
       envelope overshoot at most 0.0015 dB; supply current with EN low 0.38 uA at tt and 1.22 uA at most;
       the fault fails wake_sleep_spread at every corner (16.2 to 52.3 ns). The 30 ns goal is missed
       (doc/design-notes.md).
   * - R22
     - σ(gm_eff) ≤ 3 % is out of reach as first planned. The six Nx=10 mains leave 4.1 %, the 1:8 core adds
       5.1 % times 0.69, and a replica at the mains' density costs 230 uA a unit.
     - serious
     - Mains as unit emitters, core 8:64, replica of seven units counted in the supply. Budget σ ≤ 4 %.
     - gain, 30 samples at tt; power, tt (project row power_budget)
     - Hand budget 3.2 %, measured 2.74 % with the rebuilt bias and 3.06 % on the final blocks. Supply 21.10 mW at tt, code 15, against 22 mW; 21.27 mW with the power-down mode's 150 uA core (CI run of a1f7a2a).
   * - R23
     - A lift of 0.7 dB over the amplifier without the cell needs a swing that only a larger C_E gives,
       and C_E of 120 fF took K at fast_cold to -3.68.
     - serious
     - The lift is printed, not budgeted. K against C_E at fast_cold with 1.33 times the gm is tabulated.
       The cell's effect is also printed against the same amplifier with its tail off.
     - doc/ncap.md table; model, every corner (model.ncap_lift_10g_db, model.ncap_lift_tail_off_10g_db)
     - K at fast_cold 1.25 at 60 and 80 fF, 0.99 at 100 fF, 0.26 at 110 fF, -0.76 at 120 fF and -2.62 at
       150 fF (cell as schematic, DAC as built; 1.33 times gives 1.25, 1.24, 1.00, 0.12, -1.11 and -2.93).
       Lift at tt 0.90 dB, with the tail off 1.42 dB.
   * - R24
     - noise_split files every top-level xl* coil as the NCAP's, so the stage's coils, moved to the top
       level, would count as NCAP noise.
     - minor
     - The stage's coils are named xsl* in the top level (xslfp, xslfn, xsllp, xslln) and grouped as
       stage_coils; the NCAP's are grouped by their own names (xlc1, xlc2, xle1, xle2), so a coil of any
       other name is in no group and the bench fails.
     - tests/test_noise_split.py (both kinds of coil, and a coil of neither name); noise_split bench, tt
     - Passes. noise_split at tt, trimmed code 15, 6 GHz, both cells extracted: stage 31.6 %, its coils
       0.4 %, the NCAP's coils 2.2 % of the output noise, no device in no group.
   * - R25
     - Once the stage's wire loads leave the top level, each kind-analog configuration simulates the other
       drawn block as a bare schematic.
     - minor
     - signoff/ncap_core.toml and signoff/lna_stage.toml each list the other drawn cell with its layout and
       extracted netlist, so no bench of either runs a drawn block as a bare schematic.
     - function_extracted rows of both analog configurations, CI run on a clean clone
     - Both end SIGNOFF PASS with the same figures: 14.17, 13.77, 13.09 and 14.96 dB (tt, slow_cold,
       slow_hot, fast_cold), within 1e-5 dB of each other; with the power-down mode's bias 14.12, 13.57,
       13.00 and 14.94 dB, again within 1e-4 dB (CI run of commit a1f7a2a).
