# Model

The model (model/ulu_model.py) is the whole amplifier as a nodal network of six nodes (RFIN, P+, S+, S-,
OUTP, OUTN) whose blocks come from their own simulations at the corner of the run. It gives S21, S11 and
NF against code, the detector's reading and error against code, the production trim with the model as the
tester's reader, IIP3 from a large-signal solution, and the lift that the NCAP cell gives at 10 GHz.
benches/model.py runs it under the sign-off tool at each corner and compares it with the transistors (row
model_s21).

## Blocks

Each block is run alone through `rfsim.spice.run(..., whole=False)`, so it gets the corner's models and
the cell netlist that the sign-off tool hands to every bench, with the NCAP cell and the stage extracted. The blocks are
placed by the model's own wiring (model/blocks.py). Only element values are read from blocks/ulu_span.sp,
by instance name: the input coil and C_in (xlin and xcin), the input damper (xrdp and xcdp), the NCAP's
four coils, the stage's four coils (xslfp, xslfn, xsllp, xslln, each refused unless it is a coil between
the stage ports it belongs to) and the six wire loads. The input coil and C_in are run as one two-port, and the model refuses
them unless xlin is a coil and xcin a cap_cmim, in series from RFIN to P+. The
damper's two lines are run as they stand, with P+ and ground renamed, and the model refuses them unless
xrdp is a kit resistor (rsil, rppd or rhigh) and xcdp a cap_cmim, in series from P+ to ground.

| block | run | read |
|---|---|---|
| input coil and C_in | coil and cap_cmim in series as a two-port, .sp 0.1 to 20.2 GHz | Y, and the corner's cap_cpara, temperature and supply |
| input damper | rsil and cap_cmim as a one-port from P+ to ground, .sp 0.1 to 20.2 GHz (a second port on a spare resistor, because ngspice's .sp needs two) | Y |
| balun | none: the lumped model of blocks/transformer.sp in Python (model/interwinding.py) at the corner's cap_cpara and temperature | Y of the three-port P+, S+, S- |
| NCAP | ncap_core with its coils and the bias block, ports P+ and S+, all 16 codes | Y by .sp, noise correlation by .noise |
| NCAP, tail off | ncap_core with its coils, its ibias pin at ground, no bias block, code 0 | Y by .sp |
| stage | lna_stage with its four coils, the bias block and the detector on its outputs, ports INP, INN, OUTP, OUTN, TEST low and high | Y by .sp in both states, noise correlation by .noise (TEST low) |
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
  t^T C t* there; a passive block (C_in, the damper, the balun) at temperature T has C = 2 k T (Y + Y^H).
  F = 1 + (sum over blocks) / (|t_RFIN|^2 4 k T0 / 50).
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

Each model figure comes from `signoff sim signoff/ulu_span.toml model --corner C`,
blocks run from the extracted NCAP cell and the schematic of the other blocks, one corner at a time. The
transistor figures come from the whole amplifier in the same bench (S21) or from `signoff sim
signoff/ulu_span.toml trimmed --corner C` (trimmed code, NF), extracted cell, same blocks.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| worst \|model - transistors\| of S21 at 6 GHz over the 16 codes (dB) | 0.00009 | 0.00011 | 0.00011 | 0.00010 |
| worst \|model - transistors\| of S21 over the band and the 16 codes (dB) | 0.00010 | 0.00013 | 0.00013 | 0.00013 |
| trimmed code, model / transistors | 10 / 9 | 15 / 15 | 15 / 15 | 2 / 2 |
| NF at the trimmed code, model / transistors (dB) | 4.35 / 4.36 | 4.04 / 4.04 | 5.56 / 5.56 | 3.73 / 3.73 |
| detector error at code 0, model (dB) | 0.016 | 0.013 | 0.005 | 0.032 |
| detector error at code 15, model (dB) | 0.009 | 0.007 | 0.002 | 0.017 |
| IIP3 at 6 GHz, model (dBm) | -1.46 | -3.60 | -0.02 | -2.23 |
| third-order slope, -25 to -19 dBm (dB/dB) | 2.79 | 2.69 | 2.85 | 2.71 |
| product's change in the last pass (dB) | 0.13 | 0.11 | 0.07 | 0.26 |

S21 agrees to 1e-4 dB because the blocks' small-signal parameters are taken at the same operating point
as the whole amplifier's, and the cascade is exact for a linear network. The input coil, C_in and the
damper's 100 ohm are counted in the NF as passive blocks, and the model's NF equals the transistors' to
0.01 dB. At tt the model trims at code 10 and the transistors at code 9. The band is flat there within a
few hundredths of a dB, so both codes' detector differences lie within 0.014 dB of zero, and the model's
difference sits about 0.01 dB below the transistors' (code 9: -0.011 against -0.001 dB, code 10: +0.004
against +0.013 dB).

