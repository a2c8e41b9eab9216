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

State of the design: every block is on the kit's transistors, resistors and capacitors (lumped coils and
balun, which the kit has no model for), with estimated wire loads. Nothing is drawn yet, so every figure
below is from the schematic. The rows that are not met or not built are on signoff/pending.

## Results

Schematic. "tt" is typical models, 1.2 V, 27 C. The other three columns are the locked corners (slow_cold: ss,
wcs, 1.14 V, -20 C; slow_hot: ss, wcs, 1.14 V, 85 C; fast_cold: ff, HBT and res bcs, cap wcs, 1.26 V, -20 C).
Each figure comes from `signoff sim signoff/ulu_span.toml BENCH --corner C --samples 0`, one bench at one
corner at a time, run on 2026-12-24 on the committed blocks. Mismatch rows come from the same command with
`--samples 10` (ten fixed-seed samples at tt). The CI run's `signoff run` repeats every bench that a row
judges, and its report (build/signoff/ulu_span/report.json) is the record. On a clean clone of this tree
.ci/run took 11 min 10 s on 8 cores (make test 670 s, of which pytest 36 s and signoff run 612 s), and its
worst figure of every row equals the table's. The benches that judge no row (balun, res_noise, ncap_block,
detector_law) run under `signoff sim` alone.

| row | limit | tt | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| function_tt: gain.s21_6g_db (code 8) | ≥ 10 dB | 14.13 |  |  |  | met |
| function: gain.s21_6g_db | ≥ 10 dB | 14.13 | 13.83 | 12.90 | 14.88 | met |
| s21_min: trimmed.s21_min_db | ≥ 10 dB | 13.38 | 12.51 | 11.09 | 14.38 | met |
| ripple: trimmed.ripple_db | ≤ 2 dB | 0.74 | 1.36 | 1.88 | 0.59 | met |
| ripple_code0 (printed): trimmed.ripple_code0_db | none | 1.79 | 2.50 | 2.89 | 1.55 | printed |
| trim_gain_10g: trimmed.s21_10g_over_code0_db | ≥ 1.0 dB (tt) | 1.27 |  |  |  | met |
| s11: trimmed.s11_max_db | ≤ -8 dB | -11.42 | -11.15 | -10.37 | -8.79 | met |
| nf: trimmed.nf_avg_db | ≤ 6.0 dB | 4.32 | 4.03 | 5.52 | 3.64 | met |
| nf_stretch (stretch) | ≤ 5.0 dB | 4.32 | 4.03 | 5.52 | 3.64 | stretch, missed at slow_hot |
| trimmed code (printed) |  | 15 | 15 | 15 | 7 |  |
| held_s21_min (project row, review R8) | ≥ 10 dB | 13.38 | 12.51 | 11.09 | 14.43 | met |
| held_ripple (project row, review R8) | ≤ 2 dB | 0.74 | 1.36 | 1.88 | 0.56 | met |
| held code (printed) |  | 15 | 15 | 15 | 12 |  |
| detector_code0: detector.err_code0_db | ≤ 0.5 dB | 0.007 | 0.014 | 0.015 | 0.012 | met |
| detector_code15: detector.err_code15_db | ≤ 0.5 dB | 0.015 | 0.021 | 0.041 | 0.021 | met |
| detector_code0_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.395 worst | | | | met |
| detector_code15_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.142 worst | | | | met |
| rollett: stability.k_min (code 15) | ≥ 1 | 1.190 | 1.130 | 1.225 | 1.192 | met |
| rollett_mismatch (10 samples, tt) | ≥ 1 | 1.173 worst | | | | met |
| rollett_all_codes (project row, review R4) | ≥ 1 | 1.187 | 1.129 | 1.223 | 1.186 | met |
| kick: kick.decay_ratio | ≤ 0.1 | 0.0070 | 0.0063 | 0.0057 | 0.0085 | met |
| startup: startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| startup_branch (project row, review R11) | ≤ 1 uA | 0.30 | 0.28 | 0.20 | 0.45 | met |
| power: power.power_mw (code 15, TEST low) | ≤ 24 mW (tt) | 18.41 |  |  |  | met |
| model_s21: model.s21_6g_err_db | ≤ 0.5 dB | no model yet | | | | pending |
| iip3 (stretch): model.iip3_6g_dbm | ≥ -12 dBm | no model yet | | | | stretch, not measured (pending: model-iip3) |

