# ulu-span datasheet

ulu-span is a 4 to 10 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2 at 1.2 V. It
takes a 50 ohm single-ended input and drives the next stage's 100 ohm differential input. A 1:1 stacked
transformer makes the balun. A floating negative-capacitance (NCAP) cell between the primary's hot end (P+)
and the secondary's in-phase end (S+) works against the windings' interwinding capacitance, whose
transmission zero would otherwise pull the top of the band down. A 4-bit current DAC on pins D[3:0] sets
the NCAP's tail current, and with it the gain at the top of the band. With TEST high, a detector on the
output gives the production tester a DC reading of the output level, from which it picks the code that
flattens the band. A shunt-feedback HBT common-emitter pair gives the gain and the input match, and a
constant-gm reference with start-up biases every block. EN low powers the whole amplifier down, for a
duty-cycled receiver; EN rising restarts the reference and wakes the amplifier within tens of nanoseconds.

## Block diagram

```
      L_in C_in   P+ ┌──────────┐ S+ (INP)      ┌────────────┐ OUTP ──┬─► detector ──► DETP
 RFIN ──ᴗᴗ──┤├──┬──┬─┤ balun    ├──────┬───────►│ lna_stage  │────────┤   (TEST)  ──► DETN
                │  │ │ 1:1      │ S-   │ (INN)  │ CE pair,   │ OUTN ──┘
          R_d,  ▯  │ └──────────┘──────│───────►│ shunt fb   │
          C_d   ┴  │ C_ac              │ C_ac   └─────▲──────┘
                  ┌┴───────────────────┴──┐           │ I_lna
                  │ ncap_core: cross-     │           │
                  │ coupled pair, C_E,    │     ┌─────┴──────────────────────┐
                  │ 4-bit tail DAC        │     │ bias: constant-gm, start-up │
                  └──────────▲────────────┘     │ with its kicks, EN gating   │
             D[3:0] ─────────┘ I_dac ◄──────────┤                             │◄── EN
                                                └─────────────────────────────┘
```

| block | file | view |
|---|---|---|
| balun | blocks/transformer.sp | lumped model (L, k, series R, interwinding and oxide C), outside the drawn cell |
| coils | blocks/coil.sp | lumped model (L, Q, self-resonance) for the NCAP's chokes and emitter coils and the stage's feedback and load coils |
| NCAP cell with its DAC | blocks/ncap_core.sp, layout/ncap_core.py | drawn from the kit's PCells, extracted |
| amplifier stage | blocks/lna_stage.sp, layout/lna_stage.py | drawn from the kit's PCells (thirty Nx=1 emitters a side in a common centroid), extracted |
| bias | blocks/bias.sp | schematic (core 8:64 from unit instances, EN gating, start-up kicks) |
| detector | blocks/detector.sp | schematic |
| top level | blocks/ulu_span.sp | input coil, C_in, input damper (series R-C from P+ to ground), the NCAP's and the stage's coils, wire loads between blocks |

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm single-ended, AC-coupled on chip by C_in (2.4 pF) behind a 0.3 nH series coil |
| OUTP, OUTN | output | differential RF output into the next stage's 100 ohm, DC at the collectors (AC-couple it) |
| DETP, DETN | output | detector reading V(DETP,DETN), valid with TEST high |
| TEST | input | CMOS level. High: detector on (trim state). Low: detector off (service state) |
| D0 to D3 | input | CMOS levels, trim code (D3 the MSB), sets the NCAP's tail current |
| EN | input | CMOS level. High: on. Low: power-down (bias, stage, NCAP and detector off) |
| VDD | supply | 1.14 to 1.26 V |
| GND | supply | ground |

## Operating conditions

| item | value |
|---|---|
| supply | 1.14 to 1.26 V |
| supply impedance | VDD decoupled to a low impedance at the IP. Every figure is with an ideal VDD source, and the IP holds no decoupling of its own |
| temperature | -20 to 85 C |
| source | 50 ohm at RFIN |
| load | 100 ohm differential between OUTP and OUTN, AC-coupled |
| test tone for the trim | -30 dBm available at RFIN, at 4 GHz and at 10 GHz |
| band | 4.0 to 10.0 GHz |

