# ulu-span datasheet

ulu-span is a 4 to 10 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2 at 1.2 V. It
takes a 50 ohm single-ended input and drives the next stage's 100 ohm differential input. A 1:1 stacked
transformer makes the balun. A floating negative-capacitance (NCAP) cell between the primary's hot end (P+)
and the secondary's in-phase end (S+) works against the windings' interwinding capacitance, whose
transmission zero would otherwise pull the top of the band down. A 4-bit current DAC on pins D[3:0] sets
the NCAP's tail current, and with it the gain at the top of the band. With TEST high, a detector on the
output gives the production tester a DC reading of the output level, from which it picks the code that
flattens the band. A shunt-feedback HBT common-emitter pair gives the gain and the input match, and a
constant-gm reference with start-up biases every block.

## Block diagram

```
         C_in  P+ ┌──────────┐ S+ (INP)      ┌────────────┐ OUTP ──┬─► detector ──► DETP
 RFIN ──┤├───┬────┤ balun    ├──────┬───────►│ lna_stage  │────────┤   (TEST)  ──► DETN
             │    │ 1:1      │ S-   │ (INN)  │ CE pair,   │ OUTN ──┘
        C_ac │    └──────────┘──────│───────►│ shunt fb   │
             │                      │ C_ac   └─────▲──────┘
        ┌────┴──────────────────────┴──┐           │ I_lna
        │ ncap_core: cross-coupled     │           │
        │ pair, C_E, 4-bit tail DAC    │     ┌─────┴──────────────────────┐
        └──────────────▲───────────────┘     │ bias: constant-gm, start-up │
             D[3:0] ───┘ I_dac ◄─────────────┤                             │
                                             └─────────────────────────────┘
```

| block | file | view |
|---|---|---|
| balun | blocks/transformer.sp | lumped model (L, k, series R, interwinding and oxide C), outside the drawn cell |
| coils | blocks/coil.sp | lumped model (L, Q, self-resonance) for the NCAP's chokes and emitter coils |
| NCAP cell with its DAC | blocks/ncap_core.sp, layout/ncap_core.py | drawn from the kit's PCells, extracted |
| amplifier stage | blocks/lna_stage.sp | schematic, estimated wire loads |
| bias | blocks/bias.sp | schematic |
| detector | blocks/detector.sp | schematic |
| top level | blocks/ulu_span.sp | C_in, wire loads between blocks |

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm single-ended, AC-coupled on chip by C_in (2.0 pF) |
| OUTP, OUTN | output | differential RF output into the next stage's 100 ohm, DC at the collectors (AC-couple it) |
| DETP, DETN | output | detector reading V(DETP,DETN), valid with TEST high |
| TEST | input | CMOS level. High: detector on (trim state). Low: detector off (service state) |
| D0 to D3 | input | CMOS levels, trim code (D3 the MSB), sets the NCAP's tail current |
| VDD | supply | 1.14 to 1.26 V |
| GND | supply | ground |

## Operating conditions

| item | value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| source | 50 ohm at RFIN |
| load | 100 ohm differential between OUTP and OUTN, AC-coupled |
| test tone for the trim | -30 dBm available at RFIN, at 4 GHz and at 10 GHz |
| band | 4.0 to 10.0 GHz |

## Results

