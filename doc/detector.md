# Detector

The detector reads the power of V(OUTP) - V(OUTN) for the production trim. A capacitive tap feeds a pair
of emitter followers whose joined emitters sit on a hold capacitor and a fixed tail, so the emitter rises
by Vt ln I0(x) with the tone, where x is the tapped amplitude at each base over Vt. A replica pair, tapped
with half of each output on each base, sees the common mode only and is the reference. A three-stage DC
buffer turns the difference of the two emitters into V(DETP,DETN). The tester reads DETP/DETN with the
tone off, at 4 GHz and at 10 GHz, and the trim takes D = 10 log10(V_on - V_off) as the fixed law. Every
figure here is from the schematic.

## Ports

| port | direction | use |
|---|---|---|
| outp, outn | in | LNA output, 1.1 V DC, tapped through about 17 fF a side |
| detp, detn | out | reading, DETP rises with the tone, common mode near 0.4 V |
| test | in | high: detector on |
| ibias | in | 20 uA from the bias block with TEST high, 0 with TEST low |
| vdd, gnd | supply | 1.14 to 1.26 V |

## Tap and law

Each main base is tapped by Cs = 10.9 fF from its output and loaded by Cp = 14 fF and the Cbe of six
single-emitter npn13G2 (about 28 fF). The ratio k = Cs/(Cs + Cp + Cb) is 0.207 at tt (`tap_ratio` of the
law bench) and rises at fast_cold, where the MIM is high and the HBT capacitance low. The rectifier's law
is

    Vt ln I0(x) = Vt x^2/4 (1 - x^2/16 + ...)

so a reading errs by 4.34 x^2/16 dB, which is 0.05 dB at x = 0.43. We keep x at or below 0.43 up to
80 mV peak differential at fast_cold (the whole amplifier gives 67 mV there at -30 dBm), with x
measured on the tap itself in the whole-amplifier bench (`x_max`).

The tap returns are about 10 kohm of rhigh to vbb. The emitter drags each base through Cbe when the tone
starts, and the base then recovers with this time constant, so it is kept near 0.6 ns. Its high-pass
corner (about 240 MHz) lowers the 4 GHz reading by 0.016 dB and the 10 GHz reading by 0.003 dB, which is
the 0.013 dB seen between the two tones at equal pin amplitude in the law bench.

The hold is 0.2 pF of MIM plus the stage 1 gates. With a 20 uA tail, tau = C Vt / I is about 0.45 ns at
27 C, and the 2f ripple is a few percent of the rise, which the buffer averages.

## Replica and common mode

A follower pair with a held emitter rectifies the common mode as strongly per volt squared at the base as
the difference, and the replica cancels that term. It does not cancel the cross term that appears when
the two main tap ratios differ: a relative difference 2 delta between ka and kb adds 8 delta (Vc/Vd)
cos(phi) to a reading, phi being the phase between common mode and difference at the output. The HBT's
10 % area error per instance makes delta about 1.5 % (one sigma) with six devices a base, so this term
grows with the LNA's own common mode. It is the term to watch in the mismatch rows.

## Offset

The kit draws a 10 % area error for every npn13G2 instance, whatever Nx. With twelve devices a side the
main and replica emitters differ by Vt 0.1 sqrt(2/12), about 1.1 mV (one sigma) at 27 C. The stage 1 pair
(40u/0.5u) adds 0.7 mV, the rest about 0.4 mV. The tone-off subtraction removes the offset, so it
matters only through the buffer's linear range.

## Buffer

| stage | circuit | gain at tt |
|---|---|---|
| 1 | pMOS pair 40u/0.5u, 75 uA tail, 8.5 kohm to ground | 4.4 |
| 2 | pMOS pair 10u/0.2u, 25 uA a side, light degeneration, 13 kohm to ground | 3.5 |
| 3 | pMOS pair 10u/0.3u, 40 uA a side, 3.3 kohm between sources, nMOS loads with resistive common-mode feedback | 5.1 |

Every pair has its wells tied to its sources. Stages 1 and 2 carry their currents in their load
resistors, so their outputs sit at 0.26 to 0.37 V over the corners and their pMOS keep 0.25 V of
source-drain margin at slow_hot. Stage 3 carries no DC in its 47 kohm load resistors. Its nMOS loads are
diodes for the common mode (0.4 V) and current sources for the difference, so the output can swing about
0.3 V a side before a device leaves saturation. The bias is the constant-gm current, so the gain holds
within a few percent over the corners.