Printed alongside, at tt: gain.av_db 17.61 dB and gain.gm_eff 0.183 S. trimmed: S21 at 10 GHz rises from 12.12
dB at code 0 to 13.39 dB at code 15 (service state), by 0.015 to 0.18 dB a step; at every corner it rises at
every step, by at most 0.25 dB. power.power_test_mw is 18.78 mW. stability: least μ 1.216 (slow_cold);
greatest |S11| from 10 to 30 GHz 0.94 (fast_cold). detector: each tone moves the reading by 13.3 mV or more at
every corner; the common-mode gain at 10 GHz is +3.2 dB at code 0 and +0.7 dB at code 15 at tt. noise_split at
the trimmed code, 6 GHz, share of the output noise at tt: source 39.9 %, stage 34.3 %, balun 20.0 %, NCAP 5.7
% (its coils 2.4 %, resistors 2.0 %, pair 1.3 %, tails under 0.01 %), bias and detector under 0.01 %; the
NCAP's share is 5.3 to 6.3 % at the other corners. balun (C_in, the balun and a 70 ohm differential port): S11
is -11.3, -9.4 and -6.6 dB at 4, 6 and 10 GHz. res_noise: rppd, rsil and rhigh make the thermal noise of an
ideal resistor within 0.01 %. The crossings are in doc/crossings.md.

The budgets of the plan against these runs: S21(6 GHz) at code 8 is 14.13 dB at tt against 13.0 dB, the least
S21 over the band is at least 11.09 dB at every corner against 10.5 dB, NF is 4.32 dB at tt and 5.52 dB at
slow_hot against 5.0 and 5.8 dB, and the supply is 18.41 mW at tt, code 15, against 22.7 mW. Missed: the
trimmed code is 15 at tt and at both slow corners, against 6 to 10 at tt and 2 to 13 at every corner; S11 at
the trimmed code is -8.79 dB at fast_cold (code 7), against -10 dB, though -10.37 dB or less at the other
corners; and the least Rollett K is 1.13 to 1.19 in the band at tt, slow_cold and fast_cold against 1.2 (1.22
at slow_hot). doc/design-notes.md gives the attempts and the reasons, and doc/ncap.md the NCAP's sizing.

![S21 at codes 0, trimmed and 15, tt](doc/s21_tt.png)

doc/s21_tt.png is written by `make run`: schematic, typical models, 1.2 V, 27 C.

## Commands

    make run     # the whole amplifier at tt: production trim on the transistors, the trimmed code, S21, S11
                 # and NF over the band, and doc/s21_tt.png
    make test    # the test command that CI runs: pytest, then `signoff run` on each configuration in signoff/,
                 # then signoff/pending
    make crossings  # each block's shortest bench once at the crossings of the ranges, outside CI; writes
                    # doc/crossings.md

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
- benches/: ngspice decks (gain, detector, kick, startup, power, balun, balun_noise, res_noise, xfmr_3port,
  detector_law, ncap_block, stage_4port) and the command benches trimmed.py, held.py, noise_split.py and
  stability.py.
- model/: the production trim (trim.py), the balun's lumped values from its geometry and the sizing sweep
  (balun.py), the interwinding curve and NCAP sizing (interwinding.py), the noise split (noise_split.py),
  two-port and RF figures, and the ngspice runner for the command benches.
- crossings/: the crossing corners (a configuration that includes signoff/ulu_span.toml) and the script
  behind `make crossings`.
- tests/: pytest for the model and measurement code. The project's own test input in tests/cases/ is the
  first cut's lumped balun; there are no outside files (tests/fixtures/ does not exist). The other tests,
  the noise split's raw file of known densities among them, write their inputs themselves.
- signoff/: the sign-off configuration, the locked limits (a copy, unchanged) and pending.
- doc/: the design review table (design_review.rst), design notes (each failure met, with its cause and
  fix), and one note per block: balun.md (geometry sweep and choice), ncap.md (sizing and damping),
  bias.md, detector.md, benches.md, and crossings.md (written by `make crossings`).
