# Model records

These records belong to the design before the NCAP's damper moved to P+, the input coil was added and the
bias was rebuilt from unit instances. They were not rerun on the present blocks (doc/datasheet.md, section
"Linearity"); `make model-records` renews them.

Written by `make model-records` (records/model.py), which runs the bench model_records (benches/model_records.py) once per corner through the sign-off tool, so the blocks are simulated with the corner's models and the NCAP cell as extracted. S21, S11, NF and the detector's error by code are the model's (service state; the detector's error in the trim state). IIP3 against frequency is the model's large-signal solution at its trimmed code, with tones 0.1 GHz apart at -25 and -19 dBm each; the worse of the two third-order products is given, with the product's slope between the levels and its change in the solution's last pass. P1dB is read from a one-tone sweep (-30 to 0 dBm) on the whole amplifier on transistors at the same code. The model gives no P1dB: its large-signal runs hold each port's DC and so miss the compression that the DC shift brings, and at 0 dBm its block run of the stage stops on a time step too small (doc/model.md). The last line of each corner is the transistors' IIP3 at 6 GHz from the same two tones.

## tt

`signoff sim records/ulu_span_records.toml model_records --corner tt --samples 0`, 11.7 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.83 | 13.94 | 11.98 | 11.98 | 2.02 | -8.25 | 4.64 | 0.01 |
| 1 | 13.89 | 14.04 | 12.28 | 12.28 | 1.80 | -8.24 | 4.58 | 0.01 |
| 2 | 13.90 | 14.09 | 12.55 | 12.55 | 1.56 | -8.45 | 4.52 | 0.01 |
| 3 | 13.91 | 14.11 | 12.77 | 12.77 | 1.35 | -8.76 | 4.47 | 0.01 |
| 4 | 13.91 | 14.12 | 12.93 | 12.93 | 1.20 | -9.09 | 4.44 | 0.01 |
| 5 | 13.91 | 14.12 | 13.04 | 13.04 | 1.09 | -9.40 | 4.41 | 0.01 |
| 6 | 13.91 | 14.12 | 13.11 | 13.11 | 1.02 | -9.68 | 4.39 | 0.01 |
| 7 | 13.91 | 14.12 | 13.17 | 13.17 | 0.96 | -9.92 | 4.38 | 0.01 |
| 8 | 13.91 | 14.12 | 13.21 | 13.21 | 0.92 | -10.13 | 4.37 | 0.01 |
| 9 | 13.90 | 14.12 | 13.24 | 13.24 | 0.89 | -10.31 | 4.36 | 0.01 |
| 10 | 13.90 | 14.12 | 13.26 | 13.26 | 0.87 | -10.47 | 4.35 | 0.01 |
| 11 | 13.90 | 14.12 | 13.27 | 13.27 | 0.85 | -10.60 | 4.34 | 0.01 |
| 12 | 13.90 | 14.12 | 13.28 | 13.28 | 0.83 | -10.72 | 4.34 | 0.01 |
| 13 | 13.90 | 14.11 | 13.29 | 13.29 | 0.82 | -10.83 | 4.33 | 0.01 |
| 14 | 13.90 | 14.11 | 13.30 | 13.30 | 0.82 | -10.92 | 4.33 | 0.01 |
| 15 | 13.90 | 14.11 | 13.31 | 13.31 | 0.81 | -11.00 | 4.33 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -1.86 | 2.79 | 0.19 |
| 6 | -1.18 | 2.80 | 0.16 |
| 8 | -0.56 | 2.81 | 0.16 |
| 9.9 | 0.37 | 2.82 | 0.17 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -10.28 | 0.66 |
| 6 | -8.75 | 0.53 |
| 8 | -7.58 | 0.44 |
| 10 | -5.88 | 0.32 |

Transistors at 6 GHz, same code: IIP3 -1.46 dBm (third-order slope 3.006 dB/dB).

## slow_cold

