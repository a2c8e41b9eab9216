# Model records

Written by `make model-records` (records/model.py), which runs the bench model_records (benches/model_records.py) once per corner through the sign-off tool, so the blocks are simulated with the corner's models and the NCAP cell and the gain stage as extracted. S21, S11, NF and the detector's error by code are the model's (service state; the detector's error in the trim state). IIP3 against frequency is the model's large-signal solution at its trimmed code, with tones 0.1 GHz apart at -25 and -19 dBm each; the worse of the two third-order products is given, with the product's slope between the levels and its change in the solution's last pass. P1dB is read from a one-tone sweep (-30 to 0 dBm) on the whole amplifier on transistors at the same code. The NCAP's lift at 10 GHz is the model's S21 at its trimmed code less S21 with the cell left out, and less S21 with the cell in place but its tail off (doc/model.md). The model gives no P1dB: its large-signal runs hold each port's DC and so miss the compression that the DC shift brings, and at 0 dBm its block run of the stage stops on a time step too small (doc/model.md). The last line of each corner is the transistors' IIP3 at 6 GHz from the same two tones.

## tt

`signoff sim records/ulu_span_records.toml model_records --corner tt --samples 0 --out /work/main/build/records/model/tt`, 35.4 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.59 | 13.97 | 12.32 | 12.32 | 1.65 | -12.99 | 4.56 | 0.02 |
| 1 | 13.65 | 14.08 | 12.65 | 12.65 | 1.44 | -13.02 | 4.49 | 0.01 |
| 2 | 13.67 | 14.14 | 12.94 | 12.94 | 1.21 | -13.26 | 4.43 | 0.01 |
| 3 | 13.67 | 14.16 | 13.16 | 13.16 | 1.03 | -13.39 | 4.38 | 0.01 |
| 4 | 13.67 | 14.17 | 13.31 | 13.31 | 0.90 | -13.44 | 4.35 | 0.01 |
| 5 | 13.67 | 14.17 | 13.41 | 13.41 | 0.81 | -13.47 | 4.33 | 0.01 |
| 6 | 13.67 | 14.17 | 13.48 | 13.48 | 0.75 | -13.50 | 4.31 | 0.01 |
| 7 | 13.67 | 14.17 | 13.53 | 13.53 | 0.71 | -13.52 | 4.30 | 0.01 |
| 8 | 13.66 | 14.17 | 13.56 | 13.56 | 0.68 | -13.54 | 4.29 | 0.01 |
| 9 | 13.66 | 14.17 | 13.58 | 13.58 | 0.66 | -13.56 | 4.28 | 0.01 |
| 10 | 13.66 | 14.17 | 13.59 | 13.59 | 0.65 | -13.57 | 4.28 | 0.01 |
| 11 | 13.66 | 14.17 | 13.60 | 13.60 | 0.64 | -13.58 | 4.27 | 0.01 |
| 12 | 13.66 | 14.17 | 13.61 | 13.61 | 0.63 | -13.59 | 4.27 | 0.01 |
| 13 | 13.66 | 14.16 | 13.61 | 13.61 | 0.62 | -13.60 | 4.26 | 0.01 |
| 14 | 13.66 | 14.16 | 13.62 | 13.62 | 0.62 | -13.61 | 4.26 | 0.01 |
| 15 | 13.66 | 14.16 | 13.62 | 13.62 | 0.62 | -13.61 | 4.26 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -1.83 | 2.79 | 0.14 |
| 6 | -1.29 | 2.79 | 0.13 |
| 8 | -0.72 | 2.79 | 0.15 |
| 9.9 | -0.17 | 2.80 | 0.17 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -9.55 | 0.59 |
| 6 | -6.95 | 0.44 |
| 8 | -5.97 | 0.38 |
| 10 | -5.42 | 0.33 |

NCAP lift at 10 GHz, model, trimmed code: 0.91 dB over the amplifier without the cell (S21 12.71 dB), 1.42 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -1.52 dBm (third-order slope 2.948 dB/dB).

## slow_cold