## Results

Every figure is from the whole amplifier with both drawn cells (the NCAP cell and the gain stage)
extracted from their layouts and the other blocks as schematic, unless the source says model. The table
comes from the CI run on a clean clone of commit a1f7a2a (`signoff run signoff/ulu_span.toml` inside `make
test`, 2026-12-25), each corner's value as its bench printed it, the mismatch rows the worst of ten
fixed-seed samples at tt or at the row's corner. The corners are tt (typical, 1.2 V, 27 C), slow_cold (ss,
wcs, 1.14 V, -20 C), slow_hot (ss, wcs, 1.14 V, 85 C) and fast_cold (ff, HBT and res bcs, cap wcs, 1.26 V,
-20 C). Rows at the trimmed code use the code that the production trim picks in the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source (bench) |
|---|---|---|---|---|---|---|
| function_tt: gain.s21_6g_db (code 8) | ≥ 10 dB | 14.12 |  |  |  | extracted (gain) |
| function: gain.s21_6g_db | ≥ 10 dB | 14.12 | 13.57 | 13.00 | 14.94 | extracted (gain) |
| s21_min: trimmed.s21_min_db | ≥ 10 dB | 13.56 | 12.46 | 11.21 | 14.19 | extracted (trimmed) |
| ripple: trimmed.ripple_db | ≤ 2 dB | 0.61 | 1.11 | 1.84 | 0.88 | extracted (trimmed) |
| ripple_code0 (printed): trimmed.ripple_code0_db | none | 1.64 | 2.48 | 3.23 | 1.00 | extracted (trimmed) |
| trim_gain_10g: trimmed.s21_10g_over_code0_db | ≥ 1.0 dB (tt) | 1.29 |  |  |  | extracted (trimmed) |
| s11: trimmed.s11_max_db | ≤ -8 dB | -13.51 | -11.68 | -12.04 | -13.18 | extracted (trimmed) |
| nf: trimmed.nf_avg_db | ≤ 6.0 dB | 4.26 | 4.00 | 5.52 | 3.72 | extracted (trimmed) |
| nf_stretch (stretch) | ≤ 5.0 dB | 4.26 | 4.00 | 5.52 | 3.72 | extracted (trimmed) |
| trimmed code (printed) |  | 15 | 15 | 15 | 1 | extracted (trimmed) |
| held_s21_min (project row, review R8) | ≥ 10 dB | 13.56 | 12.46 | 11.21 | 14.20 | extracted (held) |
| held_ripple (project row, review R8) | ≤ 2 dB | 0.61 | 1.11 | 1.84 | 1.03 | extracted (held) |
| held code (printed) |  | 15 | 15 | 15 | 2 | extracted (held) |
| detector_code0: detector.err_code0_db | ≤ 0.5 dB | 0.010 | 0.024 | 0.019 | 0.009 | extracted (detector) |
| detector_code15: detector.err_code15_db | ≤ 0.5 dB | 0.017 | 0.040 | 0.025 | 0.007 | extracted (detector) |
| detector_code0_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.0815 worst |  |  |  | extracted (detector) |
| detector_code15_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.0311 worst |  |  |  | extracted (detector) |
| rollett: stability.k_min (code 15) | ≥ 1 | 1.269 | 1.221 | 1.332 | 1.245 | extracted (stability) |
| rollett_mismatch (10 samples, tt) | ≥ 1 | 1.2604 worst |  |  |  | extracted (stability) |
| rollett_all_codes (project row, review R4) | ≥ 1 | 1.260 | 1.215 | 1.325 | 1.233 | extracted (stability) |
| kick: kick.decay_ratio | ≤ 0.1 | 0.0067 | 0.0060 | 0.0051 | 0.0079 | extracted (kick) |
| startup: startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | schematic (startup) |
| startup_branch (project row, review R11) | ≤ 1 uA | 0.30 | 0.28 | 0.20 | 0.45 | schematic (startup) |
| power: power.power_mw (code 15, TEST low, EN high) | ≤ 24 mW (tt) | 21.27 |  |  |  | extracted (power) |
| power_budget (project row, review R22) | ≤ 22 mW (tt) | 21.27 |  |  |  | extracted (power) |
| s21_min_mismatch_slow_hot: band.s21_min_c15_db (project row, 10 samples, review R20) | ≥ 10.5 dB |  |  | 11.042 worst |  | extracted (band) |
| model_s21: model.s21_6g_err_db | ≤ 0.5 dB | 0.0001 | 0.0001 | 0.0001 | 0.0000 | model and extracted (model) |
| iip3 (stretch): model.iip3_6g_dbm | ≥ -12 dBm | -1.37 | -3.43 | 0.22 | -2.19 | model (model) |
| ncap_lift_10g (stretch project row): model.ncap_lift_10g_db | ≥ 0.7 dB (tt) | 0.90 |  |  |  | model (model) |
| trimmed code, model bench (printed) |  | 15 | 15 | 15 | 1 | model (model) |
| powerdown_current (project row, review R21): powerdown.idd_off_ua (EN low) | ≤ 10 uA | 0.377 | 0.047 | 1.216 | 0.188 | extracted (powerdown) |
| powerdown_current_tt (project row) | ≤ 1 uA (tt) | 0.377 |  |  |  | extracted (powerdown) |
| wake (project row, review R21): wake.wake_ns | ≤ 100 ns | 36.7 | 44.5 | 34.5 | 44.8 | extracted (wake) |
| wake_sleep_spread (project row, review R21): wake.wake_sleep_spread_ns | ≤ 5 ns | -0.17 | -0.33 | -0.33 | 0.00 | extracted (wake) |
| wake_goal (stretch) | ≤ 30 ns | 36.7 | 44.5 | 34.5 | 44.8 | extracted (wake) |
| overdrive_recovery (project row): overdrive.recovery_ns | ≤ 50 ns | 14.0 | 22.5 | 14.5 | 1.5 | extracted (overdrive) |
| overdrive_ringing (project row): overdrive.ringing_decay_ns | ≤ 20 ns | 6.0 | 6.0 | 6.0 | 6.0 | extracted (overdrive) |

