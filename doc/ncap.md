# NCAP

The NCAP cell (blocks/ncap_core.sp) puts a trimmable negative capacitance and conductance across P+ and S+
of the balun, where it works against the interwinding capacitance that makes S21 droop toward 10 GHz. It
is a cross-coupled npn13G2 pair (Nx=3 a side) whose emitters are joined by C_E = 100 fF. Each collector
reaches its balun node through C_ac = 1 pF. The bases are cross-coupled through 0.5 pF and biased from
VDD through 10 kohm rppd. The collectors take their current through 10 nH chokes, each with 3 kohm across
it, and the emitters through 25 nH coils to a shared tail node, which is bypassed with 4 pF. The coils are
placed in the top level (blocks/ulu_span.sp), because the kit has no inductor model and the drawn cell
holds none. The tail is a binary-weighted nMOS DAC fed from the constant-gm reference. The cell is drawn
(doc/layout.md).

The cell holds no damper of its own. Its negative conductance above the band is held by a series R-C from
P+ to ground in the top level (100 ohm rsil and 80 fF), and a 0.3 nH coil in series with C_in cancels the
capacitance that P+ shows at 10 GHz. Each figure here names the run that made it and whether the cell was
schematic or extracted.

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
unit 22.5 uA at tt, so the pair runs from 0.18 to 3.4 mA. At code 15, a is about 0.17 at 10 GHz at tt.

The block bench (benches/ncap_block.sp) reads the floating capacitance Im(-Y12)/ω and conductance
Re(-Y12) between x and y, with the top level's coils in place. It checks its own reading against a known
100 fF and 1 kohm first. `signoff sim signoff/ulu_span.toml ncap_block --corner tt` (extracted cell,
typical models, 1.2 V, 27 C):

| code | C at 4 GHz (fF) | C at 6 GHz (fF) | C at 10 GHz (fF) | G at 10 GHz (mS) |
|---|---|---|---|---|
| 0 | 8.4 | 7.8 | 8.4 | -1.52 |
| 4 | -60.4 | -66.1 | -39.6 | -4.04 |
| 8 | -67.4 | -83.7 | -66.0 | -3.99 |
| 12 | -69.4 | -89.8 | -78.5 | -3.70 |
| 15 | -70.2 | -92.1 | -83.9 | -3.51 |

The same command at the other corners gives the capacitance at 10 GHz from code 0 to code 15:

| corner | C at 10 GHz, code 0 (fF) | code 15 (fF) | pair current, code 0 and 15 (mA) | tail at code 15 (V) |
|---|---|---|---|---|
| tt | 8.4 | -83.9 | 0.18, 3.44 | 0.30 |
| slow_cold | 11.4 | -77.1 | 0.13, 2.44 | 0.22 |
| slow_hot | 11.8 | -75.9 | 0.19, 3.51 | 0.23 |
| fast_cold | 5.5 | -101.3 | 0.18, 3.38 | 0.36 |

The cell swings 92 fF at 10 GHz at tt and reaches -84 fF, against +48 to -30 fF while it carried a
50 fF damper across its collectors (same bench on the earlier drawn cell). Both C and G saturate in current,
so the top codes move S21 little. The negative conductance peaks near code 5, where gm is about 2ωC_E.

## Damping

The pair's negative conductance is broadband above the band, and the embedding has too little loss there,
so an undamped cell gives K < 1 near 17 to 19 GHz at every corner from code 4 or 8 up (K between -13 and
-21, [hand run] with the cell as schematic and no damper anywhere). A hand run here is an ngspice run of the
whole amplifier at the named corner on a variant of the committed blocks: S-parameters over the band at
every code, K at codes 0, 4, 8, 12 and 15 from 0.1 to 30 GHz at 100 points a decade without refinement,
and .noise at code 15 on 13 points. Its figures guide the choice; the benches give the figures of record. Any first-order damper has only its corner for
selectivity: its conductance in the band is a fixed fraction of what it takes out above the band.

The damper used to sit across the collectors (2 x 40 ohm and 50 fF), where it acts on the differential
mode alone. Its capacitance, with the pair's own C_bc, added about 70 fF of positive floating capacitance
that the -C first had to cancel, so the cell barely cancelled the balun at all. A damper from P+ to
ground adds no floating capacitance. It loads P+ instead, where the source sits, and its conductance in
the band adds noise beside the source's. The choice of 100 ohm and 80 fF (corner 20 GHz) comes from these
hand runs of the whole amplifier with the extracted cell, the 0.3 nH input coil and 2.5 nH feedback coils
(K least over codes 0, 4, 8, 12 and 15 from 0.1 to 30 GHz, 100 points a decade, no refinement; NF from
.noise at code 15 on 13 points):

| input damper | feedback coils | K at fast_cold | NF at slow_hot, code 15 | ripple at slow_hot |
|---|---|---|---|---|
| 80 ohm, 110 fF | 2.3 nH | 1.19 | 5.84 dB | 1.67 dB |
| 80 ohm, 100 fF | 2.3 nH | 1.18 | 5.75 dB | 1.62 dB |
| 80 ohm, 80 fF | 2.3 nH | 1.10 | 5.56 dB | 1.50 dB |
| 100 ohm, 80 fF | 2.3 nH | 1.17 | 5.61 dB | 1.51 dB |
| 100 ohm, 80 fF (kept) | 2.5 nH | 1.16 | 5.60 dB | 1.45 dB |

