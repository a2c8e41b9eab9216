# Model records

Written by `make model-records` (records/model.py), which runs the bench model_records (benches/model_records.py) once per corner through the sign-off tool, so the blocks are simulated with the corner's models and the NCAP cell and the gain stage as extracted. S21, S11, NF and the detector's error by code are the model's (service state; the detector's error in the trim state). IIP3 against frequency is the model's large-signal solution at its trimmed code, with tones 0.1 GHz apart at -25 and -19 dBm each; the worse of the two third-order products is given, with the product's slope between the levels and its change in the solution's last pass. P1dB is read from a one-tone sweep (-30 to 0 dBm) on the whole amplifier on transistors at the same code. P1dB is read 15 to 17 ns after the tone starts. Under a tone this strong the gain is still drifting then as the bias settles, so the settled compression point lies higher, and a shorter burst compresses at a lower level. The NCAP's lift at 10 GHz is the model's S21 at its trimmed code less S21 with the cell left out, and less S21 with the cell in place but its tail off (doc/model.md). The model gives no P1dB: its large-signal runs hold each port's DC and so miss the compression that the DC shift brings, and at 0 dBm its block run of the stage stops on a time step too small (doc/model.md). The last line of each corner is the transistors' IIP3 at 6 GHz from the same two tones.

## tt

`signoff sim records/ulu_span_records.toml model_records --corner tt --samples 0 --out /work/main/build/records/model/tt`, 34.4 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.54 | 13.91 | 12.27 | 12.27 | 1.64 | -12.88 | 4.56 | 0.02 |
| 1 | 13.60 | 14.03 | 12.61 | 12.61 | 1.42 | -12.93 | 4.49 | 0.01 |
| 2 | 13.61 | 14.08 | 12.90 | 12.90 | 1.20 | -13.16 | 4.43 | 0.01 |
| 3 | 13.61 | 14.11 | 13.12 | 13.12 | 1.02 | -13.29 | 4.39 | 0.01 |
| 4 | 13.61 | 14.11 | 13.27 | 13.27 | 0.89 | -13.33 | 4.36 | 0.01 |
| 5 | 13.61 | 14.12 | 13.37 | 13.37 | 0.80 | -13.37 | 4.33 | 0.01 |
| 6 | 13.61 | 14.12 | 13.44 | 13.44 | 0.74 | -13.40 | 4.32 | 0.01 |
| 7 | 13.61 | 14.12 | 13.48 | 13.48 | 0.70 | -13.42 | 4.30 | 0.01 |
| 8 | 13.60 | 14.12 | 13.51 | 13.51 | 0.67 | -13.44 | 4.29 | 0.01 |
| 9 | 13.60 | 14.11 | 13.53 | 13.53 | 0.65 | -13.45 | 4.29 | 0.01 |
| 10 | 13.60 | 14.11 | 13.54 | 13.54 | 0.64 | -13.46 | 4.28 | 0.01 |
| 11 | 13.60 | 14.11 | 13.55 | 13.55 | 0.63 | -13.47 | 4.28 | 0.01 |
| 12 | 13.60 | 14.11 | 13.56 | 13.56 | 0.62 | -13.48 | 4.27 | 0.01 |
| 13 | 13.60 | 14.11 | 13.56 | 13.56 | 0.62 | -13.49 | 4.27 | 0.01 |
| 14 | 13.60 | 14.11 | 13.56 | 13.56 | 0.62 | -13.50 | 4.27 | 0.01 |
| 15 | 13.60 | 14.10 | 13.56 | 13.56 | 0.61 | -13.51 | 4.26 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -1.91 | 2.79 | 0.14 |
| 6 | -1.37 | 2.79 | 0.14 |
| 8 | -0.79 | 2.79 | 0.16 |
| 9.9 | -0.24 | 2.79 | 0.17 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -9.59 | 0.60 |
| 6 | -6.89 | 0.45 |
| 8 | -5.92 | 0.38 |
| 10 | -5.33 | 0.33 |

NCAP lift at 10 GHz, model, trimmed code: 0.90 dB over the amplifier without the cell (S21 12.66 dB), 1.41 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -1.59 dBm (third-order slope 2.943 dB/dB).

## slow_cold

