# ulu-span

ulu-span is a 4 to 10 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2, 1.2 V. A 1:1
stacked-transformer balun turns the 50 ohm single-ended input into a differential drive. A floating
negative-capacitance (NCAP) cell between the primary's hot end (P+) and the secondary's in-phase end (S+)
works against the windings' coupling, which would pull the top of the band down. A series R-C from P+ to
ground (R_d, C_d) damps the NCAP above the band, and a 0.3 nH coil before C_in (L_in) completes the input
match. A shunt-feedback HBT
common-emitter pair drives the next stage's 100 ohm differential input. The NCAP's tail current, and with
it the top of the band, is set by a 4-bit DAC on pins D[3:0]. A TEST-enabled detector on the output lets the
production tester pick the code that flattens the band (model/trim.py). A constant-gm reference with
start-up biases everything, and EN low powers it all down for a duty-cycled receiver.

```
      L_in C_in   P+ ┌──────────┐ S+ (INP)      ┌────────────┐ OUTP ──┬─► detector (differential,
 RFIN ──ᴗᴗ──┤├──┬──┬──┤ xfmr 1:1 ├──────┬───────►│ lna_stage  │────────┤    tapped)   ──► DETP
                │  │  │ stacked  │ S-   │ (INN)  │ 30×Nx1 CE  │ OUTN ──┘   buffer       ──► DETN
            R_d ▯  │  └─P-───────┘──────│───────►│ RF fb, L-R │               ▲ TEST
            C_d ┴  │ C_ac  GND          │ C_ac   │ peaking    │               │
                  ┌┴────────────────────┴──┐     └─────▲──────┘               │
                  │ ncap_core: Q1/Q2 cross-│ chokes    │ I_lna                │ I_det
                  │ coupled, C_E, 4b DAC   │ to VDD    │                      │
                  └──────────▲─────────────┘   ┌───────┴──────────────────────┴─┐
             D[3:0] ─────────┘ I_dac ◄─────────┤ bias: constant-gm 8:64 + start-up│◄── EN
                                               └────────────────────────────────┘
```

State of the design: every block is on the kit's transistors, resistors and capacitors (lumped coils and
balun, which the kit has no model for). Two blocks are drawn from the kit's PCells and pass the kit's DRC
and LVS: the NCAP cell with its DAC (layout/ncap_core.py) and the gain stage (layout/lna_stage.py), whose
sixty unit HBTs stand in a common centroid (doc/layout.md). Every bench of the whole amplifier simulates
both extracted cells; the bias block, the detector and the top level's input network are schematic, with
estimated wire loads for the tracks between blocks. A Python model of the whole amplifier, built from block
runs at each corner, agrees with the transistors and runs the production trim (doc/model.md). Every locked
row of the whole amplifier and of the two drawn cells is met at every corner and mismatch sample, with VDD
an ideal source. A power-down mode (pin EN) turns the whole amplifier off, under 1.3 uA at every corner, and
wakes it within 45 ns; signoff/pending holds the bias block and the detector: the locked limits ask for both
drawn and extracted, and both are still schematic. The datasheet is doc/datasheet.md.

The drawn stage costs the top of the band. Its extraction holds 97 to 99 fF at each base and 78 fF at each
collector, where the top level had estimated 15 and 20 fF, and with the first layout the ripple at slow_hot
reached 2.40 dB against its 2 dB row. The stage was redrawn to halve the coupling between its two sides,
and its feedback coils went from 2.5 to 3.25 nH, so that it rises toward 10 GHz. The ripple at slow_hot is
now 1.84 dB: inside the row, over the plan's 1.5 dB budget. The trimmed code is 15 at tt and both slow
corners and 1 at fast_cold, so the trim window is missed at three corners. doc/design-notes.md gives the
attempts and the cause, the spread of the band's tilt over the corners against the trim's range.

## Results

