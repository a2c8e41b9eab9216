# Input balun

The balun is two square spirals of equal shape, stacked exactly above each other: the primary on TopMetal2 (P+
to P-, P- grounded on chip) and the secondary on TopMetal1 (S+ to S-, into the stage's bases). We chose 4
turns of 10 um at 2 um space, 191 um outside (99 um inside), so that the interwinding capacitance is large
enough to pull the band's top down by about 1.5 dB and the NCAP has that much to give back. The first cut's
geometry (3 turns of 6 um, 180 um) leaves the NCAP only 0.57 dB to lift at 10 GHz in the same model.

| value | first cut (block) | chosen | derivation |
|---|---|---|---|
| turns, width, space, outer diameter | 3, 6, 2, 180 um | 4, 10, 2, 191 um | |
| L each winding | 3.02 nH | 3.643 nH | modified Wheeler |
| k | 0.9 | 0.9 | current sheet, windings aligned |
| R primary (TopMetal2), 6 GHz | 9.5 ohm | 7.14 ohm (2.59 ohm DC) | sheet R with skin effect |
| R secondary (TopMetal1), 6 GHz | 9.5 ohm | 8.53 ohm (4.22 ohm DC) | sheet R with skin effect |
| Q at 6 GHz, primary and secondary | 12, 12 | 19.2, 16.1 | ωL/R |
| C_c/2 at each pair of like ends | 95 fF | 205.5 fF | overlap and fringe |
| oxide C, primary and secondary (total) | 20, 84 fF | 36.2, 174.3 fF | fringe, area and fringe |
| zero of -Im[Y12]/ω, lossy and lossless | 19.8, 20.5 GHz | 12.16, 12.66 GHz | |

blocks/transformer.sp holds these values. The capacitances scale with the kit's cap_cpara, and each winding's
R takes the TC1 that the skin effect leaves (2.3e-3/K and 2.6e-3/K, against 3.8e-3 and 3.7e-3/K for the sheets
at DC).

## Lumped model

model/balun.py computes every value from the geometry, with n turns, width w, space s and outer diameter
d_out:

- d_in = d_out - 2nw - 2(n-1)s, d_avg = (d_out + d_in)/2, ρ = (d_out - d_in)/(d_out + d_in), and the winding
  length l = 4 n d_avg.
- L = K1 μ0 n² d_avg / (1 + K2 ρ) with K1 = 2.34 and K2 = 2.75 for a square spiral (modified Wheeler, Mohan
  et al., "Modeling and Characterization of On-Chip Transformers", slides "Self-inductance calculation" and
  "Stacked transformer model").
- k = 0.9 - d_norm, d_norm = d_s/d_avg for a lateral shift d_s between the windings. The slides ("k for
  stacked transformers") define d_norm and say that metal and oxide thicknesses have only second-order
  effects, but the text copy we read does not hold the curve of k against d_norm, so the straight line
  from the slides' stacked value (k about 0.9) is an assumption of the model. The chosen balun is aligned,
  so its k is 0.9 whatever the line's slope.
- R = ρ_m l / (w_eff t_eff) with t_eff = δ(1 - e^(-t/δ)), δ the skin depth at 6 GHz, ρ_m the sheet
  resistance times the thickness and w_eff the drawn width plus the kit's line width delta. The sheet
  resistances (11 and 18 mΩ/sq), the line width deltas (-0.14 and -0.10 um) and TC1 come from the kit's
  SG13G2 Process Specification (Rev. 1.2), section 2.13, and the thicknesses (3.0 and 2.0 um) from its
  section 2.16.
- C_c = l [ε w/d + (ε/π)(1 + ln(2πw/d))], the overlap of TopMetal2 over TopMetal1 plus Palmer's fringe of
  two equal strips, with d = 2.8 um (TILTM2, section 2.16) and ε_r = 4.1 (the kit's ITF file for typical
  parasitics). The overlap term is 12.97 aF/um², which agrees with the specification's CATOPMET2
  (13 aF/um², section 2.17).
- The secondary's oxide C is its area over the substrate, 6.43 um below it (the sum of STI and every layer
  under TopMetal1, section 2.16), plus the fringe of the ring's outer and inner edges at 37.4 aF/um. The
  primary is shielded by the secondary right below it and gets only its ring edges at 31.2 aF/um, which is an
  upper bound. The two edge values are the kit's Magic extraction rules (typical perimeter capacitance of
  TopMetal1 and TopMetal2).

Each capacitance is split in halves to the ends it joins, as the first cut did. The model leaves out the
underpasses (on Metal5 and Metal4, a few tenths of an ohm), proximity effect between the turns and eddy loss
in the substrate, so the real Q will be lower than stated. The 2 um space is below TopMetal2's wide-line rule
(TM2.bR, 5 um beside a line wider than 5 um over 50 um of run), which the kit does not check inside an IND
region. The balun must therefore be drawn inside one.

## Sizing