`signoff sim records/ulu_span_records.toml model_records --corner slow_cold --samples 0 --out /work/main/build/records/model/slow_cold`, 35.4 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.37 | 13.51 | 11.07 | 11.07 | 2.51 | -12.11 | 4.22 | 0.01 |
| 1 | 13.46 | 13.62 | 11.36 | 11.36 | 2.32 | -11.75 | 4.18 | 0.01 |
| 2 | 13.48 | 13.69 | 11.64 | 11.64 | 2.09 | -11.73 | 4.14 | 0.01 |
| 3 | 13.49 | 13.73 | 11.89 | 11.89 | 1.87 | -11.77 | 4.11 | 0.01 |
| 4 | 13.49 | 13.75 | 12.08 | 12.08 | 1.69 | -11.81 | 4.08 | 0.01 |
| 5 | 13.49 | 13.76 | 12.23 | 12.23 | 1.54 | -11.85 | 4.06 | 0.01 |
| 6 | 13.49 | 13.77 | 12.34 | 12.34 | 1.44 | -11.88 | 4.04 | 0.01 |
| 7 | 13.49 | 13.77 | 12.42 | 12.42 | 1.36 | -11.91 | 4.03 | 0.01 |
| 8 | 13.49 | 13.77 | 12.48 | 12.48 | 1.30 | -11.93 | 4.02 | 0.01 |
| 9 | 13.49 | 13.77 | 12.53 | 12.53 | 1.25 | -11.95 | 4.01 | 0.01 |
| 10 | 13.49 | 13.77 | 12.56 | 12.56 | 1.21 | -11.96 | 4.00 | 0.01 |
| 11 | 13.49 | 13.77 | 12.59 | 12.59 | 1.19 | -11.98 | 3.99 | 0.01 |
| 12 | 13.49 | 13.77 | 12.61 | 12.61 | 1.17 | -11.99 | 3.99 | 0.01 |
| 13 | 13.49 | 13.77 | 12.62 | 12.62 | 1.15 | -12.00 | 3.98 | 0.01 |
| 14 | 13.49 | 13.77 | 12.63 | 12.63 | 1.14 | -12.01 | 3.98 | 0.01 |
| 15 | 13.49 | 13.77 | 12.64 | 12.64 | 1.13 | -12.01 | 3.98 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -4.21 | 2.68 | 0.12 |
| 6 | -3.22 | 2.71 | 0.12 |
| 8 | -2.40 | 2.71 | 0.16 |
| 9.9 | -1.58 | 2.73 | 0.17 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -12.10 | 1.02 |
| 6 | -8.82 | 0.63 |
| 8 | -7.96 | 0.55 |
| 10 | -6.70 | 0.44 |

NCAP lift at 10 GHz, model, trimmed code: 1.15 dB over the amplifier without the cell (S21 11.49 dB), 1.66 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -3.49 dBm (third-order slope 2.845 dB/dB).

## slow_hot

`signoff sim records/ulu_span_records.toml model_records --corner slow_hot --samples 0 --out /work/main/build/records/model/slow_hot`, 35.5 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 12.81 | 12.82 | 9.73 | 9.73 | 3.24 | -12.11 | 5.85 | 0.01 |
| 1 | 12.88 | 12.92 | 9.96 | 9.96 | 3.09 | -11.88 | 5.80 | 0.01 |
| 2 | 12.90 | 12.99 | 10.21 | 10.21 | 2.89 | -11.87 | 5.75 | 0.01 |
| 3 | 12.91 | 13.03 | 10.44 | 10.44 | 2.68 | -11.92 | 5.70 | 0.01 |
| 4 | 12.91 | 13.06 | 10.63 | 10.63 | 2.50 | -11.97 | 5.66 | 0.01 |
| 5 | 12.91 | 13.07 | 10.78 | 10.78 | 2.35 | -12.01 | 5.63 | 0.01 |
| 6 | 12.91 | 13.08 | 10.90 | 10.90 | 2.23 | -12.04 | 5.60 | 0.01 |
| 7 | 12.91 | 13.08 | 11.00 | 11.00 | 2.14 | -12.07 | 5.58 | 0.01 |
| 8 | 12.91 | 13.09 | 11.07 | 11.07 | 2.07 | -12.09 | 5.57 | 0.01 |
| 9 | 12.91 | 13.09 | 11.12 | 11.12 | 2.01 | -12.11 | 5.55 | 0.01 |
| 10 | 12.91 | 13.09 | 11.17 | 11.17 | 1.97 | -12.12 | 5.54 | 0.01 |
| 11 | 12.91 | 13.09 | 11.20 | 11.20 | 1.94 | -12.14 | 5.53 | 0.00 |
| 12 | 12.91 | 13.09 | 11.23 | 11.23 | 1.91 | -12.15 | 5.52 | 0.00 |
| 13 | 12.91 | 13.09 | 11.25 | 11.25 | 1.88 | -12.16 | 5.52 | 0.00 |
| 14 | 12.91 | 13.09 | 11.27 | 11.27 | 1.87 | -12.17 | 5.51 | 0.00 |
| 15 | 12.91 | 13.09 | 11.28 | 11.28 | 1.85 | -12.18 | 5.51 | 0.00 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -0.80 | 2.85 | 0.08 |
| 6 | 0.32 | 2.86 | 0.07 |
| 8 | 1.32 | 2.87 | 0.09 |
| 9.9 | 2.44 | 2.88 | 0.09 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -10.15 | 0.63 |
| 6 | -8.25 | 0.46 |
| 8 | -7.40 | 0.38 |
| 10 | -5.98 | 0.29 |