Before the input coil, with 2.9 nH feedback coils and the damper at 80 ohm and 120 fF, the trimmed bench
gave 6.09 dB of NF at slow_hot, over the 6 dB row. The same blocks with the damper removed gave 5.10 dB
(.noise at code 15 on 13 points, [hand run]), so every millisiemens of the damper's in-band conductance
shows in the noise figure. The input coil lowers the band-mean NF by itself, because it improves the
match at the top of the band.

### Emitter capacitor against K

C_E sets the reach, and K at fast_cold bounds it. Hand runs of the whole amplifier at fast_cold with the
cell as schematic (C_E changed in blocks/ncap_core.sp only, the rest as committed), at the DAC's own
current and with the DAC reference raised 1.33 times (12 mirror units for 9), which is the reference's
fast_cold to slow_hot ratio (least K over codes 0, 4, 8, 12 and 15, 0.1 to 30 GHz, 100 points a decade):

| C_E | K, DAC as built | K, DAC x 1.33 | S21(10 GHz) code 0 to 15 at fast_cold |
|---|---|---|---|
| 60 fF | 1.25 | 1.25 | 13.28 to 13.97 dB |
| 80 fF | 1.24 | 1.24 | 13.26 to 14.30 dB |
| 100 fF (kept) | 0.99 | 1.00 | 13.25 to 14.64 dB |
| 110 fF | 0.26 | 0.12 | 13.24 to 14.81 dB |
| 120 fF | -0.76 | -1.11 | 13.24 to 14.99 dB |
| 150 fF | -2.62 | -2.93 | 13.23 to 15.54 dB |

The least K sits near 13.5 to 17 GHz, above the band, from code 8 up. With the extracted cell, whose
wiring loads the pair's collectors and bases, the kept cell's least K at fast_cold is 1.16 in the same
hand run and 1.147 in the stability bench (code 15, 13.4 GHz). The schematic cell is at the edge, so the cell must
never be simulated bare (its layout key or its wire loads must be present).

### Reach over corners

The trim cannot land inside codes 3 to 12 at tt and 1 to 14 at every corner with this cell. The band
at code 0 tilts by different amounts at each corner, and the cell's swing does not follow. A hand run
that changed one corner factor at a time from tt on an earlier cut, with the cell as schematic
(an ideal 70 ohm and 120 fF damper at P+, 3.1 nH feedback coils, the bias before its rebuild from
unit instances) moved the tilt between 4 and 10 GHz at code 0 as follows:

| factor | change of the code-0 tilt |
|---|---|
| 85 C, -20 C | -0.31, +0.25 dB |
| HBT wcs, bcs | -0.30, +0.30 dB |
| resistors wcs | -0.32 dB |
| capacitors wcs | -0.38 dB |
| ss MOS at 1.14 V | 0.00 dB |

So the code-0 tilt spreads about 2 dB from fast_cold to slow_hot, while the swing from code 0 to 15 at
10 GHz is 1.6 to 1.7 dB at every corner. The cell's -C saturates near C_E, so more DAC current does not
widen the swing at the slow corners: at slow_hot the code-15 tilt moved from -1.44 to -1.38 and -1.34 dB
with the DAC reference raised 1.33 and 2 times ([hand run], extracted). A larger C_E would, but from
110 fF on it loses K at fast_cold (table above), and a heavier damper to hold it costs NF one for one. A
stage that rises toward 10 GHz moves every corner alike: the fast_cold trim then falls to code 0 while the
slow corners still need code 15, and at tt the trimmed code falls so low that S21 at 10 GHz no longer
rises 1 dB over code 0 (with 2.6 nH feedback coils, the input coil and an 80 ohm, 100 fF damper the tt
trim landed at code 4, 1.00 dB above code 0, [hand run] with the cell as schematic). We therefore keep
the slow corners at code 15, hold the ripple there, and write the trim window as missed
(doc/design-notes.md lists the attempts). With the gain stage drawn, its wiring capacitance takes
10 GHz down at every corner, so the trim at tt lands at code 15 too, and fast_cold at code 1 (README).

## Earlier damping studies

These studies sized the earlier damper across the collectors, on the schematic with a 50 uA DAC reference,
before the cell was drawn. Hand runs of the whole amplifier with ideal R and C in the damper and the pair as built otherwise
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

These runs used the stage of that time and C_in of 2.0 pF, except the first five rows, which used the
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

## Coil mode below the band

The coils set a second mode below the band. With 10 nH chokes the emitter coils must stay near 25 nH:
16 nH emitter coils, or 15 nH chokes with 25 nH emitter coils, make the pair oscillate near 1.2 GHz at mid
codes (K below -0.3), while 12 nH chokes or 20 nH emitter coils keep K at 1.18 or more (hand runs, tt,
slow_hot and fast_cold).

## Noise

The cell adds noise through its resistors and the pair's shot noise, and through the loss it puts on P+
and S+. Without the cell (the top level with the NCAP and its coils removed) the amplifier had a band-mean
NF of 3.87 dB at tt and 4.92 dB at slow_hot (hand runs on the cut before the bias rebuild and the input
damper, not run again). The noise_split bench prints each group's share
at the trimmed code at every corner (README).
