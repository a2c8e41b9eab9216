# NCAP

The NCAP cell (blocks/ncap_core.sp) puts a trimmable negative capacitance across P+ and S+ of the balun,
where it cancels part of the interwinding capacitance that makes S21 droop toward 10 GHz. It is a
cross-coupled npn13G2 pair (Nx=6 a side) whose emitters are joined by C_E = 200 fF. Each collector reaches
its balun node through C_ac = 1 pF. The bases are cross-coupled through 1 pF and biased from VDD through
10 kohm rppd. The collectors take their current through 10 nH chokes and the emitters through 25 nH coils
to a shared tail node, which is bypassed with 4 pF. The coils are placed in the top level
(blocks/ulu_span.sp), because the kit has no inductor model and the drawn cell holds none. The tail is a
binary-weighted nMOS DAC fed from the constant-gm reference.

## Ports

| port | connects to | function |
|---|---|---|
| x, y | P+ and S+ | through C_ac |
| c1, c2 | chokes to VDD (top level) | collectors |
| e1, e2 | emitter coils to t (top level) | emitters |
| t | emitter coils | tail, bypassed in the cell |
| ibias | i_dac of the bias block | DAC reference, 50 uA at tt |
| d0 to d3 | trim code pins | CMOS levels, d3 is the MSB |
| vdd, gnd | supply | |

## Negative capacitance

Between the collectors the pair shows Z = -2/gm - 1/(jωC_E), so C_eff = -C_E/(1 + a²) with
a = 2ωC_E/gm, and |C_eff| ≤ gm/(4ω). At code 15 the pair carries 1.4 mA a side at tt, and a is about 0.5
at 10 GHz. The tail carries an offset of 20 units and 6, 12, 24 and 48 units for d0 to d3, with one unit
25 uA at tt, so the pair runs from 0.5 to 2.75 mA.

The block bench (benches/ncap_block.sp) reads the floating capacitance Im(-Y12)/ω and conductance
Re(-Y12) between x and y, with the top level's coils in place. It checks its own reading against a known
100 fF and 1 kohm first. Hand run, `ngspice -b benches/ncap_block.sp` in benches/ (typical models, 1.2 V,
27 C, schematic):

| code | C at 4 GHz (fF) | C at 6 GHz (fF) | C at 10 GHz (fF) | G at 10 GHz (mS) |
|---|---|---|---|---|
| 0 | 128.8 | 104.8 | 86.8 | 0.37 |
| 4 | 72.6 | 52.5 | 53.8 | -1.25 |
| 8 | 52.4 | 21.1 | 23.9 | -1.81 |
| 12 | 44.2 | 3.9 | 0.9 | -1.83 |
| 15 | 40.9 | -4.0 | -12.4 | -1.68 |

The cell's capacitance stays positive over most of the codes, because the damper (below) adds about
150 fF across the collectors. What the trim uses is the swing, 99 fF at 10 GHz from code 0 to 15, and
the negative conductance that grows with it. The supply current is 0.53 mA at code 0 and 2.80 mA at
code 15 (same run). At slow_cold the tail has only 0.26 V at code 15, and the DAC gives 1.96 mA instead
(`signoff sim signoff/ulu_span.toml ncap_block --corner slow_cold`).

In the whole amplifier, S21 at 10 GHz rises at every code step, from 10.66 dB at code 0 to 12.41 dB at
code 15 at tt, by 0.04 to 0.18 dB a step (`signoff sim signoff/ulu_span.toml trimmed --corner tt`,
schematic). The steps shrink toward the top, as the saturation of C_eff in current predicts.

## Damping

The pair's negative conductance tends to gm/2 well above the band. The embedding has too little loss
there once the source is taken away, so without a damper the amplifier has K < 1 near 18 GHz at every
code above 8. The damper must take out that conductance above the band and cost as little as possible
inside it. A series R-C has the corner as its only selectivity, so its conductance at 10 GHz is a fixed
fraction of its conductance at 20 GHz.

The negative conductance is differential, so we place the damper across the collectors as two 40 ohm
rsil halves and a 160 fF cap_cmim between them. Damping each collector to ground does the same for the
differential mode but also loads P+ and S+ with its conductance. Hand runs of the whole amplifier with
ideal R and C in the damper and the pair as built otherwise (schematic, least K over 0.1 to 30 GHz at
fast_cold over codes 0, 8 and 15; the other figures at code 15):

| damper | C_E | K at fast_cold | S21(10 GHz) tt, code 0 to 15 | NF tt | least S21 slow_hot | NF slow_hot |
|---|---|---|---|---|---|---|
| 40 ohm + 200 fF, each collector to ground | 150 fF | 1.29 | 10.6 to 12.0 dB | 5.28 dB | 9.63 dB | 6.84 dB |
| 75 ohm + 118 fF, each collector to ground | 150 fF | -2.18 | 11.2 to 12.8 dB | 4.86 dB | | |
| 50 ohm + 150 fF, each collector to ground | 150 fF | 1.04 | 11.0 to 12.5 dB | 4.99 dB | 10.5 dB | 6.26 dB |
| 80 ohm + 118 fF, across the collectors | 150 fF | 1.23 | 10.9 to 12.3 dB | 4.78 dB | 10.2 dB | 6.02 dB |
| 80 ohm + 160 fF, across the collectors | 200 fF | 1.20 | 10.7 to 12.4 dB | 4.91 dB | 10.2 dB | 6.19 dB |
| 80 ohm + 160 fF, across the collectors | 300 fF | -15.9 | | | | |
| 80 ohm + 118 fF, across the collectors | 200 fF | -14.4 | | | | |
| none | 150 fF | -12.5 | 12.5 to 14.2 dB | | | |

The last built row (200 fF, 80 ohm and 160 fF) gives the largest swing that keeps K ≥ 1.2 at fast_cold.
The margin is narrow. With the same cell and 15 % more tail current at every code, K at fast_cold falls
to -0.74 near 18 GHz. The emitter coils' own capacitance takes part in that mode. A coil with half the
self-capacitance raised K to 0.77 there, but a 25 nH spiral cannot be drawn with it.

We tried a series coil with C_E (0.5 and 1 nH) and a series R-L-C damper tuned near 18 GHz. The first
enlarges C_eff in the band but makes the negative conductance peak at the series resonance. The second
moves the instability to 22 to 30 GHz, because the pair's negative conductance is broadband. Neither was
kept.

## Noise

The cell adds noise through the damper's and the chokes' resistors and the pair's shot noise, and through
the loss it puts on P+ and S+. Without the cell (the top level with the NCAP and its coils removed) the
amplifier has a band-mean NF of 3.95 dB at tt and 5.01 dB at slow_hot. With the cell at code 15 it has
4.87 dB at tt (trimmed bench) and 6.08 dB at slow_hot (hand run), against the plan's 1.0 dB for the cell.
The noise_split bench prints the shares at the trimmed code.

## Net effect

At code 0 the cell lowers S21 at 10 GHz from 12.5 dB (no cell) to 10.7 dB at tt, because the damper's
capacitance adds to the interwinding capacitance. At code 15 it is back to 12.4 dB. So the trim spans
1.75 dB, which the row trim_gain_10g measures, but the cell gives no more gain at 10 GHz than leaving it
out. A cell with more reach needs a damper that is selective above the band, and a first-order damper
is not.