NCAP lift at 10 GHz, model, trimmed code: 1.00 dB over the amplifier without the cell (S21 10.28 dB), 1.57 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 0.17 dBm (third-order slope 2.954 dB/dB).

## fast_cold

`signoff sim records/ulu_span_records.toml model_records --corner fast_cold --samples 0 --out /work/main/build/records/model/fast_cold`, 35.7 min. The model's trimmed code is 1.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.16 | 14.75 | 13.85 | 13.85 | 1.01 | -13.10 | 3.80 | 0.02 |
| 1 | 14.21 | 14.89 | 14.30 | 14.21 | 0.87 | -13.19 | 3.72 | 0.02 |
| 2 | 14.22 | 14.95 | 14.68 | 14.22 | 1.02 | -13.58 | 3.66 | 0.01 |
| 3 | 14.22 | 14.96 | 14.95 | 14.22 | 1.12 | -14.00 | 3.61 | 0.01 |
| 4 | 14.21 | 14.97 | 15.11 | 14.21 | 1.19 | -14.35 | 3.58 | 0.01 |
| 5 | 14.21 | 14.97 | 15.21 | 14.21 | 1.23 | -14.45 | 3.55 | 0.01 |
| 6 | 14.21 | 14.97 | 15.28 | 14.21 | 1.26 | -14.48 | 3.54 | 0.01 |
| 7 | 14.21 | 14.96 | 15.31 | 14.21 | 1.27 | -14.51 | 3.52 | 0.01 |
| 8 | 14.21 | 14.96 | 15.33 | 14.21 | 1.28 | -14.52 | 3.51 | 0.01 |
| 9 | 14.20 | 14.95 | 15.34 | 14.20 | 1.29 | -14.54 | 3.51 | 0.01 |
| 10 | 14.20 | 14.95 | 15.35 | 14.20 | 1.29 | -14.55 | 3.50 | 0.01 |
| 11 | 14.20 | 14.95 | 15.35 | 14.20 | 1.29 | -14.57 | 3.50 | 0.01 |
| 12 | 14.20 | 14.95 | 15.35 | 14.20 | 1.29 | -14.58 | 3.49 | 0.01 |
| 13 | 14.20 | 14.94 | 15.35 | 14.20 | 1.28 | -14.58 | 3.49 | 0.01 |
| 14 | 14.20 | 14.94 | 15.35 | 14.20 | 1.28 | -14.59 | 3.49 | 0.01 |
| 15 | 14.20 | 14.94 | 15.35 | 14.20 | 1.28 | -14.60 | 3.48 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -2.55 | 2.72 | 0.25 |
| 6 | -2.16 | 2.72 | 0.27 |
| 8 | -2.45 | 2.68 | 0.35 |
| 9.9 | -2.55 | 2.60 | 0.44 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -7.83 | 0.53 |
| 6 | -5.47 | 0.40 |
| 8 | -5.41 | 0.42 |
| 10 | -5.12 | 0.40 |

NCAP lift at 10 GHz, model, trimmed code: 0.14 dB over the amplifier without the cell (S21 14.17 dB), 0.65 dB over the cell with its tail off.

Transistors at 6 GHz, same code: IIP3 -2.43 dBm (third-order slope 2.905 dB/dB).

## Runs that failed

None.
