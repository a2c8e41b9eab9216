# NCAP

The NCAP cell (blocks/ncap_core.sp) puts a trimmable negative capacitance and conductance across P+ and S+
of the balun, where it works against the interwinding capacitance that makes S21 droop toward 10 GHz. It
is a cross-coupled npn13G2 pair (Nx=3 a side) whose emitters are joined by C_E = 100 fF. Each collector
reaches its balun node through C_ac = 1 pF. The bases are cross-coupled through 0.5 pF and biased from
VDD through 10 kohm rppd. The collectors take their current through 10 nH chokes, each with 3 kohm across
it, and the emitters through 25 nH coils to a shared tail node, which is bypassed with 4 pF. A series
R-C (2 x 40 ohm, 50 fF) across the collectors damps the pair above the band. The coils are placed in the
top level (blocks/ulu_span.sp), because the kit has no inductor model and the drawn cell holds none. The
tail is a binary-weighted nMOS DAC fed from the constant-gm reference. The cell is drawn (doc/layout.md).
Each figure here names the run that made it and whether the cell was schematic or extracted. The
sizing studies below were run on the schematic with a 50 uA DAC reference, before the cell was drawn;
the drawn cell runs from 90 uA (design notes).

## Ports

| port | connects to | function |
|---|---|---|
| x, y | P+ and S+ | through C_ac |
| c1, c2 | chokes to VDD (top level) | collectors |
| e1, e2 | emitter coils to t (top level) | emitters |
| t | emitter coils | tail, bypassed in the cell |
| ibias | i_dac of the bias block | DAC reference, 90 uA at tt |
| d0 to d3 | trim code pins | CMOS levels, d3 is the MSB |
| vdd, gnd | supply | |

## Trim

Between the collectors the pair shows Z = -2/gm - 1/(jωC_E), so C_eff = -C_E/(1 + a²) with
a = 2ωC_E/gm, and |C_eff| ≤ gm/(4ω). Its real part is a negative conductance that grows toward gm/2 well
above the band. The tail carries an offset of 8 units and 10, 20, 40 and 80 units for d0 to d3, with one
unit 22.5 uA at tt, so the pair runs from 0.18 to 3.6 mA. At code 15, a is about 0.17 at 10 GHz at tt.

The block bench (benches/ncap_block.sp) reads the floating capacitance Im(-Y12)/ω and conductance
Re(-Y12) between x and y, with the top level's coils in place. It checks its own reading against a known
100 fF and 1 kohm first. `signoff sim signoff/ulu_span.toml ncap_block --corner tt` (extracted cell,
typical models, 1.2 V, 27 C):

| code | C at 4 GHz (fF) | C at 6 GHz (fF) | C at 10 GHz (fF) | G at 10 GHz (mS) |
|---|---|---|---|---|
| 0 | 67.8 | 54.0 | 47.9 | -0.70 |
| 4 | 15.3 | -6.2 | 5.9 | -2.61 |
| 8 | 10.3 | -19.7 | -15.6 | -2.46 |
| 12 | 8.8 | -24.2 | -25.4 | -2.18 |
| 15 | 8.3 | -25.9 | -29.5 | -2.01 |

The capacitance swings 77 fF at 10 GHz from code 0 to 15, and the negative conductance grows with it.
Both saturate in current, so the top codes move S21 little. The cell draws 0.18 mA at code 0 and 3.45 mA
at code 15 (same run), with its tail at 0.30 V at code 15. At slow_cold the tail sits at 0.22 V at code 15
and carries 2.44 mA, because the constant-gm reference gives less current when cold (the same command at
slow_cold).

In the whole amplifier S21 at 10 GHz rises at every code step. The trimmed bench prints it at each code
(README). At fast_cold the trim selects code 8, where the detector reads the band flattest. At tt and the
slow corners the band still tilts down at code 15, so the trim selects code 15 there.

## Damping

The pair's negative conductance is broadband above the band. The embedding has too little loss there
once the source is removed, so without a damper the amplifier has K < 1 near 17 to 18 GHz. A series R-C
has only its corner for selectivity, so its conductance in the band is a fixed fraction of what it takes
out above the band, and its capacitance adds to the interwinding capacitance that the cell must cancel.
We therefore placed the damper across the collectors, where it acts on the differential mode alone, and
made the cell small enough that a light damper holds it.

