# ulu-span

ulu-span is a 4 to 10 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2, 1.2 V. A 1:1
stacked-transformer balun turns the 50 ohm single-ended input into a differential drive. A floating
negative-capacitance (NCAP) cell between the primary's hot end (P+) and the secondary's in-phase end (S+)
works against the windings' coupling, which would pull the top of the band down. A shunt-feedback HBT
common-emitter pair drives the next stage's 100 ohm differential input. The NCAP's tail current, and with
it the top of the band, is set by a 4-bit DAC on pins D[3:0]. A TEST-enabled detector on the output lets the
production tester pick the code that flattens the band (model/trim.py). A constant-gm reference with
start-up biases everything.

```
         C_in  P+ ┌──────────┐ S+ (INP)      ┌────────────┐ OUTP ──┬─► detector (differential,
 RFIN ──┤├───┬────┤ xfmr 1:1 ├──────┬───────►│ lna_stage  │────────┤    tapped)   ──► DETP
             │    │ stacked  │ S-   │ (INN)  │ 3×Nx10 CE  │ OUTN ──┘   buffer       ──► DETN
        C_ac │    └─P-───────┘──────│───────►│ RF fb, L-R │               ▲ TEST
             │      GND             │ C_ac   │ peaking    │               │
        ┌────┴──────────────────────┴──┐     └─────▲──────┘               │
        │ ncap_core: Q1/Q2 cross-      │ chokes    │ I_lna                │ I_det
        │ coupled, C_E, tails, 4b DAC  │ to VDD    │                      │
        └──────────────▲───────────────┘   ┌───────┴──────────────────────┴─┐
             D[3:0] ───┘ I_dac ◄───────────┤ bias: constant-gm + start-up   │
                                           └────────────────────────────────┘
```

State of the design: every block is a first cut on the kit's transistors, resistors and capacitors (lumped
coils and transformer, which the kit has no model for), with estimated wire loads. Nothing is drawn yet.
Corners and mismatch have been run once on the schematic, and the rows they miss are on signoff/pending.

## Results

Schematic, first-cut transistors. "tt" is typical models, 1.2 V, 27 C. The other three columns are the locked
corners (slow_cold: ss, wcs, 1.14 V, -20 C; slow_hot: ss, wcs, 1.14 V, 85 C; fast_cold: ff, HBT and res bcs, cap wcs,
1.26 V, -20 C). Each figure comes from `signoff sim signoff/ulu_span.toml BENCH --corner C --samples 0`, run on
2026-12-23 on the committed blocks. Mismatch rows come from the same command without `--samples 0` (10 fixed-seed
samples at tt). The CI run's `signoff run` repeats every bench that a row judges (6 min 58 s for the whole of
.ci/run on 8 cores), and its report (build/signoff/ulu_span/report.json) is the record; the balun and
res_noise benches judge no row, so `signoff run` leaves them out and their figures below come from
`signoff sim` alone. Rows marked "pending" are on signoff/pending with their reasons.

| row | limit | tt | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| function_tt: gain.s21_6g_db (code 8) | ≥ 10 dB | 12.57 | | | | met |
| function: gain.s21_6g_db | ≥ 10 dB | 12.57 | 12.51 | 11.33 | 13.36 | met |
| s21_min: trimmed.s21_min_db | ≥ 10 dB | 11.60 | 11.36 | 9.69 | 12.71 | pending (slow_hot) |
| ripple: trimmed.ripple_db | ≤ 2 dB | 0.96 | 1.02 | 1.46 | 0.68 | met |
| ripple_code0 (printed): trimmed.ripple_code0_db | none | 1.28 | 1.43 | 1.61 | 1.13 | printed |
| trim_gain_10g: trimmed.s21_10g_over_code0_db | ≥ 1.0 dB (tt) | 0.52 | | | | pending |
| s11: trimmed.s11_max_db | ≤ -8 dB | -12.16 | -13.67 | -13.51 | -11.76 | met |
| nf: trimmed.nf_avg_db | ≤ 6.0 dB | 7.43 | 7.35 | 9.17 | 6.12 | pending |
| nf_stretch (stretch) | ≤ 5.0 dB | 7.43 | 7.35 | 9.17 | 6.12 | stretch, missed |
| trimmed code (printed) | | 9 | 15 | 15 | 6 | |
| detector_code0: detector.err_code0_db | ≤ 0.5 dB | 0.002 | 0.007 | 0.007 | 0.006 | met |
| detector_code15: detector.err_code15_db | ≤ 0.5 dB | 0.009 | 0.0001 | 0.010 | 0.015 | met |
| detector_code0_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.053 worst | | | | met |
| detector_code15_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.035 worst | | | | met |
| rollett: stability.k_min (code 15) | ≥ 1 | 1.150 | 1.118 | 1.314 | -2.10 | pending (fast_cold) |
| rollett_mismatch (10 samples, tt) | ≥ 1 | 1.118 worst | | | | met |
| kick: kick.decay_ratio | ≤ 0.1 | 0.016 | 0.013 | 0.014 | 0.018 | met |
| startup: startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| power: power.power_mw (code 15, TEST low) | ≤ 24 mW (tt) | 19.48 | | | | met |
| model_s21: model.s21_6g_err_db | ≤ 0.5 dB | no model yet | | | | pending |
| iip3 (stretch): model.iip3_6g_dbm | ≥ -12 dBm | no model yet | | | | stretch, not measured (pending: model-iip3) |
| startup_branch (project row, review R11) | ≤ 1 uA | 0.30 | 0.28 | 0.20 | 0.45 | met |
| rollett_all_codes (project row, review R4) | ≥ 1 | 1.150 | 1.088 | 1.244 | -2.10 | pending (fast_cold) |