The start-up rows judge the bias block alone, which is schematic. The supply power with TEST high is
21.65 mW at tt. The ripple at slow_hot (1.84 dB) meets its 2 dB row but not the plan's 1.5 dB budget
(README, doc/design-notes.md).

## Modes

| mode | EN | TEST | D[3:0] | what runs | supply at tt (CI run) |
|---|---|---|---|---|---|
| service | high | low | the trimmed code | bias, stage and NCAP at the code; the detector off | 21.27 mW |
| trim | high | high | the codes the tester steps | as service, and the detector | 21.65 mW at code 15 |
| power-down | low | low or high | any | nothing: the bias is off, and with it the stage, the NCAP's tail and the detector | 0.377 uA |

EN is a CMOS input, high is on; it drives the bias block alone (blocks/bias.sp), whose currents are the
only bias of the stage, the NCAP cell and the detector. Every locked row is judged with EN high. A rising
EN always restarts the reference: the start-up's sense node is cleared while EN is low, and kicks run until
the mirror conducts (doc/bias.md).

The power-down mode's figures, from the CI run on a clean clone of commit a1f7a2a (both cells extracted,
the bias schematic; powerdown, wake and overdrive benches, doc/benches.md):

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| supply current with EN low, worst of TEST low and high, codes 0 and 15, 20 us after EN falls | ≤ 10 uA, ≤ 1 uA at tt | 0.377 uA | 0.047 uA | 1.216 uA | 0.188 uA |
| wake: EN's 50 % point to the 6 GHz tone within 0.5 dB, code 15, TEST high, worst of three EN cycles | ≤ 100 ns (goal 30 ns) | 36.7 ns | 44.5 ns | 34.5 ns | 44.8 ns |
| wake after a short sleep less the wake after a long one | ≤ 5 ns | -0.2 ns | -0.3 ns | -0.3 ns | 0.0 ns |
| overdrive recovery: end of a 50 ns, 0 dBm burst at 5.5 GHz to the -30 dBm tone within 0.5 dB, code 15 | ≤ 50 ns | 14.0 ns | 22.5 ns | 14.5 ns | 1.5 ns |
| ringing after the burst: below 1 % of the small-signal output for good | ≤ 20 ns | 6.0 ns | 6.0 ns | 6.0 ns | 6.0 ns |