Both cells extracted, other blocks schematic. "tt" is typical models, 1.2 V, 27 C. The other three columns
are the locked corners (slow_cold: ss, wcs, 1.14 V, -20 C; slow_hot: ss, wcs, 1.14 V, 85 C; fast_cold: ff,
HBT and res bcs, cap wcs, 1.26 V, -20 C). Every figure in the table comes from the CI run on a clean clone
of commit a1f7a2a (`signoff run signoff/ulu_span.toml` inside `make test`, 2026-12-25): each corner's value
is the one its bench printed in build/signoff/ulu_span/spec/BENCH/CORNER, and the mismatch rows take the
worst of the ten fixed-seed samples. EN is high for every row but the power-down mode's. That run (CI=true
bash .ci/run with an empty HOME, 8 cores) passed: make test took 2749 s (46 min), of which pytest 55 s (415
passed), the whole amplifier's spec check 2009 s and its three circuit faults 624 s, and
signoff/ulu_span.toml, signoff/ncap_core.toml and signoff/lna_stage.toml all end SIGNOFF PASS. That misses
the 30 minutes that CI aims at, by more than before the power-down mode (2067 s): its wake bench (a 445 ns
tone transient at each corner) and the fault that reruns it at every corner add about 11 minutes
(doc/design-notes.md, "CI time over 30 minutes", with the attempts). A second CI run on a clean clone of
commit fd362b8, which adds the shared window and settling helpers of rfsim/waveform.py, the documents and
the records, passed too: make test 2623 s (44 min; pytest 415 passed, spec check 1950 s, faults 555 s), all
three configurations SIGNOFF PASS, and every figure that its benches printed equal to the first run's. The
later commits mend a comment in benches/fixture.sp, let sine_fit and the per-period envelope share one
least-squares fit (rfsim/waveform.py, tests unchanged; `pytest tests` passes, 415 tests), and name the run
of a few figures in the documents.
The benches that judge no row (balun, res_noise, ncap_block, detector_law) run under `signoff sim` alone.

| row | limit | tt | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| function_tt: gain.s21_6g_db (code 8) | ≥ 10 dB | 14.12 |  |  |  | met |
| function: gain.s21_6g_db | ≥ 10 dB | 14.12 | 13.57 | 13.00 | 14.94 | met |
| s21_min: trimmed.s21_min_db | ≥ 10 dB | 13.56 | 12.46 | 11.21 | 14.19 | met |
| ripple: trimmed.ripple_db | ≤ 2 dB | 0.61 | 1.11 | 1.84 | 0.88 | met |
| ripple_code0 (printed): trimmed.ripple_code0_db | none | 1.64 | 2.48 | 3.23 | 1.00 | printed |
| trim_gain_10g: trimmed.s21_10g_over_code0_db | ≥ 1.0 dB (tt) | 1.29 |  |  |  | met |
| s11: trimmed.s11_max_db | ≤ -8 dB | -13.51 | -11.68 | -12.04 | -13.18 | met |
| nf: trimmed.nf_avg_db | ≤ 6.0 dB | 4.26 | 4.00 | 5.52 | 3.72 | met |
| nf_stretch (stretch) | ≤ 5.0 dB | 4.26 | 4.00 | 5.52 | 3.72 | stretch |
| trimmed code (printed) |  | 15 | 15 | 15 | 1 |  |
| held_s21_min (project row, review R8) | ≥ 10 dB | 13.56 | 12.46 | 11.21 | 14.20 | met |
| held_ripple (project row, review R8) | ≤ 2 dB | 0.61 | 1.11 | 1.84 | 1.03 | met |
| held code (printed) |  | 15 | 15 | 15 | 2 |  |
| detector_code0: detector.err_code0_db | ≤ 0.5 dB | 0.010 | 0.024 | 0.019 | 0.009 | met |
| detector_code15: detector.err_code15_db | ≤ 0.5 dB | 0.017 | 0.040 | 0.025 | 0.007 | met |
| detector_code0_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.0815 worst |  |  |  | met |
| detector_code15_mismatch (10 samples, tt) | ≤ 0.5 dB | 0.0311 worst |  |  |  | met |
| rollett: stability.k_min (code 15) | ≥ 1 | 1.269 | 1.221 | 1.332 | 1.245 | met |
| rollett_mismatch (10 samples, tt) | ≥ 1 | 1.2604 worst |  |  |  | met |
| rollett_all_codes (project row, review R4) | ≥ 1 | 1.260 | 1.215 | 1.325 | 1.233 | met |
| kick: kick.decay_ratio | ≤ 0.1 | 0.0067 | 0.0060 | 0.0051 | 0.0079 | met |
| startup: startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| startup_branch (project row, review R11) | ≤ 1 uA | 0.30 | 0.28 | 0.20 | 0.45 | met |
| power: power.power_mw (code 15, TEST low, EN high) | ≤ 24 mW (tt) | 21.27 |  |  |  | met |
| power_budget (project row, review R22) | ≤ 22 mW (tt) | 21.27 |  |  |  | met |
| s21_min_mismatch_slow_hot: band.s21_min_c15_db (project row, 10 samples, review R20) | ≥ 10.5 dB |  |  | 11.042 worst |  | met |
| model_s21: model.s21_6g_err_db | ≤ 0.5 dB | 0.0001 | 0.0001 | 0.0001 | 0.0000 | met |
| iip3 (stretch): model.iip3_6g_dbm | ≥ -12 dBm | -1.37 | -3.43 | 0.22 | -2.19 | stretch |
| ncap_lift_10g (stretch project row): model.ncap_lift_10g_db | ≥ 0.7 dB (tt) | 0.90 |  |  |  | stretch |
| trimmed code, model bench (printed) |  | 15 | 15 | 15 | 1 |  |
| powerdown_current (project row, review R21): powerdown.idd_off_ua (EN low) | ≤ 10 uA | 0.377 | 0.047 | 1.216 | 0.188 | met |
| powerdown_current_tt (project row) | ≤ 1 uA (tt) | 0.377 |  |  |  | met |
| wake (project row, review R21): wake.wake_ns | ≤ 100 ns | 36.7 | 44.5 | 34.5 | 44.8 | met |
| wake_sleep_spread (project row, review R21): wake.wake_sleep_spread_ns | ≤ 5 ns | -0.17 | -0.33 | -0.33 | 0.00 | met |
| wake_goal (stretch) | ≤ 30 ns | 36.7 | 44.5 | 34.5 | 44.8 | stretch, missed |
| overdrive_recovery (project row): overdrive.recovery_ns | ≤ 50 ns | 14.0 | 22.5 | 14.5 | 1.5 | met |
| overdrive_ringing (project row): overdrive.ringing_decay_ns | ≤ 20 ns | 6.0 | 6.0 | 6.0 | 6.0 | met |