`signoff sim records/ulu_span_records.toml model_records --corner slow_cold --samples 0`, 11.4 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 13.60 | 13.57 | 10.95 | 10.95 | 2.78 | -8.35 | 4.30 | 0.01 |
| 1 | 13.69 | 13.67 | 11.20 | 11.20 | 2.61 | -8.29 | 4.27 | 0.01 |
| 2 | 13.71 | 13.73 | 11.46 | 11.46 | 2.39 | -8.41 | 4.23 | 0.01 |
| 3 | 13.72 | 13.76 | 11.69 | 11.69 | 2.17 | -8.62 | 4.19 | 0.01 |
| 4 | 13.72 | 13.78 | 11.88 | 11.88 | 1.99 | -8.88 | 4.16 | 0.01 |
| 5 | 13.72 | 13.79 | 12.02 | 12.02 | 1.85 | -9.16 | 4.14 | 0.01 |
| 6 | 13.72 | 13.80 | 12.14 | 12.14 | 1.73 | -9.42 | 4.12 | 0.01 |
| 7 | 13.72 | 13.80 | 12.22 | 12.22 | 1.65 | -9.67 | 4.10 | 0.01 |
| 8 | 13.72 | 13.80 | 12.29 | 12.29 | 1.58 | -9.90 | 4.09 | 0.01 |
| 9 | 13.72 | 13.80 | 12.34 | 12.34 | 1.52 | -10.10 | 4.08 | 0.01 |
| 10 | 13.72 | 13.80 | 12.39 | 12.39 | 1.48 | -10.29 | 4.07 | 0.01 |
| 11 | 13.72 | 13.80 | 12.42 | 12.42 | 1.45 | -10.45 | 4.06 | 0.01 |
| 12 | 13.72 | 13.80 | 12.44 | 12.44 | 1.42 | -10.60 | 4.05 | 0.01 |
| 13 | 13.72 | 13.80 | 12.47 | 12.47 | 1.40 | -10.74 | 4.05 | 0.01 |
| 14 | 13.72 | 13.80 | 12.48 | 12.48 | 1.38 | -10.86 | 4.04 | 0.01 |
| 15 | 13.72 | 13.80 | 12.50 | 12.50 | 1.36 | -10.97 | 4.04 | 0.01 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -4.37 | 2.66 | 0.17 |
| 6 | -3.43 | 2.69 | 0.14 |
| 8 | -2.63 | 2.72 | 0.15 |
| 9.9 | -1.37 | 2.74 | 0.16 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -13.01 | 1.19 |
| 6 | -11.14 | 0.85 |
| 8 | -9.86 | 0.68 |
| 10 | -7.46 | 0.46 |

Transistors at 6 GHz, same code: IIP3 -3.80 dBm (third-order slope 2.909 dB/dB).

## slow_hot

`signoff sim records/ulu_span_records.toml model_records --corner slow_hot --samples 0`, 12.5 min. The model's trimmed code is 15.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 12.73 | 12.64 | 9.65 | 9.65 | 3.20 | -7.79 | 5.86 | 0.00 |
| 1 | 12.80 | 12.73 | 9.84 | 9.84 | 3.09 | -7.72 | 5.82 | 0.00 |
| 2 | 12.82 | 12.79 | 10.06 | 10.06 | 2.91 | -7.82 | 5.78 | 0.00 |
| 3 | 12.83 | 12.83 | 10.26 | 10.26 | 2.72 | -7.99 | 5.73 | 0.00 |
| 4 | 12.84 | 12.85 | 10.43 | 10.43 | 2.55 | -8.21 | 5.69 | 0.00 |
| 5 | 12.84 | 12.87 | 10.57 | 10.57 | 2.42 | -8.44 | 5.66 | 0.00 |
| 6 | 12.84 | 12.87 | 10.69 | 10.69 | 2.30 | -8.66 | 5.63 | 0.00 |
| 7 | 12.84 | 12.88 | 10.77 | 10.77 | 2.22 | -8.86 | 5.61 | 0.00 |
| 8 | 12.84 | 12.88 | 10.84 | 10.84 | 2.14 | -9.05 | 5.59 | 0.00 |
| 9 | 12.84 | 12.88 | 10.90 | 10.90 | 2.09 | -9.22 | 5.58 | 0.00 |
| 10 | 12.84 | 12.88 | 10.95 | 10.95 | 2.04 | -9.37 | 5.56 | 0.00 |
| 11 | 12.84 | 12.88 | 10.98 | 10.98 | 2.00 | -9.50 | 5.55 | 0.00 |
| 12 | 12.84 | 12.88 | 11.01 | 11.01 | 1.97 | -9.62 | 5.54 | 0.00 |
| 13 | 12.84 | 12.88 | 11.04 | 11.04 | 1.95 | -9.73 | 5.54 | 0.00 |
| 14 | 12.84 | 12.88 | 11.06 | 11.06 | 1.93 | -9.83 | 5.53 | 0.00 |
| 15 | 12.84 | 12.88 | 11.08 | 11.08 | 1.91 | -9.91 | 5.52 | 0.00 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -1.43 | 2.81 | 0.16 |
| 6 | -0.39 | 2.83 | 0.13 |
| 8 | 0.64 | 2.85 | 0.13 |
| 9.9 | 2.13 | 2.87 | 0.13 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -11.18 | 0.80 |
| 6 | -9.81 | 0.60 |
| 8 | -8.52 | 0.47 |
| 10 | -6.57 | 0.31 |