Hand runs of the whole amplifier with ideal R and C in the damper and the pair as built otherwise
(schematic; K is the least over 0.1 to 30 GHz at fast_cold over codes 0, 8 and 15, the other figures at
code 15; the current is the pair's at code 15 at tt):

| cell | damper | K at fast_cold | S21(10 GHz) at tt, code 0 to 15 | NF at tt | least S21 at slow_hot | NF at slow_hot |
|---|---|---|---|---|---|---|
| Nx=6, C_E 150 fF, 2.75 mA | 40 ohm + 200 fF, each collector to ground | 1.29 | 10.6 to 12.0 dB | 5.28 dB | 9.63 dB | 6.84 dB |
| Nx=6, C_E 150 fF, 2.75 mA | 75 ohm + 118 fF, each collector to ground | -2.18 | 11.2 to 12.8 dB | 4.86 dB | | |
| Nx=6, C_E 200 fF, 2.75 mA | 80 ohm + 160 fF, across the collectors | 1.20 | 10.7 to 12.4 dB | 4.91 dB | 10.2 dB | 6.19 dB |
| Nx=6, C_E 300 fF, 2.75 mA | 80 ohm + 160 fF, across the collectors | -15.9 | | | | |
| Nx=6, C_E 150 fF, 2.75 mA | none | -12.5 | 12.5 to 14.2 dB | | | |
| Nx=3, C_E 100 fF, 0.71 mA | none | 1.17 | 12.6 to 13.7 dB | 4.31 dB | 11.2 dB | 5.53 dB |
| Nx=3, C_E 100 fF, 0.83 mA | none | 0.68 | 12.6 to 13.8 dB | 4.29 dB | 11.4 dB | 5.51 dB |
| Nx=3, C_E 100 fF, 2.14 mA | 80 ohm + 50 fF, across the collectors | 1.21 | 12.0 to 13.3 dB | 4.47 dB | 11.1 dB | 5.68 dB |
| Nx=3, C_E 120 fF, 2.14 mA | 80 ohm + 50 fF, across the collectors | -3.68 | 12.0 to 13.6 dB | 4.45 dB | 11.3 dB | 5.69 dB |
| Nx=3, C_E 100 fF, 1.98 mA, 3 kohm across the chokes | 80 ohm + 50 fF, across the collectors | 1.18 | 12.1 to 13.4 dB | 4.34 dB | 11.2 dB | 5.56 dB |
| the same at 2.61 mA | 80 ohm + 50 fF, across the collectors | 1.05 | 12.2 to 13.5 dB | 4.32 dB | 11.3 dB | 5.52 dB |
| the same at 3.08 mA | 80 ohm + 50 fF, across the collectors | 0.80 | 12.2 to 13.5 dB | 4.32 dB | 11.3 dB | 5.50 dB |

These runs used the stage as it is now and C_in of 2.0 pF, except the first five rows, which used the
earlier stage and 1.2 pF. The first five rows had 1.5 kohm across each choke. The built cell is the row
at 1.98 mA. Its 3 kohm across each choke gives 0.14 dB less NF than 1.5 kohm at tt and at slow_hot, for
a least K of 1.18 instead of 1.21. It keeps K ≥ 1.05 at fast_cold up to 1.3 times its own current. A
larger C_E is what the trim window needs, and it is what loses K first.

We also tried a series coil with C_E (0.5 and 1 nH), a series R-L-C damper tuned near 18 GHz, a resistor
between each C_ac and its collector, smaller cross-coupling caps, and a capacitor across the stage's
feedback coils. The series coil enlarges C_eff in the band but makes the negative conductance peak at the
series resonance. The tuned damper moves the instability to 22 to 30 GHz. The series resistor gives a
large reach but the cell oscillates near 20 GHz at every code above 0 without a damper. Smaller
cross-coupling caps trade -C for K at the same rate as less current. The capacitor across the feedback
coils peaks the stage. None was kept.

The coils set a second mode below the band. With 10 nH chokes the emitter coils must stay near 25 nH:
16 nH emitter coils, or 15 nH chokes with 25 nH emitter coils, make the pair oscillate near 1.2 GHz at mid
codes (K below -0.3), while 12 nH chokes or 20 nH emitter coils keep K at 1.18 or more (hand runs, tt,
slow_hot and fast_cold).

## Noise

The cell adds noise through its resistors and the pair's shot noise, and through the loss it puts on P+
and S+. Without the cell (the top level with the NCAP and its coils removed) the amplifier has a band-mean
NF of 3.87 dB at tt and 4.92 dB at slow_hot (hand runs). The noise_split bench prints each group's share
at the trimmed code at every corner (README).