The wake time's goal of 30 ns is missed at every corner; what is left is the stage's bases settling
through their 2 kohm resistors (doc/bias.md, doc/design-notes.md). After the burst the output's residue
60 ns on is 104.7 dB or more below its small-signal level, so the NCAP is not left oscillating. The
ringing figure is read on 2 ns windows, so 6 ns is three windows: the burst's own tone dying away.

## Curves

Made by `make curves` (records/run.py) from the curves bench at the four corners, both cells extracted,
on 2026-12-25 with the power-down mode's bias (trimmed codes 15, 15, 15 and 1, as in the CI run). The Touchstone files of the whole amplifier at the trimmed code of each corner come from
`make touchstone` (build/touchstone/ulu_span_CORNER.s2p, Touchstone 2 with 50 ohm at RFIN and 100 ohm
across OUTP and OUTN); they are not committed.

![S21 at codes 0, trimmed and 15](curves_s21.png)

![S11 at the trimmed code](curves_s11.png)

![NF at the trimmed code](curves_nf.png)

![K and mu at code 15](curves_stability.png)

The NCAP cell (132 um by 181 um) and the gain stage (172 um by 108 um) as drawn (`make picture`):

![ncap_core layout](ncap_core_layout.png)

![lna_stage layout](lna_stage_layout.png)

## Trim

The tester trims each part once, at 27 C and 1.2 V, with TEST high:

1. At each code 0 to 15, read V(DETP,DETN) with no tone, with a 4 GHz tone and with a 10 GHz tone, each
   at -30 dBm available at RFIN. The reading settles within a few nanoseconds; the benches take its mean
   from 7 to 10 ns after the tone starts.
2. Turn each tone's reading into dB by the detector's fixed law, D = 10 log10(V_on - V_off), V_off being
   the tone-off reading at the same code. The law has no constant that depends on corner, part or code.
3. Keep the code with the smallest |D(10 GHz) - D(4 GHz)|. A tie takes the lower code.
4. Set TEST low and hold the code on D[3:0].

model/trim.py is this procedure. The trimmed bench runs it on the transistors, and the model bench runs it
with the model as the reader. The detector rectifies V(OUTP) - V(OUTN) behind a capacitive tap that keeps
the rectifier's input at or below 0.43 thermal voltages at the strongest corner, so the square law holds
within 0.05 dB (doc/detector.md). A code trimmed at 27 C and 1.2 V and then held over the supply and
temperature range keeps the least S21 and the ripple within their limits (rows held_s21_min and
held_ripple).

The trim picks code 15 at tt and at both slow corners, where the band still tilts down at code 15, and
code 1 at fast_cold (trimmed bench). The model's trim picks the same codes. S21 at 10 GHz rises by 1.29
dB from code 0 to code 15 at tt, at every code step at tt and both slow corners, by as little as 0.001 dB
a step at the top codes at tt, where the NCAP saturates in current. At fast_cold it rises 0.45 dB in its
first step and falls 0.003 dB at the top codes. A code trimmed at 27 C and 1.2 V and held lands at 15,
15, 15 and 2 (held bench), and keeps the ripple at or below 1.84 dB.

## NCAP

The cell is a cross-coupled npn13G2 pair (Nx=3 a side) with C_E = 100 fF between its emitters, reached
from P+ and S+ through 1 pF. Between its collectors it shows C_eff = -C_E / (1 + a^2), a = 2 w C_E / gm,
which is bounded by gm/(4w) and saturates in current, so the DAC carries an offset of 8 units below its
binary 10, 20, 40 and 80 units (one unit 22.5 uA at tt). The pair runs from 0.18 mA at code 0 to
3.44 mA at code 15 at tt. Its tails reach the emitters through 25 nH coils, which keep the tail's noise
off the emitters at RF, and its collectors take their current through 10 nH chokes. The cell holds no
damper. A series R-C from P+ to ground in the top level (100 ohm, 80 fF) takes its negative conductance
above the band. doc/ncap.md gives the sizing, doc/layout.md the drawn cell.