Transistors at 6 GHz, same code: IIP3 -0.60 dBm (third-order slope 2.976 dB/dB).

## fast_cold

`signoff sim records/ulu_span_records.toml model_records --corner fast_cold --samples 0`, 10.6 min. The model's trimmed code is 8.

| code | S21 4 GHz | S21 6 GHz | S21 10 GHz | least S21 | ripple | S11 max | NF | detector error |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.49 | 14.72 | 12.98 | 12.98 | 1.75 | -7.37 | 3.93 | 0.04 |
| 1 | 14.55 | 14.84 | 13.39 | 13.39 | 1.45 | -7.26 | 3.85 | 0.04 |
| 2 | 14.55 | 14.89 | 13.76 | 13.76 | 1.14 | -7.44 | 3.78 | 0.03 |
| 3 | 14.55 | 14.90 | 14.03 | 14.03 | 0.90 | -7.76 | 3.73 | 0.03 |
| 4 | 14.55 | 14.91 | 14.22 | 14.22 | 0.73 | -8.11 | 3.69 | 0.03 |
| 5 | 14.55 | 14.91 | 14.34 | 14.34 | 0.62 | -8.45 | 3.66 | 0.03 |
| 6 | 14.55 | 14.90 | 14.42 | 14.42 | 0.54 | -8.75 | 3.64 | 0.03 |
| 7 | 14.55 | 14.90 | 14.48 | 14.48 | 0.49 | -9.01 | 3.63 | 0.03 |
| 8 | 14.54 | 14.90 | 14.51 | 14.51 | 0.45 | -9.24 | 3.62 | 0.03 |
| 9 | 14.54 | 14.90 | 14.54 | 14.54 | 0.43 | -9.44 | 3.61 | 0.03 |
| 10 | 14.54 | 14.89 | 14.56 | 14.54 | 0.42 | -9.61 | 3.60 | 0.03 |
| 11 | 14.54 | 14.89 | 14.57 | 14.54 | 0.42 | -9.76 | 3.60 | 0.03 |
| 12 | 14.54 | 14.89 | 14.58 | 14.54 | 0.42 | -9.89 | 3.59 | 0.03 |
| 13 | 14.54 | 14.89 | 14.59 | 14.54 | 0.42 | -10.00 | 3.59 | 0.03 |
| 14 | 14.54 | 14.88 | 14.59 | 14.54 | 0.41 | -10.10 | 3.58 | 0.03 |
| 15 | 14.54 | 14.88 | 14.59 | 14.54 | 0.41 | -10.19 | 3.58 | 0.03 |

| lower tone (GHz) | IIP3, model (dBm) | third-order slope (dB/dB) | last pass (dB) |
|---|---|---|---|
| 4 | -2.15 | 2.74 | 0.28 |
| 6 | -1.68 | 2.75 | 0.25 |
| 8 | -1.35 | 2.75 | 0.26 |
| 9.9 | -0.60 | 2.75 | 0.30 |

| tone (GHz) | P1dB, transistors (dBm) | gain drop at -12 dBm, transistors (dB) |
|---|---|---|
| 4 | -9.03 | 0.55 |
| 6 | -5.84 | 0.44 |
| 8 | -5.55 | 0.39 |
| 10 | -5.79 | 0.32 |

Transistors at 6 GHz, same code: IIP3 -2.02 dBm (third-order slope 3.018 dB/dB).

## Runs that failed

None.
