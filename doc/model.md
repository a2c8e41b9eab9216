# Model

The model (model/ulu_model.py) is the whole amplifier as a nodal network of six nodes (RFIN, P+, S+, S-,
OUTP, OUTN) whose blocks come from their own simulations at the corner of the run. It gives S21, S11 and
NF against code, the detector's reading and error against code, the production trim with the model as the
tester's reader, and IIP3 from a large-signal solution. benches/model.py runs it under the
sign-off tool at each corner and compares it with the transistors (row model_s21).

## Blocks

Each block is run alone through `rfsim.spice.run(..., whole=False)`, so it gets the corner's models and
the cell netlist that the sign-off tool hands to every bench, with the NCAP cell extracted. The blocks are
placed by the model's own wiring (model/blocks.py). Only element values are read from blocks/ulu_span.sp,
by instance name: C_in, the NCAP's four coils and the six wire loads.

| block | run | read |
|---|---|---|
| C_in | cap_cmim as a two-port, .sp 0.1 to 20.2 GHz | Y, and the corner's cap_cpara, temperature and supply |
| balun | none: the lumped model of blocks/transformer.sp in Python (model/interwinding.py) at the corner's cap_cpara and temperature | Y of the three-port P+, S+, S- |
| NCAP | ncap_core with its coils and the bias block, ports P+ and S+, all 16 codes | Y by .sp, noise correlation by .noise |
| stage | lna_stage with the bias block and the detector on its outputs, ports INP, INN, OUTP, OUTN, TEST low and high | Y by .sp in both states, noise correlation by .noise (TEST low) |
| detector | the detector and the bias block, TEST high, OUTP and OUTN driven by ideal sources at 4 and 10 GHz, five amplitudes and tone off | V(DETP,DETN), mean from 7 to 10 ns as the trim reads it |
| stage and NCAP, large signal | each driven at its ports by ideal tones (through 10 nF) at the voltages that the network solution gives | port currents at the tones and products |

Noise comes as the correlation matrix of each block's short-circuit noise currents, C_ij = <I_i I_j*>.
ngspice's .noise gives the output density of one node, so each port is shorted by a 0 V source and the
spectra of I_i, of I_i + I_j and of I_i - j a I_j (I_j driven into a capacitor) give the real and
imaginary parts. tests/test_model.py reads back a known complex correlation of a resistor network within
1 %.

## Equations

With the source in Norton form (EMF 1 V behind 50 ohm) and Z the inverse of the nodal matrix:

- S21 = 2 (V_OUTP - V_OUTN) sqrt(50/100), S11 = 2 V_RFIN - 1 (rfsim/rf_figures.py).
- A noise current at node n reaches the output through t_n = Z[OUTP, n] - Z[OUTN, n]. A block gives
  t^T C t* there; a passive block at temperature T has C = 2 k T (Y + Y^H). F = 1 + (sum over blocks) /
  (|t_RFIN|^2 4 k T0 / 50).
- The detector's reading at a differential amplitude A is interpolated in log(V - V_off) against log A
  between the five amplitudes of its run, so a square law is held exactly. The drive keeps the output's
  own common mode (its ratio to the differential part at code 8, trim state), because the detector reads
  a little of it.
- The production trim is model/trim.py with reader(code, tone) = that reading at the model's output for
  -30 dBm at RFIN, trim state.
- Large signal. What a block draws beyond its own Y V is its nonlinear current, which the network sees
  as -I at those nodes, so V = Z (J_source - I_nl(V)). The solution starts from the linear one and repeats
  the block runs three times, each at the voltages of the last pass. With two tones 0.1 GHz apart the
  frequencies held are the tones, f2 - f1, 2 f1, f1 + f2, 2 f2 and the two third-order products, so the
  second-order voltages mix back into the third-order products as they do in the circuit. IIP3 is the
  worse of the two products' intercepts at -25 dBm a tone, and the product must grow at 3 +- 0.5 dB/dB
  up to -19 dBm and move under 0.5 dB in the last pass, or the bench fails.

## Agreement with the transistors

`signoff sim signoff/ulu_span.toml model --corner C` on 2026-12-24, blocks run from the extracted NCAP
cell and the schematic of the others. The transistor figures come from the whole amplifier in the same
bench (S21), from the trimmed bench's sign-off run (trimmed code, NF) or from the detector bench's.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| worst \|model - transistors\| of S21 at 6 GHz over the 16 codes (dB) | 0.00009 | 0.00011 | 0.00011 | 0.00010 |
| trimmed code, model / transistors | 15 / 15 | 15 / 15 | 15 / 15 | 8 / 8 |
| NF at the trimmed code, model / transistors (dB) | 4.33 / 4.33 | 4.04 / 4.04 | 5.52 / 5.52 | 3.62 / 3.62 |
| detector error at code 0, model / detector bench (dB) | 0.014 / 0.012 | 0.014 / 0.023 | 0.000 / 0.019 | 0.040 / 0.029 |
| detector error at code 15, model / detector bench (dB) | 0.008 / 0.018 | 0.009 / 0.029 | 0.003 / 0.030 | 0.025 / 0.023 |
| IIP3 at 6 GHz, model (dBm) | -1.18 | -3.43 | -0.39 | -1.68 |
| third-order slope, -25 to -19 dBm (dB/dB) | 2.80 | 2.70 | 2.83 | 2.75 |
| product's change in the last pass (dB) | 0.16 | 0.15 | 0.13 | 0.25 |

S21 agrees to 1e-4 dB because the blocks' small-signal parameters are taken at the same operating point
as the whole amplifier's, and the cascade is exact for a linear network. The detector's error differs by
up to 0.03 dB, within the spread of the transient readings. On transistors the whole amplifier's IIP3
at 6 GHz is -1.46, -3.80, -0.60 and -2.02 dBm at tt, slow_cold, slow_hot and fast_cold, so the model lies
0.2 to 0.4 dB above it (`make model-records`, extracted cell, at the model's trimmed code). The records at
the four corners are in doc/model_records.md.

The fault that wires the NCAP to S- in the top level moves the transistors but not the model, whose
wiring holds the NCAP across P+ and S+: at tt the worst error becomes 0.94 dB (model bench on the
patched copy), and model_s21 fails.

## Limits

- The DC block of each large-signal drive holds the port's DC for microseconds, so the DC shift that a
  strong tone causes at the stage's inputs is held off. Two tones 0.1 GHz apart are not affected (their
  difference term is held), but one-tone compression is: at tt, 6 GHz, the model's gain falls 0.07 dB at
  -12 dBm where the transistors' falls 0.53 dB (hand runs, schematic). The model therefore gives no
  P1dB; the records take it from the transistors.
- The bias block sits in both the NCAP's and the stage's runs, so its noise is counted in each without
  the correlation between them. Its share of the output noise is under 0.01 % (noise_split).
- The detector's run holds the output's common mode at its code-8 ratio at every code.