Printed alongside, at tt: gain.av_db 17.4 dB and gain.gm_eff 0.176 S. trimmed: S21 at 10 GHz rises from
12.27 dB at code 0 to 13.56 dB at code 15, at every code step at tt and both slow corners, by as little as
0.001 dB a step at the top codes at tt, where the cell saturates in current. At fast_cold it rises
0.46 dB in its first step and falls 0.003 dB at the top; the trim there lands at code 1.
power.power_test_mw is 21.65 mW. stability: least μ 1.157 (fast_cold); greatest |S11| from 10 to 30 GHz
0.79 (fast_cold). The power-down mode's benches (powerdown, wake, overdrive) print more than their rows:
with EN low the supply current is 0.255 uA at tt with TEST low and 0.377 uA with TEST high (the detector's
hold nodes still discharge), the wake's three cycles end within 0.001 dB of each other, the output's tone
is 30.1 to 31.4 dB below its awake level while EN is low, and the envelope overshoots its final level by
at most 0.0015 dB while the NCAP's tail and the stage ramp; after the 0 dBm burst the output's ringing is
104.7 dB or more below its small-signal level 60 ns later. noise_split at the trimmed code (15), 6 GHz,
share of the output noise at tt (`signoff sim signoff/ulu_span.toml noise_split --corner tt`, run before
the power-down mode; its bias then had a 2 um mirror and a 10 uA core): source 39.9 %, stage 31.6 %, its coils 0.4 %,
balun 20.4 %, NCAP 5.3 % (its coils 2.2 %, resistors 1.6 %, pair 1.5 %, DAC under 0.01 %), input damper
1.9 %, input coil 0.5 %, C_in 0.05 %, bias and detector under 0.01 %. The NCAP cell and the input network
did not change in this revision, so the ncap_block figures (floating capacitance at 10 GHz from +8.4 fF at
code 0 to -83.9 fF at code 15 at tt, 3.44 mA at code 15) and the balun bench's S11 (-9.95, -9.21 and
-8.52 dB at 4, 6 and 10 GHz at tt) stand from the earlier runs. The crossings (`make crossings`,
doc/crossings.md) were not rerun with the drawn stage; their record is of the design before it.