`signoff sim records/ulu_span_records.toml model_records --corner slow_cold --samples 0 --out /work/main/build/records/model/slow_cold`, 34.5 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.16 | 13.31 | 10.90 | 10.90 | 2.48 | -11.77 | 4.24 | 0.01 |
| 1 | 13.24 | 13.42 | 11.19 | 11.19 | 2.29 | -11.42 | 4.20 | 0.01 |
| 2 | 13.27 | 13.49 | 11.47 | 11.47 | 2.06 | -11.40 | 4.16 | 0.01 |
| 3 | 13.28 | 13.53 | 11.71 | 11.71 | 1.84 | -11.44 | 4.13 | 0.01 |
| 4 | 13.28 | 13.55 | 11.90 | 11.90 | 1.66 | -11.48 | 4.10 | 0.01 |
| 5 | 13.28 | 13.56 | 12.05 | 12.05 | 1.52 | -11.52 | 4.08 | 0.01 |
| 6 | 13.28 | 13.57 | 12.16 | 12.16 | 1.42 | -11.55 | 4.06 | 0.01 |
| 7 | 13.28 | 13.57 | 12.24 | 12.24 | 1.34 | -11.57 | 4.05 | 0.01 |
| 8 | 13.27 | 13.57 | 12.30 | 12.30 | 1.28 | -11.59 | 4.04 | 0.01 |
| 9 | 13.27 | 13.57 | 12.35 | 12.35 | 1.23 | -11.61 | 4.03 | 0.01 |
| 10 | 13.27 | 13.57 | 12.38 | 12.38 | 1.20 | -11.63 | 4.02 | 0.01 |
| 11 | 13.27 | 13.57 | 12.40 | 12.40 | 1.17 | -11.64 | 4.01 | 0.01 |
| 12 | 13.27 | 13.57 | 12.42 | 12.42 | 1.15 | -11.65 | 4.01 | 0.01 |
| 13 | 13.27 | 13.57 | 12.44 | 12.44 | 1.13 | -11.66 | 4.00 | 0.01 |
| 14 | 13.27 | 13.57 | 12.45 | 12.45 | 1.12 | -11.67 | 4.00 | 0.01 |
| 15 | 13.27 | 13.57 | 12.46 | 12.46 | 1.11 | -11.68 | 4.00 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -4.43 | 2.66 | 0.16 |
| 6 | -3.43 | 2.69 | 0.15 |
| 8 | -2.59 | 2.69 | 0.20 |
| 9.9 | -1.77 | 2.71 | 0.21 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -12.21 | 1.03 |
| 6 | -8.49 | 0.63 |
| 8 | -7.64 | 0.54 |
| 10 | -6.29 | 0.43 |

NCAP lift at 10 GHz, model, trimmed code: 1.14 dB over the amplifier without the cell (S21 11.32 dB), 1.65 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -3.70 dBm (third-order slope 2.819 dB/dB).

## slow_hot

`signoff sim records/ulu_span_records.toml model_records --corner slow_hot --samples 0 --out /work/main/build/records/model/slow_hot`, 34.6 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 12.71 | 12.74 | 9.66 | 9.66 | 3.23 | -11.97 | 5.86 | 0.01 |
| 1 | 12.79 | 12.84 | 9.89 | 9.89 | 3.07 | -11.74 | 5.81 | 0.01 |
| 2 | 12.81 | 12.91 | 10.14 | 10.14 | 2.87 | -11.74 | 5.76 | 0.01 |
| 3 | 12.82 | 12.95 | 10.37 | 10.37 | 2.66 | -11.78 | 5.71 | 0.01 |
| 4 | 12.82 | 12.97 | 10.56 | 10.56 | 2.48 | -11.83 | 5.67 | 0.01 |
| 5 | 12.82 | 12.99 | 10.71 | 10.71 | 2.33 | -11.87 | 5.64 | 0.01 |
| 6 | 12.82 | 12.99 | 10.83 | 10.83 | 2.21 | -11.90 | 5.61 | 0.01 |
| 7 | 12.82 | 13.00 | 10.92 | 10.92 | 2.12 | -11.93 | 5.59 | 0.01 |
| 8 | 12.82 | 13.00 | 10.99 | 10.99 | 2.05 | -11.95 | 5.57 | 0.00 |
| 9 | 12.82 | 13.00 | 11.05 | 11.05 | 2.00 | -11.97 | 5.56 | 0.00 |
| 10 | 12.82 | 13.00 | 11.09 | 11.09 | 1.96 | -11.99 | 5.55 | 0.00 |
| 11 | 12.82 | 13.00 | 11.13 | 11.13 | 1.92 | -12.00 | 5.54 | 0.00 |
| 12 | 12.82 | 13.00 | 11.15 | 11.15 | 1.89 | -12.01 | 5.53 | 0.00 |
| 13 | 12.82 | 13.00 | 11.17 | 11.17 | 1.87 | -12.02 | 5.53 | 0.00 |
| 14 | 12.82 | 13.00 | 11.19 | 11.19 | 1.85 | -12.03 | 5.52 | 0.00 |
| 15 | 12.82 | 13.00 | 11.21 | 11.21 | 1.84 | -12.04 | 5.52 | 0.00 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -0.91 | 2.84 | 0.09 |
| 6 | 0.22 | 2.86 | 0.08 |
| 8 | 1.24 | 2.87 | 0.10 |
| 9.9 | 2.36 | 2.88 | 0.10 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -10.22 | 0.64 |
| 6 | -8.27 | 0.46 |
| 8 | -7.40 | 0.38 |
| 10 | -5.98 | 0.29 |