Floating capacitance Im(-Y12)/w and conductance Re(-Y12) of the cell with its coils, between P+ and S+
(`signoff sim signoff/ulu_span.toml ncap_block --corner C`, extracted cell, 2026-12-24):

| code | C at 4 GHz, tt (fF) | C at 10 GHz, tt (fF) | G at 10 GHz, tt (mS) | C at 10 GHz, slow_hot (fF) | C at 10 GHz, fast_cold (fF) |
|---|---|---|---|---|---|
| 0 | 8.4 | 8.4 | -1.52 | 11.8 | 5.5 |
| 2 | -46.9 | -16.6 | -3.45 | -6.9 | -25.9 |
| 4 | -60.4 | -39.6 | -4.04 | -26.9 | -53.4 |
| 6 | -65.1 | -55.4 | -4.09 | -42.6 | -71.3 |
| 8 | -67.4 | -66.0 | -3.99 | -54.1 | -82.8 |
| 10 | -68.7 | -73.3 | -3.84 | -62.7 | -90.4 |
| 12 | -69.4 | -78.5 | -3.70 | -69.0 | -95.8 |
| 15 | -70.2 | -83.9 | -3.51 | -75.9 | -101.3 |

S21 of the whole amplifier at the model's trimmed code, with the cell as built, with the cell and its four
coils left out, and with the cell in place but its tail off (model bench in the CI run, blocks from both
extracted cells; the model agrees with the transistors within 1.3e-4 dB):

| corner, code | state | 4 GHz | 8 GHz | 10 GHz |
|---|---|---|---|---|
| tt, code 15 | cell at the trimmed code | 13.60 | 14.14 | 13.56 |
| tt, code 15 | without the cell | 14.12 | 13.88 | 12.66 |
| tt, code 15 | tail off | 13.71 | 13.50 | 12.15 |
| slow_hot, code 15 | cell at the trimmed code | 12.82 | 12.47 | 11.21 |
| slow_hot, code 15 | without the cell | 13.35 | 12.19 | 10.21 |
| slow_hot, code 15 | tail off | 12.92 | 11.76 | 9.64 |

Without the cell, S21 falls 1.46 dB from 4 to 10 GHz at tt and 3.15 dB at slow_hot. The cell lifts
10 GHz by its trimmed code and, with its chokes, pulls 4 GHz down; with its tail off it only loads P+ and
S+.

## Stability

The NCAP is positive feedback, so Rollett's K is held above 1 from 0.1 to 30 GHz at code 15 (locked row)
and at every code in both TEST states (project row), on at least 200 points a decade refined near each
minimum. In the stability bench the least K over every code and state is 1.260, 1.215, 1.325 and 1.233 at
tt, slow_cold, slow_hot and fast_cold, each in the band near 5.5 GHz. The least μ is 1.157 (fast_cold,
12.7 GHz), and the greatest |S11| from 10 to 30 GHz is 0.79 (fast_cold). The extracted stage's wiring
capacitance is part of that margin: with the stage as schematic the same blocks give K 0.92 at fast_cold,
code 15 (README). A current step into S+ at code 15 rings down to under 1 % of its early swing within
10 ns at every corner (kick bench). The crossings of the ranges were run once outside CI on the design
before the stage was drawn (K at least 1.102, μ at least 1.074, doc/crossings.md) and not since.

K and the kick are judged with VDD an ideal source. If VDD is fed through a bond wire with only a few
picofarads of decoupling at the IP, the supply resonates below the band. K then falls below 1 and a
passive source can make the amplifier oscillate, so the receiver must decouple VDD at the IP.

## Mismatch