The buffer's incremental gain is within 3 % of its centre value up to an input of 2 mV (0.16 V at the
output), 7 to 14 % lower at 4 mV (0.31 to 0.39 V) and falls fast above 6 mV (exploratory block runs of
this buffer with an offset injected at stage 1 and the load resistor of stage 3 between 80 and 90 um,
schematic, tt and slow_hot). One sigma of input offset is about 1.2 mV (99 mV at the output in the ten
tt samples), so three sigma plus the largest reading reaches about 10 % compression. This is the margin
we have, and it is thin: at that point the bend of D10 - D4 can reach 0.1 dB at fast_cold with a 3 dB
band tilt. The ten tt samples stay within 190 mV of output offset.

## Supply

With TEST high the detector draws 0.29 mA at tt: 40 uA in the rectifiers, 20 uA in the pMOS reference,
75 uA in stage 1, 50 uA in stage 2, 80 uA in stage 3 and the base bias. With TEST low the inverter pulls
both mirror gates off and the block draws leakage only (0.03 uA).

## Results

Law bench, block alone with a 20 uA source for ibias (`signoff sim signoff/ulu_span.toml detector_law
--corner C --samples 0`, schematic). Readings are less the tone-off reading, at 80 mV and 48.2 mV peak
differential.

| corner | 4 GHz, 80 mV | 10 GHz, 48.2 mV | law error | settle | tap ratio | x at 80 mV | TEST high | TEST low |
|---|---|---|---|---|---|---|---|---|
| tt | 52.5 mV | 19.1 mV | 0.029 dB | 5.75 ns | 0.207 | 0.32 | 0.289 mA | 0.034 uA |
| slow_cold | 79.5 mV | 29.0 mV | 0.036 dB | 4.5 ns | 0.204 | 0.37 | 0.267 mA | 0.001 uA |
| slow_hot | 40.0 mV | 14.5 mV | 0.021 dB | 6.0 ns | 0.204 | 0.26 | 0.274 mA | 0.12 uA |
| fast_cold | 80.4 mV | 29.4 mV | 0.052 dB | 5.5 ns | 0.231 | 0.42 | 0.305 mA | 0.011 uA |

At fast_cold the 80 mV tone gives x = 0.42, and the pair's law error (0.052 dB) is the rectifier's own
x^2/16 term plus the tap's 0.013 dB, just above the 0.05 dB that the law test holds at tt. The whole
amplifier gives that corner less than 80 mV (x_max 0.41 below). Ten mismatch samples of the law bench at
tt (`--samples 10`) give a tone-off reading of -190 to +98 mV (sigma 99 mV), a 4 GHz reading of 50.9 to
54.8 mV at 80 mV, a law error of 0.013 to 0.056 dB, a common-mode error (`cm_err_db`, 0.3 of the tone a
side) of up to 0.12 dB, and a settling time of 5.25 to 5.75 ns.

Whole amplifier, -30 dBm at RFIN, trim state (`signoff sim signoff/ulu_span.toml detector --corner C
--samples 0`, schematic, the committed blocks):

| corner | rise 4 GHz code 0 | rise 10 GHz code 0 | rise 4 GHz code 15 | rise 10 GHz code 15 | err code 0 | err code 15 | x_max |
|---|---|---|---|---|---|---|---|
| tt | 38.1 mV | 27.0 mV | 39.5 mV | 36.3 mV | 0.007 dB | 0.015 dB | 0.28 |
| slow_cold | 41.2 mV | 24.5 mV | 43.2 mV | 33.8 mV | 0.014 dB | 0.021 dB | 0.32 |
| slow_hot | 24.6 mV | 13.3 mV | 25.6 mV | 17.8 mV | 0.015 dB | 0.041 dB | 0.20 |
| fast_cold | 64.4 mV | 48.8 mV | 66.4 mV | 70.5 mV | 0.012 dB | 0.021 dB | 0.41 |

Ten mismatch samples at tt (`--samples 10`) give err_code0 0.015 to 0.395 dB and err_code15 0.025 to
0.142 dB against the 0.5 dB rows. The worst sample is the same at both codes. The common-mode gain at
10 GHz is +3.2 dB at code 0 and +0.7 dB at code 15 at tt (and up to +5.1 dB at fast_cold), because the
balun is not balanced at 10 GHz and the stage has no tail. That common mode meets the difference of the two
main tap ratios, which is the term named above, so the code 0 margin is the one to watch.