For each geometry the sweep builds the lumped three-port (P+, S+, S-, with P- and the substrate grounded)
and cascades it as model/interwinding.py does: a 50 ohm source, C_in, the balun, the stage's 4-port and the
100 ohm load. An ideal -C across P+/S+ is swept from zero in 5 fF steps. The flattest point is the first -C
at which S21(10 GHz) - S21(4 GHz) reaches zero, or, where it never does, the -C at which it stops rising.
The lift is S21(10 GHz) there less S21(10 GHz) with no -C. C_in is taken from 0.6, 0.8, 1.0, 1.2, 1.5 and
2.0 pF, whichever gives the least S11 over the band at that point. The same cascade is then run with the
NCAP's passive loading at its first-cut values (C_ac 1.0 pF, choke 15 nH with Q 10 at 6 GHz, SRF 12 GHz and
5 ohm DC, R_par 2 kΩ, damper 75 ohm with 120 fF, collector C 40 fF) and the -C between the two collectors.
NF is the band mean of an ngspice .noise run of C_in (cap_cmim), the balun with the geometry's values and
the stage, without the NCAP (benches/balun_noise.sp, F as rfsim/rf_figures.py computes it).

The stage's 4-port comes from benches/stage_4port.sp, run by the sweep itself, on the stage in the tree at the
time of the sweep: blocks/lna_stage.sp with 1.8 nH feedback coils and RF = 277 ohm, the cut that is flat on
its own. The stage was resized afterwards (RF 290 ohm, 2.3 nH feedback coils, design notes), and the sweep
was not run again with it. Everything below is from the model at
tt (27 C, cap_typ) with that stage on the schematic, run by

    .venv/bin/python -m model.balun sweep --widths-um 6 7 8 9 10 11 12 13 14 \
        --outers-um 140 150 160 170 180 190 200 210 220 230 240
    .venv/bin/python -m model.balun sweep --turns 4 --widths-um 9.5 10 10.5 \
        --outers-um 188 189 190 191 192 193

The first prints 297 rows (turns 2, 3 and 4), and three of them meet the budget. The informative ones are
below, followed by the second run's rows at 10 um. Q is the secondary's, the lower of the two. The columns
marked "loaded" hold the NCAP's passive loading.

| n | w um | d_out um | L nH | Q | C_c/2 fF | zero GHz | C_in pF | -C fF | lift dB | S11 dB | loaded -C fF | loaded lift dB | loaded tilt dB | NF dB | budget |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 6 | 180 | 3.024 | 9.7 | 113.2 | 17.79 | 1.2 | -120 | 0.57 | -14.4 | -425 | 0.63 | 0.02 | 3.87 | lift, Q, zero |
| 3 | 6 | 230 | 4.264 | 10.4 | 149.0 | 12.61 | 1.5 | -225 | 1.95 | -13.2 | -285 | 2.79 | -0.47 | 4.73 | Q |
| 3 | 10 | 180 | 2.355 | 13.8 | 155.2 | 17.64 | 1.2 | -115 | 0.32 | -16.0 | -420 | -0.02 | 0.01 | 3.17 | lift, Q, zero |
| 3 | 10 | 220 | 3.276 | 15.1 | 197.7 | 13.08 | 1.2 | -320 | 1.22 | -16.8 | -260 | 1.46 | -0.69 | 3.71 | lift |
| 3 | 10 | 230 | 3.512 | 15.3 | 208.3 | 12.26 | 1.2 | -330 | 1.55 | -15.9 | -260 | 1.85 | -0.72 | 3.89 | met |
| 3 | 10 | 240 | 3.750 | 15.6 | 219.0 | 11.52 | 1.2 | -345 | 1.98 | -15.2 | -270 | 2.35 | -0.75 | 4.10 | zero |
| 3 | 14 | 230 | 2.886 | 18.8 | 257.1 | 12.35 | 1.5 | -320 | 1.01 | -16.3 | -250 | 1.14 | -0.85 | 3.42 | lift |
| 3 | 14 | 240 | 3.108 | 19.2 | 271.1 | 11.56 | 1.5 | -330 | 1.34 | -15.9 | -255 | 1.54 | -0.90 | 3.60 | lift, zero |
| 4 | 6 | 180 | 4.553 | 11.6 | 143.3 | 12.64 | 1.5 | -220 | 2.00 | -13.4 | -280 | 2.83 | -0.46 | 4.66 | Q |
| 4 | 9 | 180 | 3.534 | 14.8 | 179.9 | 13.19 | 1.5 | -285 | 1.27 | -16.3 | -260 | 1.57 | -0.63 | 3.80 | lift, Q |
| 4 | 9 | 190 | 3.911 | 15.2 | 193.0 | 12.05 | 1.2 | -335 | 1.85 | -15.5 | -265 | 2.23 | -0.65 | 4.07 | met |
| 4 | 10 | 180 | 3.243 | 15.5 | 189.9 | 13.47 | 1.2 | -310 | 1.08 | -17.4 | -255 | 1.29 | -0.64 | 3.60 | lift |
| 4 | 10 | 190 | 3.607 | 16.1 | 204.1 | 12.27 | 1.2 | -325 | 1.53 | -16.1 | -260 | 1.84 | -0.68 | 3.85 | met |
| 4 | 10 | 200 | 3.978 | 16.6 | 218.3 | 11.25 | 1.2 | -345 | 2.18 | -14.9 | -265 | 2.60 | -0.74 | 4.14 | zero |
| 4 | 12 | 190 | 3.059 | 17.3 | 223.2 | 12.85 | 1.2 | -310 | 1.04 | -17.0 | -250 | 1.21 | -0.73 | 3.49 | lift |
| 4 | 14 | 200 | 2.904 | 18.9 | 257.1 | 12.32 | 1.5 | -320 | 1.01 | -16.5 | -250 | 1.14 | -0.83 | 3.42 | lift |
| 4 | 10 | 189 | 3.570 | 16.0 | 202.7 | 12.38 | 1.2 | -320 | 1.48 | -16.1 | -260 | 1.78 | -0.68 | 3.82 | lift |
| **4** | **10** | **191** | **3.643** | **16.1** | **205.5** | **12.16** | **1.2** | **-325** | **1.59** | **-15.9** | **-260** | **1.91** | **-0.69** | **3.87** | **met** |
| 4 | 10 | 192 | 3.680 | 16.2 | 206.9 | 12.05 | 1.2 | -325 | 1.64 | -15.7 | -260 | 1.98 | -0.69 | 3.90 | met |
| 4 | 10 | 193 | 3.717 | 16.2 | 208.3 | 11.94 | 1.2 | -330 | 1.70 | -15.7 | -260 | 2.05 | -0.70 | 3.93 | zero |