NCAP lift at 10 GHz, model, trimmed code: 1.00 dB over the amplifier without the cell (S21 10.21 dB), 1.57 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 0.07 dBm (third-order slope 2.949 dB/dB).

## fast_cold

`signoff sim records/ulu_span_records.toml model_records --corner fast_cold --samples 0 --out /work/main/build/records/model/fast_cold`, 34.7 min. The model's trimmed code is 1.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.14 | 14.74 | 13.84 | 13.84 | 1.00 | -13.07 | 3.80 | 0.02 |
| 1 | 14.19 | 14.87 | 14.31 | 14.19 | 0.88 | -13.18 | 3.72 | 0.02 |
| 2 | 14.20 | 14.93 | 14.69 | 14.20 | 1.03 | -13.60 | 3.65 | 0.01 |
| 3 | 14.19 | 14.94 | 14.95 | 14.19 | 1.13 | -14.03 | 3.61 | 0.01 |
| 4 | 14.19 | 14.95 | 15.11 | 14.19 | 1.20 | -14.37 | 3.57 | 0.01 |
| 5 | 14.19 | 14.95 | 15.21 | 14.19 | 1.24 | -14.43 | 3.55 | 0.01 |
| 6 | 14.19 | 14.94 | 15.26 | 14.19 | 1.26 | -14.45 | 3.53 | 0.01 |
| 7 | 14.18 | 14.94 | 15.30 | 14.18 | 1.28 | -14.48 | 3.52 | 0.01 |
| 8 | 14.18 | 14.94 | 15.32 | 14.18 | 1.28 | -14.50 | 3.51 | 0.01 |
| 9 | 14.18 | 14.93 | 15.33 | 14.18 | 1.29 | -14.51 | 3.51 | 0.01 |
| 10 | 14.18 | 14.93 | 15.33 | 14.18 | 1.29 | -14.52 | 3.50 | 0.01 |
| 11 | 14.18 | 14.93 | 15.33 | 14.18 | 1.29 | -14.54 | 3.50 | 0.01 |
| 12 | 14.18 | 14.92 | 15.33 | 14.18 | 1.29 | -14.54 | 3.49 | 0.01 |
| 13 | 14.18 | 14.92 | 15.33 | 14.18 | 1.28 | -14.55 | 3.49 | 0.01 |
| 14 | 14.18 | 14.92 | 15.33 | 14.18 | 1.28 | -14.56 | 3.49 | 0.01 |
| 15 | 14.18 | 14.92 | 15.32 | 14.18 | 1.28 | -14.57 | 3.49 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -2.58 | 2.71 | 0.25 |
| 6 | -2.19 | 2.71 | 0.28 |
| 8 | -2.48 | 2.68 | 0.35 |
| 9.9 | -2.60 | 2.60 | 0.45 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -7.82 | 0.53 |
| 6 | -5.46 | 0.39 |
| 8 | -5.41 | 0.42 |
| 10 | -5.17 | 0.41 |

NCAP lift at 10 GHz, model, trimmed code: 0.16 dB over the amplifier without the cell (S21 14.15 dB), 0.68 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -2.46 dBm (third-order slope 2.904 dB/dB).

## Runs that failed

None.