Every figure is from the whole amplifier with the NCAP cell extracted from its layout and the other blocks
as schematic, unless the source says model. Each comes from `signoff sim signoff/ulu_span.toml BENCH
--corner C --samples 0` (mismatch rows: `--samples 10`, ten fixed-seed samples at tt), one bench at one
corner, run on 2026-12-24 on the committed blocks and layout; CI's `signoff run` repeats every bench that a
row judges. The corners are tt (typical, 1.2 V, 27 C), slow_cold (ss, wcs, 1.14 V, -20 C), slow_hot (ss,
wcs, 1.14 V, 85 C) and fast_cold (ff, HBT and res bcs, cap wcs, 1.26 V, -20 C). Rows at the trimmed code
use the code that the production trim picks in the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source (bench) |
|---|---|---|---|---|---|---|
| S21 at 6 GHz, code 8 (function) | ≥ 10 dB | 14.12 | 13.80 | 12.88 | 14.90 | extracted (gain) |
| least S21, 4 to 10 GHz (s21_min) | ≥ 10 dB | 13.31 | 12.50 | 11.08 | 14.51 | extracted (trimmed) |
| gain ripple (ripple) | ≤ 2 dB | 0.81 | 1.36 | 1.91 | 0.45 | extracted (trimmed) |
| gain ripple at code 0 (printed) | | 2.02 | 2.78 | 3.20 | 1.75 | extracted (trimmed) |
| S21(10 GHz) over code 0 (trim_gain_10g) | ≥ 1.0 dB, tt | 1.33 | | | | extracted (trimmed) |
| greatest S11 (s11) | ≤ -8 dB | -11.00 | -10.97 | -9.91 | -9.24 | extracted (trimmed) |
| NF, band mean (nf) | ≤ 6.0 dB | 4.33 | 4.04 | 5.52 | 3.62 | extracted (trimmed, .noise) |
| NF, stretch | ≤ 5.0 dB | 4.33 | 4.04 | 5.52 | 3.62 | missed at slow_hot |
| trimmed code (printed) | | 15 | 15 | 15 | 8 | extracted (trimmed) |
| detector error, code 0 | ≤ 0.5 dB | 0.012 | 0.023 | 0.019 | 0.029 | extracted (detector) |
| detector error, code 15 | ≤ 0.5 dB | 0.018 | 0.029 | 0.030 | 0.023 | extracted (detector) |
| detector error, code 0 and 15, mismatch | ≤ 0.5 dB | 0.313, 0.098 worst | | | | extracted (detector) |
| Rollett K, code 15 (rollett) | ≥ 1 | 1.191 | 1.134 | 1.226 | 1.192 | extracted (stability) |
| Rollett K, code 15, mismatch | ≥ 1 | 1.173 worst | | | | extracted (stability) |
| Rollett K, every code and TEST state (project row) | ≥ 1 | 1.185 | 1.131 | 1.220 | 1.182 | extracted (stability) |
| kick decay ratio (kick) | ≤ 0.1 | 0.0072 | 0.0063 | 0.0058 | 0.0085 | extracted (kick) |
| start-up ratio (startup) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | schematic (startup) |
| start-up branch current after 20 us (project row) | ≤ 1 uA | 0.30 | 0.28 | 0.20 | 0.45 | schematic (startup) |
| supply power, code 15, TEST low (power) | ≤ 24 mW, tt | 20.21 | | | | extracted (power) |
| least S21, code held from 27 C, 1.2 V (project row) | ≥ 10 dB | 13.31 | 12.50 | 11.08 | 14.54 | extracted (held) |
| ripple, code held (project row) | ≤ 2 dB | 0.81 | 1.36 | 1.91 | 0.41 | extracted (held) |
| model against transistors, S21 at 6 GHz, worst of 16 codes (model_s21) | ≤ 0.5 dB | 0.0001 | 0.0001 | 0.0001 | 0.0001 | model and extracted (model) |
| IIP3 at 6 GHz, model's trimmed code (iip3, stretch) | ≥ -12 dBm | -1.18 | -3.43 | -0.39 | -1.68 | model (model) |

The start-up rows judge the bias block alone, which is schematic. The supply power with TEST high is
20.59 mW at tt.

## Curves

Made by `make curves` (records/run.py) from the curves bench at the four corners, extracted NCAP cell, on
2026-12-24. The Touchstone files of the whole amplifier at the trimmed code of each corner come from
`make touchstone` (build/touchstone/ulu_span_CORNER.s2p, Touchstone 2 with 50 ohm at RFIN and 100 ohm
across OUTP and OUTN); they are not committed.

![S21 at codes 0, trimmed and 15](curves_s21.png)

![S11 at the trimmed code](curves_s11.png)

![NF at the trimmed code](curves_nf.png)

![K and mu at code 15](curves_stability.png)

The NCAP cell as drawn (132 um by 181 um, `make picture`):

![ncap_core layout](ncap_core_layout.png)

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
code 8 at fast_cold, both on the transistors (trimmed bench) and on the model (model bench). S21 at
10 GHz rises at every code step at every corner (trimmed bench, extracted), by 1.33 dB from code 0 to code 15 at tt, but by only 0.003 to 0.017 dB a step at the top
codes, where the NCAP saturates in current.

## NCAP