The lift grows as the zero comes down, so the zero's lower limit (12 GHz) and the lift's (1.5 dB) pinch a
narrow band of outer diameters at each width. Narrow windings have too little Q. Wide ones (12 to 14 um) have
the Q and the lowest NF (3.4 to 3.5 dB), but with the zero at 12 GHz or above their lift stays at 0.8 to 1.25
dB. At 10 um both limits are met over 3 um of outer diameter (190 to 192 um).

## Choice

We chose n = 4, w = 10 um, s = 2 um, d_out = 191 um, the middle of that room at 10 um. It meets every item of
the balun's budget at tt:

| item | budget | chosen (model, tt) |
|---|---|---|
| Q at 6 GHz | ≥ 15 | 16.1 (secondary), 19.2 (primary) |
| zero of the interwinding curve | 12 to 15 GHz | 12.16 GHz (lossy) |
| lift of S21(10 GHz) by an ideal -C across P+/S+, flattest point | ≥ 1.5 dB | 1.59 dB at -325 fF |
| S11 over 4 to 10 GHz at that point | ≤ -10 dB | -15.9 dB (C_in 1.2 pF) |

At the flattest point S21 is 14.13 dB or more over the band and flat within 0.24 dB. Without the -C, S11 is
-11.1 dB at worst and S21 falls from 13.91 dB at 4 GHz to 12.55 dB at 10 GHz. The stage and balun have an NF
of 3.87 dB (band mean, no NCAP), within 0.02 dB of the 3-turn row that also meets the budget, in a smaller
footprint (191 um against 230 um). Note that the margins are small (0.16 GHz on the zero, 0.09 dB on the
lift), so the stage's resizing can move the choice by a micron or two of outer diameter. The two commands
above have not been run again since.

The block itself, run in ngspice as a three-port (`.venv/bin/python -m model.interwinding --corner all`,
benches/xfmr_3port.sp), gives the same curve: C_c/2 = 205.5 fF and its zero at 12.16 GHz at tt. With cap_wcs
the zero falls to 11.66 GHz at -20 C and to 11.38 GHz at 85 C, where the windings' R has risen. The budget's
window holds at tt, and the NCAP's trim range must cover the -C that the corners need.

The sweep picked C_in = 1.2 pF instead of 1.0 pF. At 1.0 pF the flattest point still meets the budget (lift
1.60 dB, S11 -14.4 dB), but S11 with no -C is -10.4 dB. With the resized stage the top level now takes
2.0 pF (cap_cmim, 36.5 um square), which gains 0.7 to 0.9 dB of S11 and a few hundredths of a dB of NF over
1.2 pF at every corner (design notes).

## With the NCAP's passive loading

With the first cut's loading the flattest point needs -260 fF between the collectors, and the tilt stops
rising at -0.69 dB there. The loading alone costs 0.6 dB of S21 at 4 GHz and 1.6 dB at 10 GHz, and it takes
S11 with no -C to -9.1 dB (the collector's capacitance, damper and choke seen through C_ac shunt P+ and S+).
At the flattest point S21 is 12.88 dB at worst and S11 is -11.9 dB. So the NCAP's loading, not the balun, now
limits how flat the band gets, and the NCAP must give about -260 fF between its collectors at 10 GHz at tt. By
the cell's bound |C_eff| ≤ gm/(4ω), that needs gm ≥ 65 mS, about 1.7 mA a side at a = 1. The built cell
reaches less than that, because its damper holds it back (doc/ncap.md).