The rows that the drawn stage moves, extracted stage against the same blocks with the stage as schematic
(the lna_stage [[cell]] taken out of a copy of signoff/ulu_span.toml, `signoff sim ... BENCH --corner C
--samples 0`, 2026-12-24, before the power-down mode); both with the extracted NCAP cell and the final
coils:

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain.s21_6g_db, extracted / schematic | 14.17 / 14.35 | 13.77 / 14.02 | 13.09 / 13.36 | 14.96 / 15.06 |
| trimmed code | 15 / 1 | 15 / 7 | 15 / 15 | 1 / 0 |
| trimmed.s21_min_db | 13.62 / 13.61 | 12.64 / 13.48 | 11.28 / 12.37 | 14.21 / 14.15 |
| trimmed.ripple_db | 0.62 / 0.75 | 1.13 / 0.59 | 1.85 / 1.01 | 0.87 / 0.99 |
| trimmed.s11_max_db | -13.61 / -12.29 | -12.01 / -11.11 | -12.18 / -11.44 | -13.19 / -12.45 |
| trimmed.nf_avg_db | 4.26 / 4.51 | 3.98 / 4.04 | 5.51 / 5.51 | 3.72 / 3.82 |
| stability.k_min_all_codes | 1.259 / 1.125 | 1.211 / 1.062 | 1.323 / 1.294 | 1.232 / 0.925 |

The stage's wiring capacitance pulls 10 GHz down by 0.3 to 1.1 dB, most at the slow corners, and it also
damps the pair above the band. The 3.25 nH feedback coils were chosen with the extracted stage: with the
stage as schematic the same coils leave K at fast_cold, code 15, at 0.92, so the schematic alone no longer
describes a stable amplifier, and the drawn stage's extraction must stay in every bench.

Model (model bench, blocks from both extracted cells; doc/model.md): S21 at 6 GHz agrees with the
transistors within 1.3e-4 dB over the 16 codes at every corner. Its trim picks the transistors' codes (15,
15, 15, 1). Without the cell the amplifier's S21 at 10 GHz is 12.66, 11.32, 10.21 and 14.15 dB (tt,
slow_cold, slow_hot, fast_cold), so the cell lifts 10 GHz by 0.90, 1.14, 1.00 and 0.16 dB at the model's
trimmed code, and by 0.68 to 1.65 dB over the same cell with its tail off. The model has no power-down
mode: it describes the amplifier with EN high. The records over the band, with IIP3 and P1dB on
transistors (doc/model_records.md, `make model-records` with `--parallel 4`, 35 minutes a corner), and the
datasheet's curves (`make curves`) were made again with the power-down mode's bias: IIP3 at 6 GHz on
transistors -1.59, -3.70, 0.07 and -2.46 dBm, P1dB at 4 GHz -9.59, -12.21, -10.22 and -7.82 dBm; the model
bench's IIP3 (-1.37, -3.43, 0.22 and -2.19 dBm) is the same as in the CI run. P1dB is read 15 to 17 ns
after the tone starts. Under a tone this strong the gain is still drifting then as the bias settles, so
the settled compression point lies higher, and a shorter burst compresses at a lower level.

Faults (each a [[fault]] entry, applied by the sign-off tool to a copy; figures from the CI run): the NCAP
wired to S- in the top level leaves the model apart from the transistors by 1.32 to 1.71 dB, so model_s21
fails; one cross-coupling capacitor returned to its own transistor, in the schematic and drawn so, breaks
the pair's loop, so the stability and kick benches cannot see it (K rises), but the trim no longer lifts
S21 at 10 GHz (trim_gain_10g 0.12 dB at tt, fails); the start-up's sense node left uncleared while EN is
low keeps the kicks off after a short sleep, so the wake after 20 ns low lags the wake from a long sleep
and wake_sleep_spread fails (16.2 to 52.3 ns at the four corners against 5 ns); the layout fault of signoff/ncap_core.toml (one C_E
half's plate open) and that of signoff/lna_stage.toml (xrfp's fbp end open) fail LVS.