The cell is a cross-coupled npn13G2 pair (Nx=3 a side) with C_E = 100 fF between its emitters, reached
from P+ and S+ through 1 pF. Between its collectors it shows C_eff = -C_E / (1 + a^2), a = 2 w C_E / gm,
which is bounded by gm/(4w) and saturates in current, so the DAC carries an offset of 8 units below its
binary 10, 20, 40 and 80 units (one unit 22.5 uA at tt). The pair runs from 0.18 mA at code 0 to
3.45 mA at code 15 at tt (ncap_block bench, extracted). Its tails reach the emitters through 25 nH coils, which keep the
tail's noise off the emitters at RF, and its collectors take their current through 10 nH chokes. A series
R-C across the collectors damps its negative conductance above the band. At the trimmed code the NCAP
makes 5.5 % of the output noise at 6 GHz at tt (noise_split, extracted), the balun 20.6 %, the stage
33.7 % and the source 40.2 %. doc/ncap.md gives the sizing, doc/layout.md the drawn cell.

## Stability

The NCAP is positive feedback, so Rollett's K is held above 1 from 0.1 to 30 GHz at code 15 (locked row)
and at every code in both TEST states (project row), on at least 200 points a decade refined near each
minimum. In the stability bench (extracted) the least K is 1.13 at slow_cold and 1.18 to 1.22 at the other
corners; the least μ over every code and state is 1.10, at fast_cold near 28 GHz, and the greatest |S11|
from 10 to 30 GHz is 0.97 there. A current step into S+ at code 15 rings down to under 1 % of its early
swing within 10 ns at every corner (kick bench, extracted). The crossings of the ranges, run once outside CI, keep K at
1.18 or more and μ at 1.13 or more (doc/crossings.md).

## Mismatch

Ten fixed-seed mismatch samples at tt, drawn by the sign-off tool from the mismatch sections of the kit's
models. The detector's error stays at or below 0.313 dB at code 0 and 0.098 dB at code 15, and
K at code 15 at or above 1.173 (detector and stability benches, extracted). Mismatch was not run at the other corners.

## Linearity

The model gives IIP3 from a large-signal solution of its blocks (two tones 0.1 GHz apart at -25 and
-19 dBm, doc/model.md), at its trimmed code. P1dB comes from a one-tone power sweep of the whole amplifier
on transistors at the same code, since the model does not reproduce compression. The whole amplifier's
IIP3 on transistors at 6 GHz checks the model. All from `make model-records` (doc/model_records.md), on
2026-12-24, extracted NCAP cell.

| figure | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|
| IIP3, 4.0 and 4.1 GHz (dBm) | -1.86 | -4.37 | -1.43 | -2.15 | model |
| IIP3, 6.0 and 6.1 GHz (dBm) | -1.18 | -3.43 | -0.39 | -1.68 | model |
| IIP3, 8.0 and 8.1 GHz (dBm) | -0.56 | -2.63 | 0.64 | -1.35 | model |
| IIP3, 9.9 and 10.0 GHz (dBm) | 0.37 | -1.37 | 2.13 | -0.60 | model |
| IIP3, 6.0 and 6.1 GHz (dBm) | -1.46 | -3.80 | -0.60 | -2.02 | extracted |
| P1dB at 4 GHz (dBm) | -10.28 | -13.01 | -11.18 | -9.03 | extracted |
| P1dB at 6 GHz (dBm) | -8.75 | -11.14 | -9.81 | -5.84 | extracted |
| P1dB at 8 GHz (dBm) | -7.58 | -9.86 | -8.52 | -5.55 | extracted |
| P1dB at 10 GHz (dBm) | -5.88 | -7.46 | -6.57 | -5.79 | extracted |

The model's IIP3 at 6 GHz lies 0.2 to 0.4 dB above the transistors' at every corner. The IIP3 row of the
sign-off run (model bench) gives the same model figures at 6 GHz. P1dB is lowest at slow_cold (1.14 V,
-20 C) at every frequency, and lowest of all at 4 GHz there.

## What was not run

- The balun and the coils are lumped models with stated Q and self-resonance; no electromagnetic
  simulation was run, and the kit has no inductor model.
- The stage, the bias and the detector are schematic, with estimated wire loads between blocks. Only the
  NCAP cell is drawn, and its extraction holds capacitance only, no wire resistance or inductance.
- Current density in the drawn cell was sized by hand. No tool checks it.
- Mismatch runs only at tt. The corners outside the four locked ones were run once (doc/crossings.md).
- NF comes from .noise on the transistors (linear, the operating point of each corner). ngspice has no
  periodic noise analysis, and no noise was run with a large signal present.
- Pads, ESD and the package belong to the receiver and were not simulated.
- The large-signal figures hold the amplifier at its trimmed code with TEST low; no blocker or
  out-of-band tone was run.