The detector's error on the model is within 0.03 dB of the detector bench's. The whole amplifier's IIP3 on
transistors and P1dB are in doc/model_records.md (`make model-records`).

The fault that wires the NCAP to S- in the top level moves the transistors but not the model, whose
wiring holds the NCAP across P+ and S+, so model_s21 fails (FAULT_S_MINUS).

## NCAP lift

The lift is S21 at 10 GHz, service state, at the model's trimmed code, less S21 of the same amplifier with
the cell in another state. The rest of the nodal matrix is the same in the three states.

- Without the cell (s21_10g_no_cell_db). The NCAP's block is not stamped at all, so its coupling
  capacitors, its chokes and emitter coils, and its pair's loading leave P+ and S+ along with its
  negative capacitance. ncap_lift_10g_db is measured against this state.
- Tail off (s21_10g_tail_off_db). The cell and its coils stay in place, but its ibias pin is held at
  ground, so the DAC's mirror, offset and bit devices have no gate drive and the pair carries no current.
  The bias block is left out of this run and the bits are at code 0. This is the cell as a passive
  load. ncap_lift_tail_off_10g_db is measured against it.

With the tail off, the tail node sits at 0.56 to 0.63 V and its current, the off devices' leakage, is
0.15 uA at tt and at most 1.3 uA in magnitude (fast_cold), against 0.18 mA at code 0 and 3.4 mA at code 15
at tt. These are operating points by hand with a 0 V source between the emitter coils and the tail, the
tail-off ones at each corner's models and extracted cell from the model bench's runs, the two codes on the
schematic cell at typical models. The tail-off run converges at every corner, slow_cold and fast_cold
included, with no gmin or source stepping message.

| figure (dB) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| model's trimmed code | 10 | 15 | 15 | 2 |
| S21 at 10 GHz, trimmed code | 13.58 | 12.86 | 11.64 | 14.26 |
| S21 at 10 GHz, without the cell | 12.68 | 11.70 | 10.63 | 13.71 |
| S21 at 10 GHz, tail off | 12.16 | 11.18 | 10.05 | 13.19 |
| ncap_lift_10g_db | 0.90 | 1.16 | 1.01 | 0.55 |
| ncap_lift_tail_off_10g_db | 1.42 | 1.68 | 1.59 | 1.07 |

Each column comes from `signoff sim signoff/ulu_span.toml model --corner C`, on
the model with blocks from the extracted NCAP cell and the schematic of the other blocks. The project row
ncap_lift_10g (stretch, at least 0.7 dB at tt) is met with 0.90 dB. The cell with its tail off costs
0.5 to 0.6 dB at 10 GHz against no cell at every corner, because its coupling capacitors, chokes and idle
transistors still load P+ and S+, so the lift against the tail off is the larger figure.
tests/test_model.py holds a known answer for both: a floating capacitor across P+ and S+ in a network whose
S21 is a closed form.

## Limits

- The DC block of each large-signal drive holds the port's DC for microseconds, so the DC shift that a
  strong tone causes at the stage's inputs is held off. Two tones 0.1 GHz apart are not affected (their
  difference term is held), but one-tone compression is: at tt, 6 GHz, the model's gain falls 0.07 dB at
  -12 dBm where the transistors' falls 0.53 dB (hand runs, schematic). The model therefore gives no
  P1dB; the records take it from the transistors.
- The bias block sits in both the NCAP's and the stage's runs, so its noise is counted in each without
  the correlation between them. Its share of the output noise is under 0.01 % (noise_split).
- The detector's run holds the output's common mode at its code-8 ratio at every code.