The budgets of the plan against these runs. Met: K is at least 1.215 at every code and TEST state against
1.1; gm_eff's sigma over 30 samples at tt is 2.84 % against 4 % (`signoff sim signoff/ulu_span.toml gain
--corner tt --samples 30`, doc/bias.md); the least S21 at code 15 over 10 samples at slow_hot is 11.04 dB
against 10.5 dB; the supply at tt, code 15, EN high, is 21.27 mW against 22 mW; S11 at the trimmed code is
-11.68 dB or less at every corner against -10 dB; NF is 4.26 dB at tt and 5.52 dB at slow_hot against 5.0
and 5.8 dB; the supply current with EN low is 0.38 uA at tt and 1.22 uA at most (slow_hot) against 1 and
10 uA; the wake is 44.8 ns at most (fast_cold) against 100 ns. Missed: the ripple at slow_hot is 1.84 dB
against 1.5 dB (0.61, 1.11 and 0.88 dB at the other corners); the trimmed code is 15 at tt and both slow
corners against 3 to 12 at tt and 1 to 14 everywhere (fast_cold's code 1 lies inside); the wake's goal of
30 ns is missed at every corner (34.5 to 44.8 ns, doc/design-notes.md, "Wake-up of the bias line"). doc/ncap.md gives the bound of the trim
window and doc/design-notes.md the attempts; the CI time is missed too (above).

## Layout

Both drawn cells are in doc/layout.md (floor plans, currents, ports, what each extraction adds at the
collectors and bases against a hand estimate). In the CI run, `signoff run signoff/ncap_core.toml` and
`signoff run signoff/lna_stage.toml` both end SIGNOFF PASS: zero DRC errors in the kit's decks, LVS
matches (NCAP cell 36 devices and 14 ports, 132 um by 181 um, 1040 fF of wiring; stage 77 devices and 13
ports, 172 um by 108 um, 390 fF of wiring), and function_extracted (S21 at 6 GHz, code 8, both cells
extracted in the whole amplifier) 14.12, 13.57, 13.00 and 14.94 dB at tt, slow_cold, slow_hot and fast_cold
against 10 dB in each. Each configuration lists the other drawn cell too, so neither runs a drawn block as
a bare schematic. The planted layout faults (a C_E half's plate open, xrfp's fbp end open) fail LVS, as
they must. layout/rules.py passes on both GDS files.

![ncap_core layout](doc/ncap_core_layout.png)

![lna_stage layout](doc/lna_stage_layout.png)

![S21 at codes 0, trimmed and 15, tt](doc/s21_tt.png)

doc/s21_tt.png is written by `make run`: schematic, typical models, 1.2 V, 27 C. The layout picture is
written by `make picture`. The datasheet's curves at the four corners, both cells extracted
(doc/curves_*.png), are written by `make curves`.

## Commands

    make run     # the whole amplifier at tt: production trim on the transistors, the trimmed code, S21, S11
                 # and NF over the band, and doc/s21_tt.png
    make gds     # build/gds/ncap_core.gds and build/gds/lna_stage.gds from layout/ncap_core.py and
                 # layout/lna_stage.py (never committed)
    make netlist # build/netlist/ncap_core.spice (parallel fingers merged) and build/netlist/lna_stage.spice:
                 # both cells extracted (signoff extract)
    make rules   # layout/rules.py on both GDS files: LU.b and the spacing beside wide lines
    make picture # doc/ncap_core_layout.png and doc/lna_stage_layout.png
    make test    # the test command that CI runs: pytest, the GDS files and layout/rules.py, then `signoff run`
                 # on each configuration in signoff/ (ulu_span, ncap_core and lna_stage), then signoff/pending
    make crossings  # each block's shortest bench once at the crossings of the ranges, outside CI; writes
                    # doc/crossings.md
    make curves     # the datasheet's plots (doc/curves_*.png) from the four corners, outside CI
    make touchstone # build/touchstone/ulu_span_CORNER.s2p at the trimmed code (Touchstone 2, 50 and
                    # 100 ohm references), outside CI, never committed
    make model-records  # the model at the four corners with transistor checks, outside CI; writes
                        # doc/model_records.md

Each target first makes the Python venv (.venv, from requirements.txt). `.ci/run` installs the Debian packages
it needs (python3-venv, make, patch), checks for the tools below, and runs `make test` with an empty HOME.

## Tools it needs

- **signoff**: the project's sign-off (`signoff help`). `signoff run signoff/ulu_span.toml` runs every bench at
  every corner and mismatch sample and judges each row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- ngspice 45 (with the kit's OSDI models), the IHP SG13G2 kit under $PDK_ROOT (its KLayout PCells draw the
  cell), Magic and Netgen (which signoff runs for extraction and LVS), KLayout (the kit's DRC deck), and
  Python 3 with venv (packages pinned in requirements.txt, the klayout module among them).

## Layout of the repository

- blocks/: one hand-written SPICE subcircuit per block (transformer, coil, ncap_core, lna_stage, bias,
  detector, and the top level ulu_span). Each device's size has its reason beside it.
- benches/: ngspice decks (gain, band, detector, kick, startup, power, powerdown, balun, balun_noise,
  res_noise, xfmr_3port, detector_law, ncap_block, stage_4port) and the command benches trimmed.py, held.py,
  noise_split.py, stability.py, model.py, wake.py and overdrive.py; curves.py and model_records.py are the benches of the records outside CI.
- model/: the model of the whole amplifier (ulu_model.py, its equations; blocks.py, the block runs it is
  built from; linearity.py, the third-order and compression arithmetic), the production trim (trim.py),
  the balun's lumped values from its geometry and the sizing sweep (balun.py), the interwinding curve and
  NCAP sizing (interwinding.py) and the noise split (noise_split.py).
- rfsim/: the ngspice runner and the RF figures that benches and model share (spice.py, rf_figures.py,
  twoport.py with Rollett's K from scikit-rf, touchstone.py, waveform.py with the tone's envelope and the
  settling searches of the wake and overdrive benches).
- records/: the records configuration (a copy of the sign-off configuration's cells with the curves and
  model_records benches) and the scripts behind `make curves`, `make touchstone` and `make model-records`.
- layout/: the layout scripts of the NCAP cell (ncap_core.py, with its DAC in ncap_dac.py) and of the gain
  stage (lna_stage.py), the rule measurement (rules.py), the finger merge of the NCAP's extracted netlist
  (merge_fingers.py) and the layout pictures (picture.py).
- crossings/: the crossing corners (a configuration that includes signoff/ulu_span.toml) and the script
  behind `make crossings`.
- tests/: pytest for the model, measurement and layout code. The project's own test inputs in tests/cases/
  are the first cut's lumped balun and the small cells that the rule tests draw (rules_cells.py); there are
  no outside files (tests/fixtures/ does not exist). The other tests, the noise split's raw file of known
  densities among them, write their inputs themselves. tests/faults/ holds the planted faults: two layout
  faults (one C_E half's plate open in the NCAP cell, one feedback resistor's end open in the stage, both
  caught by LVS), a cross-coupling capacitor returned to its own transistor (caught by trim_gain_10g),
  the NCAP wired to S- (caught by model_s21) and the start-up's sense node left uncleared while EN is low
  (caught by wake_sleep_spread).
- signoff/: the sign-off configurations (ulu_span.toml, kind models, every row of the whole amplifier;
  ncap_core.toml and lna_stage.toml, kind analog, the two drawn cells), the locked limits (copies,
  unchanged) and pending.
- doc/: the datasheet (datasheet.md), the design review table (design_review.rst), design notes (each
  failure met, with its cause and fix), and one note per block: balun.md (geometry sweep and choice),
  ncap.md (sizing and damping), layout.md (the two drawn cells), bias.md, detector.md, benches.md, model.md;
  the records crossings.md (`make crossings`) and model_records.md (`make model-records`), and the plots
  curves_*.png (`make curves`).