Fixed-seed mismatch samples drawn by the sign-off tool from the mismatch sections of the kit's models,
both cells extracted. At tt over ten samples the detector's error stays at or below 0.082 dB at code 0 and
0.032 dB at code 15, and K at code 15 at or above 1.260 (detector and stability benches). At slow_hot over
ten samples the least S21 over the band at code 15 is at least 11.04 dB (band bench, project row). The
kit draws each npn13G2 instance's emitter area on its own, so the stage's mains (thirty Nx=1 a side), the
replica (seven units) and the reference core (8:64) are built from unit instances. gm_eff then spreads with
a sigma of 2.84 % (0.1683 to 0.1866 S) over 30 samples at tt (`signoff sim signoff/ulu_span.toml gain
--corner tt --samples 30`, 2026-12-25), against 8.6 % with single instances (doc/bias.md). Mismatch was not run at the
other corners.

## Linearity

The model gives IIP3 from a large-signal solution of its blocks (two tones 0.1 GHz apart at -25 and
-19 dBm, doc/model.md), at its trimmed code. P1dB comes from a one-tone power sweep of the whole amplifier
on transistors at the same code, since the model does not reproduce compression. P1dB is read 15 to 17 ns
after the tone starts. Under a tone this strong the gain is still drifting then as the bias settles, so
the settled compression point lies higher, and a shorter burst compresses at a lower level. The whole
amplifier's IIP3 on transistors at 6 GHz checks the model. The table is from `make model-records`
(doc/model_records.md, 2026-12-25, both cells extracted, `records/model.py --parallel 4`, 35 minutes a
corner), made again with the power-down mode's bias (150 uA core, half-micron mirror units).

| figure | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|
| IIP3, 4.0 and 4.1 GHz (dBm) | -1.91 | -4.43 | -0.91 | -2.58 | model |
| IIP3, 6.0 and 6.1 GHz (dBm) | -1.37 | -3.43 | 0.22 | -2.19 | model |
| IIP3, 8.0 and 8.1 GHz (dBm) | -0.79 | -2.59 | 1.24 | -2.48 | model |
| IIP3, 9.9 and 10.0 GHz (dBm) | -0.24 | -1.77 | 2.36 | -2.60 | model |
| IIP3, 6.0 and 6.1 GHz (dBm) | -1.59 | -3.70 | 0.07 | -2.46 | extracted |
| P1dB at 4 GHz (dBm) | -9.59 | -12.21 | -10.22 | -7.82 | extracted |
| P1dB at 6 GHz (dBm) | -6.89 | -8.49 | -8.27 | -5.46 | extracted |
| P1dB at 8 GHz (dBm) | -5.92 | -7.64 | -7.40 | -5.41 | extracted |
| P1dB at 10 GHz (dBm) | -5.33 | -6.29 | -5.98 | -5.17 | extracted |

The model's IIP3 at 6 GHz lies 0.15 to 0.27 dB above the transistors' at every corner. The IIP3 row of the
CI run with the power-down mode (model bench) gives the same model figures at 6 GHz. P1dB is lowest at slow_cold (1.14 V,
-20 C) at every frequency, and lowest of all at 4 GHz there.

## What was not run

- The balun and the coils are lumped models with stated Q and self-resonance; no electromagnetic
  simulation was run, and the kit has no inductor model.
- The bias and the detector are schematic, with estimated wire loads between blocks. The NCAP cell and
  the gain stage are drawn, and their extractions hold capacitance only, no wire resistance or
  inductance. The input coil, the input damper and C_in sit in the top level as kit devices and a lumped
  coil, not drawn, and so do the coils of both cells.
- Current density in the drawn cells was sized by hand. No tool checks it.
- Mismatch runs at tt, and at slow_hot for the band row only. The corners outside the four locked ones
  were run once (doc/crossings.md).
- NF comes from .noise on the transistors (linear, the operating point of each corner). ngspice has no
  periodic noise analysis, and no noise was run with a large signal present.
- Pads, ESD and the package belong to the receiver and were not simulated. A supply impedance at VDD is
  part of no row. A lightly decoupled one makes the amplifier unstable (Stability).
- The power-down mode's benches ran at the four corners without mismatch. EN-low pulses shorter than
  20 ns, EN toggled during a supply ramp, and the wake with the bias drawn were not run. The model has
  no power-down mode.
- The large-signal figures hold the amplifier at its trimmed code with TEST low; beyond the overdrive
  bench's 0 dBm burst at 5.5 GHz, no blocker or out-of-band tone was run.