Printed alongside, at tt: gain.av_db 17.05 dB and gain.gm_eff 0.182 S (budget 0.2 S). trimmed: S21 at 10 GHz
rises from 11.08 dB at code 0 to 11.73 dB at code 15 (service state). It dips 0.05 dB from code 0 to code 1
and then rises at every step, so the NCAP works, but over 0.66 dB, not the planned 2 dB. power.power_test_mw
is 19.86 mW. stability: k_min_all_codes 1.150, worst code 15 (trim state), mu_min 1.131. detector: common-mode
gain -9.7 dB (4 GHz) and -9.6 dB (10 GHz) at code 0, and -7.9 and -5.8 dB at code 15. balun (C_in, the
balun and a 70 ohm differential port): S11 is -19.6, -12.4 and -8.5 dB at 4, 6 and 10 GHz. res_noise:
rppd, rsil and rhigh make the thermal noise of an ideal resistor within 0.01 %.

The budgets of the plan against these runs (tt): S21(6 GHz) 12.5 dB planned, 12.57 dB run; S11 ≤ -10 dB
planned, -12.16 dB run; NF 4.8 dB planned, 7.43 dB run (missed: doc/design-notes.md); power ≤ 21.6 mW planned,
19.48 mW run; K ≥ 1.2 planned, 1.150 run (missed).

![S21 at codes 0, trimmed and 15, tt](doc/s21_tt.png)

doc/s21_tt.png is written by `make run`: schematic, typical models, 1.2 V, 27 C.

## Commands

    make run     # the whole amplifier at tt: production trim on the transistors, the trimmed code, S21, S11
                 # and NF over the band, and doc/s21_tt.png
    make test    # the test command that CI runs: pytest, then `signoff run` on each configuration in signoff/,
                 # then signoff/pending

Each target first makes the Python venv (.venv, from requirements.txt). `.ci/run` installs the Debian packages
it needs (python3-venv, make, patch), checks for the tools below, and runs `make test` with an empty HOME.

## Tools it needs

- **signoff**: the project's sign-off (`signoff help`). `signoff run signoff/ulu_span.toml` runs every bench at
  every corner and mismatch sample and judges each row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- ngspice 45 (with the kit's OSDI models), the IHP SG13G2 kit under $PDK_ROOT, KLayout (for the coming
  layout), and Python 3 with venv (packages pinned in requirements.txt).

## Layout of the repository

- blocks/: one hand-written SPICE subcircuit per block (transformer, coil, ncap_core, lna_stage, bias,
  detector, and the top level ulu_span). Each device's size has its reason beside it.
- benches/: ngspice decks (gain, detector, kick, startup, power, balun, res_noise, xfmr_3port, detector_law,
  stage_4port) and the command benches trimmed.py and stability.py.
- model/: the production trim (trim.py), the interwinding curve and NCAP sizing (interwinding.py), two-port
  and RF figures, and the ngspice runner for the command benches.
- tests/: pytest for the model and measurement code. The project's own test inputs go in tests/cases/ and
  outside files in tests/fixtures/; neither holds a file yet (the tests write their inputs themselves).
- signoff/: the sign-off configuration, the locked limits (a copy, unchanged) and pending.
- doc/: design notes (each failure met, with its cause and fix) and the review table (doc/review.md).
