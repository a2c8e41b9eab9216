# ulu-span design notes

Each design failure met while building the whole circuit: what failed, its cause, and the fix. The
notes up to the drawn cell are from the schematic (transistors, estimated wire loads). Four kinds of run
are named:
- [sign-off run]: `signoff sim signoff/ulu_span.toml BENCH --corner C` on the committed blocks, 2026-12-23
  (tt unless a corner is named), with every block as schematic;
- [extracted run]: the same command from 2026-12-24 on, with ncap_core simulated from its extracted layout
  (build/netlist/ncap_core.spice) and the other blocks as schematic;
- [earlier cut]: a hand ngspice run (typical models, 1.2 V, 27 C) of an earlier cut of the whole amplifier,
  with the bench named; these figures belong to blocks that have since changed and were not run again;
- [hand run]: a hand ngspice run of the whole amplifier (schematic, the corner's models) on the committed
  blocks, or on a variant of one block as the note says, with S-parameters and .noise over the band.

## Circuits

**NCAP oscillated above the band.** [earlier cut] Stability sweep at code 15 with the first cut (40 ohm in each
cross-coupling branch, 4 kohm base-bias resistors): Rollett K = -8.8 at 26 GHz. Cause: the chokes'
self-resonance (15 GHz) and the pair's cross-coupling kept the loop gain above one well above the band,
where nothing limited it. Fix: 540 ohm rppd in series with each 0.5 pF cross-coupling cap (with the
base's input capacitance it rolls the loop gain off above the band) and 1.1 kohm base-bias resistors
(4 kohm still left K below 1 above 20 GHz). Result: [sign-off run] stability bench, tt, K_min = 1.150 at 13.6 GHz,
code 15, trim state.

**Stability margin short of the 1.2 budget (open).** [sign-off run] The first cut's stability bench at tt
gave a least K of 1.15 to 1.19 at every code near 13.6 GHz, code 0 included, so the dip belonged to the
stage and balun, not to the NCAP. With the present blocks the least K lies in the band (6.2 to 7.1 GHz) and
is 1.13 to 1.19 over the corners and codes ([sign-off run] stability bench), again at code 0 as much as at
code 15. The locked row (K ≥ 1) is met and the plan's 1.2 is not. The stage's attempts on it are in the
note on the stage below.

**NCAP choke loaded the input match.** [earlier cut, S-parameter sweep] A 3 nH choke, seen at P+ through C_ac, took S11 at 4 GHz to
-4 dB. Cause: its reactance (75 ohm at 4 GHz) shunts the primary in parallel with the magnetising
inductance. Fix: 5 nH chokes (Q 10, SRF 15 GHz stated).

**Emitter capacitor C_E, trim range against S11.** [earlier cut, S-parameter sweep over the codes] C_E = 150 fF lifted S21 at 10 GHz by only 0.85 dB at
the flattest code; 250 fF took S11 at 4 GHz above -8 dB at code 15. Kept: 216 fF (12 um square cmim).

**Trim range too small for trim_gain_10g.** With 216 fF, S21 at 10 GHz rose from 11.08 dB at
code 0 to 11.73 dB at code 15 ([sign-off run] detector bench, tt, trim state), 0.66 dB across the whole
range against the row's 1.0 dB above code 0. Cause: the first balun's interwinding capacitance was small
(its curve's zero at 19.8 GHz), so an ideal -C could lift 10 GHz by only 0.64 dB, and the first NCAP's
-C saturated in current. Fix: the balun with 10 um windings (zero at 12.2 GHz, doc/balun.md) and the
rebuilt NCAP cell (doc/ncap.md). Result: [sign-off run] trimmed bench, tt, s21_10g_over_code0_db 1.75 dB.

**NCAP reach against stability (four attempts, budget open).** The plan asks for a trimmed code of 6
to 10 at tt and 2 to 13 at every corner, so the cell must flatten the band with codes to spare. Every
cell that reaches that far had K < 1 at fast_cold. Attempts, each on the schematic with the balun of
doc/balun.md (tables in doc/ncap.md):
1. Series R-C from each collector to ground, 40 ohm and 200 fF, C_E 150 fF, Nx=6, 2.75 mA ([hand run],
   four corners): stable (K 1.29 at fast_cold), but the damper cost 1.9 dB at 10 GHz at code 0 and NF at
   slow_hot was 6.84 dB. The tilt at code 15 was still -1.0 dB at tt.
2. Lighter dampers to ground (75 ohm and 118 fF, 50 ohm and 150 fF) and larger C_E (250 and 400 fF),
   [hand run] with ideal damper elements: each cell that reached a flat band at tt had K between -0.2
   and -24 at fast_cold, near 18 GHz.
3. A series R-C across the collectors (80 ohm, 118 to 220 fF), C_E 200 and 300 fF, up to 45 % more tail
   current, a series coil with C_E and a tuned R-L-C damper ([hand run]): the damper across the
   collectors costs least in the band, but its capacitance adds to the interwinding capacitance, so the
   cell's swing went into cancelling its own damper. Kept for a while (Nx=6, C_E 200 fF, 80 ohm and
   160 fF): [sign-off run] trimmed bench, code 15 at every corner, tilt -0.85 dB at tt.
4. A small cell with a light damper (Nx=3, C_E 100 fF, 80 ohm and 50 fF across the collectors, 2 mA at
   code 15), kept: [sign-off run] trimmed bench, NF 0.45 dB lower at tt than attempt 3, the band flat at
   code 4 at fast_cold, but tilting -0.4 dB at code 15 at tt and -1.6 dB at slow_hot.
Cause: the pair's negative conductance tends to gm/2 above the band, and a first-order damper's
conductance in the band is a fixed fraction of what it takes out above it. The corners also pull apart.
Without the cell's lift the band tilts -1.2 dB at fast_cold, -1.5 dB at tt, -2.3 dB at slow_cold and
-2.7 dB at slow_hot (code 0, [hand run]), because the balun's droop grows with cap wcs, heat and the slow
HBT's input capacitance, while the cell's gm, which sets its -C, is lowest at slow_hot and highest at
fast_cold (the constant-gm reference makes gm track 1/R). To flatten slow_hot by code 13 the cell would
need, by these figures, about twice its present lift there (2.7 dB against 1.25 dB), and fast_cold would
get as much more, where 1.3 times the present current already takes K down to 1.05. The trim window stays
open, and the trim selects code 15 at tt and at both slow corners.

**NCAP that barely cancelled, margin after sign-off (three attempts, trim window open).** The signed-off
cell's floating capacitance at 10 GHz ran from +48 fF (code 0) to -30 fF (code 15) at tt (ncap_block,
extracted), against about -260 fF that the loaded cascade needs, and the band was flattened mostly by the
chokes loading 4 GHz. With the bias rebuilt from unit instances the ripple at slow_hot reached 2.08 dB
(note above). The budgets asked for a ripple of at most 1.5 dB at every corner, a trimmed code of 3 to 12
at tt and 1 to 14 at every corner, and K of at least 1.1. Attempts, each a [hand run] of the whole
amplifier (S-parameters over the band at every code, K at five codes, .noise on 13 points) on a variant
of the blocks, then the trimmed bench:
1. The cell's damper (2 x 40 ohm and 50 fF across the collectors) moved out of the cell to a series R-C
   from P+ to ground (70 ohm and 120 fF). With the pair's C_bc, the old damper had put about 70 fF of
   positive floating capacitance across the cell. Result: the cell now swings from +8 to -84 fF at 10 GHz at
   tt (ncap_block, extracted), the ripple at slow_hot fell from 2.08 to 1.96 dB and K rose to 1.19 or more
   at every corner. The trim stayed at code 15 at tt and both slow corners. Kept, with the changes below.
2. A larger C_E with that damper (130 and 150 fF, cell as schematic, the bias before its rebuild): at
   130 fF the tt trim lands at code 11 and the slow_hot ripple falls to 1.11 dB, but K at code 15 is -1.19
   at fast_cold (17.4 GHz) and 0.61 even at tt. A 12 or 25 fF damper back across the collectors left K at
   fast_cold at -1.72 and -0.32 with 150 fF. Dropped; doc/ncap.md tabulates K against C_E at 1.33 times
   the DAC current.
3. The stage's slope: feedback coils of 2.7, 2.9 and 3.1 nH for 2.3 nH ([hand run], extracted). The ripple
   at slow_hot fell to 1.74, 1.63 and 1.54 dB, but the fast_cold trim fell to codes 3 and 4, where S11 at
   10 GHz was -8.7 to -8.2 dB (-7.5 dB at code 0). The trimmed bench at slow_hot with 2.9 nH, C_in 2.4 pF
   and the damper at 80 ohm and 120 fF then gave NF 6.09 dB against the 6 dB row: the damper's in-band
   conductance (3.3 mS at 10 GHz) costs 1.0 dB there. Dropped in that form.
Kept: a 0.3 nH coil in series with C_in, which cancels the capacitance that P+ shows at 10 GHz (at
fast_cold and code 1 the input impedance was 74 - j48 ohm there) and lowers NF by itself; a lighter input
damper (100 ohm and 80 fF); 2.5 nH feedback coils. Result: [extracted run] trimmed bench, ripple
0.43, 0.83, 1.43 and 0.59 dB, NF 4.36, 4.04, 5.56 and 3.73 dB, S11 -13.48, -11.70, -11.88 and -12.32 dB, trimmed code 9, 15, 15 and 2 (tt, slow_cold, slow_hot, fast_cold);
stability bench, least K over every code and TEST state 1.229, 1.175, 1.282 and 1.147. The ripple budget is met; the trim window is not, because the code-0
tilt spreads about 2 dB over the corners against a swing of 1.6 dB, and the cell's -C saturates near C_E
(1.33 and 2 times the DAC current moved slow_hot's code-15 tilt by 0.06 and 0.10 dB). doc/ncap.md gives
the bound.

**Chokes against emitter coils, a mode near 1.2 GHz.** [hand run, whole amplifier, tt, slow_hot and
fast_cold, codes 0 to 15 in five or three steps] With the present cell, 15 nH chokes (tried for S11 at 4 GHz at fast_cold) or 16 nH
emitter coils gave K between -0.3 and -211 near 1 to 1.3 GHz at mid codes. Cause: the collector and emitter
networks resonate close together below the band, and the cross-coupled pair oscillates between them. Fix:
none needed in the kept values (10 nH chokes and 25 nH emitter coils, a ratio of 2.5, and 12 nH or 20 nH
each keep K ≥ 1.18). The ratio may fall by a factor between 1.25 and 1.5 before the mode starts, which the
drawn coils' tolerance must respect, and the stability bench's sweep from 0.1 GHz covers the mode.

**Damper node named after a DAC pin.** [hand run, whole amplifier, tt] The first
netlist of the damper across the collectors named its middle nodes d1 and d2, which are the cell's trim
pins. The damper's cap then sat between two DAC bits and S21 at 4 GHz fell from 13.2 to 10.2 dB. Fix:
the nodes are dm1 and dm2.

**NCAP cell broken while being rewired.** [earlier cut, kick and power benches, tt] Runs of the whole
amplifier with a half-rewired cell (new ports, old damping) gave a kick decay ratio of 34 and a power
transient that stopped with "timestep too small" at the pair. The cause was not run down, because the
cell was rebuilt. Result: [sign-off run] kick bench, fast_cold, decay ratio 0.010; power bench, tt,
19.36 mW.

**Stage noise and gain at slow_hot (budget open).** [hand run, balun and stage without the NCAP cell]
With the NCAP cell adding about 1 dB of NF at slow_hot, the balun-plus-stage had to be quieter and keep
more gain there (NF 5.01 dB, S21 at 6 GHz 12.6 dB at slow_hot before). We kept three npn13G2 Nx=10 a
side at 30 times ibias and resized the passives: RF 277 to 290 ohm, the feedback coil 1.8 to 2.3 nH, the
feedback cap 1.6 to 1.9 pF, the load 12 ohm and 3.5 nH to 10 ohm and 5 nH, and C_in 1.2 to 2.0 pF. The
stage alone stays flat within 0.46 dB at tt. Result: NF 4.92 dB and S21 at 6 GHz 13.2 dB at slow_hot,
least K 1.12 to 1.13 (1.08 at slow_cold). What did not work:
- RF of 330 or 400 ohm alone bought 0.1 to 0.2 dB of NF, but S11 at slow_hot rose to -7.3 and -6.3 dB
  and K fell to 1.0. The input resistance follows (RF + RL)/(1 + gm RL), and the 50 ohm external load
  caps RL.
- Sixty emitters a side (replica Nx=2, same current) halved the base-resistance noise (NF 4.39 dB at
  slow_hot), but the doubled Cbe cut S21 at 10 GHz to 8.7 dB at slow_hot and K fell to 1.03.
- Emitter coils of 30 to 100 pH raised K to 1.19 to 1.29 and cost 1 to 3 dB at 10 GHz at every corner.
- A larger feedback coil raised K to 1.17 only by making the stage alone rise 1.37 dB across the band,
  which would leave the trim nothing to do.
- Base-bias resistors of 4 to 5 kohm gained 0.02 to 0.05 dB of NF.
K of 1.2 with about 14 dB of gain needs |S12 S21| ≤ 0.48, which a resistive shunt-feedback pair with
this match does not reach without degeneration or a buffered feedback path.

**Peaking coil left nothing to trim.** [earlier cut, .ac over the band] A 2.5 nH load coil gave a band with no droop at 10 GHz, so the
trim had nothing to flatten and the technique showed no effect. Fix: 3.5 nH, which leaves the band
tilting down about 0.4 dB from 4 to 10 GHz at code 0 (0.52 dB: [sign-off run] detector bench, tt).

**S21 at 6 GHz short of its budget.** With 200 uA from the bias block (5.5 mA a side) the gain bench
([sign-off run] with the 20-unit mirror, before the change) gave
S21(6 GHz) = 12.09 dB against the 12.5 dB budget. Fix: the i_lna mirror output from 20 to 23 units
(230 uA, 6.3 mA a side): 12.57 dB, and 19.5 mW supply at code 15 ([sign-off run] gain and power benches, tt).

**Bias start-up released too early.** [earlier cut, startup bench] The first start-up sensed Vbe on the core's base line with an nMOS
gate (Vth about 0.4 V), below the Vbe at which the core carries current: a kick early in the supply
ramp left the base line at about 0.46 V with the core off; the sense read that as running, released
the kick, and the core stayed off at tt. Fix: the start-up senses current, a small slave of the pMOS
mirror pulling the sense node up against a weak pull-down. Result: [sign-off run] startup bench, start_ratio = 1.000
at tt and the three locked corners; start-up branch 0.2 to 0.45 uA after start.

**gm_eff spread from single HBT instances.** The gain bench with 30 mismatch samples at tt gave gm_eff
0.148 to 0.226 S (8.6 % sigma), and S21 at 6 GHz 11.96 to 13.52 dB at slow_hot (as recorded in design
review R20, not run again here). Cause: the kit draws each npn13G2 instance's emitter area with 10 % sigma
whatever its Nx, and the stage's current followed one Nx=1 replica while the core's Q1 was one instance.
Fix: every HBT of the mains, the core and the replica as its own Nx=1 instance, thirty mains a side, the
core 8:64, and a replica of seven units at the mains' density fed by 147 mirror units (1.47 mA). Result:
[extracted run] gain bench, 30 samples: gm_eff sigma 2.74 % at tt and 2.15 % at slow_hot; band bench, 10
samples at slow_hot: least S21 at code 15 from 11.08 to 11.22 dB (doc/bias.md).

**Ripple at slow_hot after the bias rebuild.** [extracted run] trimmed bench at slow_hot with the
rebuilt bias and mains: code 15, ripple 2.08 dB against the 2 dB row, least S21 11.16 dB, S11 -9.82 dB,
NF 5.47 dB. Before the rebuild the same bench gave 1.91 dB and 11.08 dB. The greatest S21 over the band
rose from 12.99 dB (least plus ripple) to 13.24 dB, and the least, at 10 GHz, only from 11.08 to 11.16 dB.
The stage's current is 6.28 mA a side at tt (operating point of the power bench's circuit), as before.
Cause: thirty Nx=1 instances carry more extrinsic capacitance than three Nx=10 ones, so the stage itself
droops more toward 10 GHz (the code-0 tilt at slow_hot grew from -3.07 to -3.30 dB, [hand run]). The same
hand run with fifteen Nx=2 a side gained only 0.04 dB of ripple, so the mains stay unit emitters. Fix: the
NCAP margin work in the next note. Result: [extracted run] trimmed bench at slow_hot, ripple 1.43 dB.

**Detector reading too small.** [sign-off runs, detector and detector_law benches] The first cut moved the
reading by 2.3 to 2.6 mV at tt. Cause: a buffer gain near 9, not the 17 intended, with moderate-inversion
pMOS at a 0.3 V load drop. Fix: a third stage whose loads carry no DC, and the tap ratio raised to 0.21. The
weakest tone now reads 11.9 mV (slow_hot, 10 GHz, code 0).

**Detector settling slow.** The first cut's reading still drifted 2 % between 5 and 10 ns. Cause: the
emitter drags the tap node through Cbe, and the 50 kohm tap return restored it with a 2.6 ns time constant.
Fix: 10 kohm returns.

**Detector buffer compressed with offset.** A chain of resistively loaded pairs lost 30 % of its gain at 0.4
V of output offset, which bent the law by 0.3 dB at fast_cold with 4 mV of injected offset. Cause: each
stage's linear swing is bounded by its own load drop. Fix: the output stage's resistive common-mode
feedback, which takes the DC out of the load resistors.

**Detector law bench, operating point at slow_cold.** With abstol = 1e-15 the law bench's operating point
failed gmin and source stepping at slow_cold and fell back to a transient operating point that had not
finished after 10 minutes. Fix: abstol = 1e-13, with which the operating point converges directly. The bench
was not run again at slow_cold after this change.

**Noise figure far over budget.** [sign-off run] trimmed bench: nf_avg_db 7.43 dB at tt (code 9),
9.17 dB at slow_hot, against the 6.0 dB row and the plan's 4.8 dB. A one-off .noise run at code 9, 6 GHz,
tt (the trimmed bench's noise deck with each device's contribution printed; not kept as a bench) put about
80 % of the output noise in the amplifier and, of that, 64 % in the NCAP cell (a cross-coupling rppd alone
19 %, the tail nMOS and the pair's HBTs and base-bias rppd most of the rest), 25 % in the stage and 11 % in
the balun's series R. Cause: the pair's collectors inject their noise straight into P+ and S+ through
C_ac, and the 540 ohm damping resistors (the fix for the oscillation above) add theirs at the bases.
Fix: no resistor at the bases, a coil from each emitter to the tail (the tail's noise stays off the emitters), the
damper across the collectors, and a smaller cell at less current (doc/ncap.md). Result: [sign-off run] trimmed
bench, NF 4.32 dB at tt and 5.52 dB at slow_hot.

**Ripple at slow_hot with the extracted cell.** [extracted run] trimmed bench at slow_hot, with the cell
drawn and its DAC reference at 50 uA: ripple 2.14 dB against the 2 dB row (1.88 dB on the schematic), S11
-9.09 dB. Cause: the drawn cell's wiring loads the NCAP's inner nodes (about 20 fF on each collector, most
of it C_ac's Metal5 plate, 9 fF on each base, 8 fF on each emitter), so the cell's reach at code 15 falls,
and slow_hot is where the trim is already at code 15. Attempts, each the trimmed bench at slow_hot with a
variant of the netlist or of one block:
1. Wiring taken out of the extracted netlist, to size the layout's share: the collectors' capacitance to
   ground removed gave 2.04 dB, the bases' 2.07 dB, the emitters' 2.15 dB. Turning C_ac over (its Metal5
   plate on P+ and S+, 4.6 fF moved off each collector) gave 1.907 against 1.912 dB at the final current.
   The layout alone cannot recover the row.
2. A larger feedback coil in the stage (2.6 and 2.9 nH for 2.3 nH) raises the stage toward 10 GHz at every
   corner: ripple 1.98 and 1.84 dB at slow_hot, but S11 at fast_cold went to -8.07 and -7.73 dB. Not kept.
3. A larger load coil (6 nH for 5 nH): ripple 2.18 dB. Not kept.
4. More DAC current, every unit scaled: 1.1, 1.3, 1.6 and 2.0 times gave 2.08, 1.99, 1.94 and 1.89 dB,
   with K at fast_cold 1.19 up to 1.6 times and 1.12 at 2.0 times. With 1.2 times and the 2.45 nH feedback
   coil: 1.95 dB and S11 -8.43 dB at fast_cold.
Fix: the bias block's i_dac output from 5 to 9 mirror units (90 uA), which scales the whole DAC by 1.8
without touching the drawn cell, so the pair runs at 0.18 to 3.6 mA at tt. Result: [extracted run]
ripple 1.91 dB at slow_hot, S11 -9.91 dB there, K 1.18 at fast_cold over every code (least μ 1.10); the
other corners in the README. The cost is margin on the schematic: with the cell as schematic at 90 uA the
least K at fast_cold is 1.017 at 26.4 GHz, a mode of the pair above the band ([sign-off run] with a copy
of the configuration that has no layout key for ncap_core), which the extracted wiring's capacitance
lifts to 1.18. The extraction holds capacitance only, no wire resistance or inductance.

**Extracted DAC, simulation time.** [extracted run] Magic extracts the DAC finger by finger (198 devices
with the dummies), and the trimmed bench took 7.5 minutes at tt against 2.0 minutes with the schematic
DAC. The parallel fingers are now merged into one device per group before simulation
(layout/merge_fingers.py, doc/layout.md), which gave the same figures to 0.001 dB in 2.3 minutes.

**Ripple at slow_hot with the drawn stage.** [extracted run] `signoff run signoff/ulu_span.toml --only
spec` with both cells extracted, first stage layout, 2.5 nH feedback coils: ripple 2.40 dB and least S21
10.49 dB at slow_hot (code 15), held ripple 2.40 dB, and the least S21 of ten mismatch samples at slow_hot
10.33 dB against the project row's 10.5 dB. With the stage as schematic the same corner gave 1.43 and
11.64 dB. Cause: the stage's extraction holds 105 fF at each base and 86 fF at each collector (p-n
coupling counted twice), against the 15 fF and 20 fF the top level had estimated, and both pull 10 GHz
down. A hand deck of the whole amplifier (.sp over the band at every code, each corner, both cells
extracted) split the cost at slow_hot, code 15: 85 fF more at each base alone took 0.38 dB off 10 GHz and
65 fF more at each collector alone 0.42 dB; removing the p-n coupling of the extraction gave back 0.37 dB,
and halving its ground terms 0.19 dB. Attempts, ripple at slow_hot code 15 from that deck (2.40 dB at the
start):
- load coils 4.5 and 4 nH: 2.39 and 2.36 dB, so the collectors' resonance is not what droops;
- feedback coils 3 nH (srf 23 GHz for the larger spiral): 2.15 dB, fast_cold trims at code 2 and K stays
  1.24 there. At 3.5 nH 2.10 dB, but fast_cold trims at code 1, the window's edge;
- C_E 110 and 120 fF: 2.29 and 2.18 dB, but K at fast_cold, code 15, falls to 1.15 and 0.47. Not kept;
- damper capacitor 60 fF: 2.27 dB, K at fast_cold, code 15, 1.16 (1.09 with 3 nH coils, under the 1.1
  budget). Not kept;
- input coil 0.5 nH: 2.48 dB; with 3 nH feedback coils, input coil 0.2 nH or C_in 1.9 pF: 2.21 and 2.22
  dB. Not kept;
- the stage redrawn for less capacitance at its bases and collectors (the third layout note below), with 3 nH coils: 1.94
  dB, fast_cold at code 2. With 3.25 nH coils (srf 22 GHz) 1.85 dB and fast_cold at code 1; with 3.5 nH
  1.78 dB, but fast_cold at code 0, outside the window. Kept: the redrawn stage and 3.25 nH. The stage's
  replica current 5 % higher (154 mirror units) gave 1.87 dB and 0.17 dB more least S21 at 21.9 mW
  against the 22 mW budget, so it was not kept.

The ripple at slow_hot stays over the plan's 1.5 dB budget and inside the 2 dB row. The cause is the
spread of the tilt at code 0 over the corners (from -0.3 dB at fast_cold to -3.1 dB at slow_hot with
the final blocks, hand deck) against a trim range of about 1.55 dB. Every lever above moves the corners
together, and C_E, the one that widens the range, is held by K at fast_cold (doc/ncap.md).

**Gain stage layout, coupling from base to collector.** From `signoff extract signoff/lna_stage.toml
lna_stage` on the first cut of layout/lna_stage.py, whose TopMetal1 tracks put each base track beside its
own collector track twice and beside the other side's once. Magic gave 16.4 fF from inp to outp and
6.2 fF from inp to outn. The stage's gain multiplies the first at the base, and in differential operation
the second cancels part of it. Fix: the base tracks reordered so that each has one neighbour from its own
collectors and two from the other side's, and the tracks narrowed from 2.1 to 1.64 um. Result: 9.3 fF to
each, inp to inn 28.1 to 24.0 fF and outp to outn 26.3 to 23.1 fF.

**Gain stage layout, base jumpers.** After that fix the base tracks still crossed the collector trunk on
Metal5 jumpers 0.62 um wide and 11 um long, about 1.8 ohm each at the kit's 0.103 ohm/sq, in series with
the bases of ten units whose own base resistance is about 11 ohm (rbx and rbi of npn13G2 at Nx=1, from the
model card). Fix: the base trunk moved inside the collector trunk, so the bases reach it on TopMetal1
alone, and the collectors cross it on 1.64 um Metal5 jumpers with three TopVia1 at each end, in series
with the load. Result: inp to outp 10.9 fF against 9.3 fF to outn (the jumpers pass under the base trunk),
and 391.3 fF of wiring in the whole cell.

**Gain stage layout, wiring capacitance at slow_hot.** The first layout's wiring at the bases and
collectors cost the whole amplifier about 1 dB of S21 at 10 GHz at slow_hot, and the ripple row failed
there. Magic gave inp to inn 24.4 fF and outp to outn 22.8 fF, each counted twice per side in differential
operation. Cause: in half the columns the two rows of a channel send their risers to the far tracks, and
those two risers, one of each side, ran 0.4 um apart across the channel. Widening the channels by 4 um
alone took inp to inn only to 17.1 fF, while keeping the rows uncomplemented (no passing risers, no common
centroid, a test only) took it to 8.4 fF. Fix: the rows 2 um farther apart (9.56 um), the long risers jogged
at the pin to a quarter of the column pitch, the emitter buses on Metal2 alone, the collector trunk 2.1 um
and the base trunk 1.64 um wide. Result: `make netlist` and `signoff run signoff/lna_stage.toml --only`
drc, lvs, pex and faults, all passing. inp to inn 12.7 fF, outp to outn 10.9 fF, inp to outp 9.2 fF against
8.9 fF to outn, and to gnd 61.4 fF at inp and 47.1 fF at outp (55.5 and 40.2 fF before), so a side's
differential load falls from 104 to 87 fF at the bases and from 86 to 69 fF at the collectors. The cell is
14 um taller (172 by 108 um). With it and 3.25 nH feedback coils the ripple at slow_hot is 1.85 dB in the
CI run (README).

**Wake-up of the bias line (three attempts, goal open).** The power-down mode asks the amplifier to come
within 0.5 dB of its final gain within 100 ns of EN rising, with a goal of 30 ns (design review R21). The
first cut's gate line pg carried 93 pF of mirror gates from a 10 uA core (doc/bias.md): microseconds.
Each attempt below is the wake bench (`signoff sim signoff/ulu_span.toml wake --corner C`, both cells
extracted; tt, slow_cold, slow_hot, fast_cold), on the committed blocks or on a copy with the variant.
1. Half-micron mirror units (5.7 pF on pg), a 150 uA core, the core kick and a DAC kick released by a
   sense of three tenths of a unit: 52.7, 67.0, 51.2 and 58.5 ns. The output stayed 31 dB down for 25 ns
   while Q2 alone slewed pg, and the sense node rose slowly behind the 80 um pull-down's gate capacitance,
   so the kicks ran on after pg had arrived.
2. A gate-line boost (thirty-two grounded-emitter HBTs on nb, switched off with the kicks), a stage kick
   into the replica line, and a sense of one whole unit, which trips within a few percent of the running
   current: 37.5, 46.3, 35.8 and 45.5 ns.
3. A stronger DAC kick (w 3 um instead of 1 um): 37.3, 46.3, 35.7 and 45.3 ns, no change. What is left is
   the stage's bases settling through their 2 kohm resistors (doc/bias.md), not the NCAP's reference line.
Kept: attempt 3 with the boost drawn as four Nx=8 instances; the CI run's figures are in the README. The
goal is missed at every corner. What would reach it lies in the drawn stage: a smaller base resistance
(2 kohm is set by its noise, 3 % of the source's noise current) or a switch across it during the kick.

**Gate-line kick that overshot.** [hand run, bias block alone with the stage's replica and mains as loads,
tt, 40 uA core] An nMOS pulling pg to ground until the start-up's sense node rose brought i_lna to 95 %
within 15 ns, but the sense rose late and i_lna reached 9 mA (six times its value) before the diode pulled
pg back, so it stayed within 5 % only after 71 ns (100 ns without the kick). Cause: a pull-down with no limit of its own,
released by a slow sense. Fix: the boost is a set of HBTs on nb, whose current follows the core's kick,
and the sense trips at a few percent of the running current.

**Start-up sense node left uncleared.** [wake bench on a copy without MSC, tt] With only its weak
pull-down, the sense node still read 'running' 20 ns after EN fell, so the kicks stayed off on EN rising and
the bias waited for the pull-down: the wake after 20 ns low took 67.7 ns against 36.7 ns from a long sleep.
The 100 ns wake row does not catch this, so the project's row wake_sleep_spread holds the short-sleep wake
to within 5 ns of the long-sleep one, and the clear left out is the configuration's circuit fault.

## Benches

**trimmed bench timed out in a full run.** [CI run on a clean clone] With the bias built from unit
instances (72 HBTs in the core, 67 in the stage) every transistor-level run takes about twice as long,
and with every bench of `signoff run` sharing 8 cores the trimmed bench at slow_hot had not finished
after its 20 minutes, so s21_min, ripple, s11 and nf had no value there and the spec check failed. Fix:
the command benches and the detector get 60 minutes (signoff/ulu_span.toml). The whole run then takes
longer than the 30 minutes that CI aims at (README).

**CI time over 30 minutes.** [CI runs on a clean clone] make test took 2643 s with the NCAP cell
drawn, and the drawn stage adds its extraction to every run. A code of the trimmed bench (one .ac, a tone-off
transient and two tone transients of 10 ns) took 59 s alone at tt, 2 s of it the .ac and the tone-off
reading, so the tone transients and their device evaluation set the time. Attempts:
- KLU in place of ngspice's sparse solver (`.options klu`): 57 s against 60 s for that code, the same
  tone readings to 1e-5, so the time is in the device models and not in the matrix. KLU was later taken
  for every run for another reason (next note).
- A 2 ps step for the tone transients: 32 s, and the trimmed bench at tt kept its code (9 on the design
  of that time), but the known RLC of tests/test_timestep.py then errs 0.023 dB against its 0.02 dB gate
  (design review R6). Not used.
- A 1.5 ps step (0.013 dB on that RLC, inside the gate): 39 s for the code, with its 4 and 10 GHz
  readings 0.07 % and 0.15 % below a 1 ps run. Kept for the trimmed,
  held and detector benches and the model's detector and two-tone runs. The spec check of the whole
  amplifier took 1603 s with both cells extracted (1969 s before with only the NCAP cell).
The result of the whole run is in the README. What is left is the count of transistor runs: eight full
trims (trimmed and held at four corners), the model's two-tone runs at four corners, and the fault that
reruns the model at every corner.
The power-down mode added three benches and a fault that reruns the wake bench at every corner. Its wake
bench first ran 625 ns of tone transient at a 4 ps step (7 min 19 s at tt alone); an 8 ps step gave the
same wake time at tt (52.667 ns both ways, each period's fit still has 21 points) in 5 min 32 s, and the
EN windows were cut to 120 ns each (445 ns in all, still longer than the 100 ns row, so a miss prints a
failing time), and the overdrive's runs to 60 ns after the burst, the two run at once. With them make test
took 2749 s on a clean clone (spec check 2009 s, faults 624 s), against 2067 s before the mode.

**trimmed bench at slow_hot, one code too slow.** [CI run on a clean clone] With the redrawn stage
and 3.25 nH feedback coils the trimmed bench at slow_hot stopped on the 20-minute time-out of one ngspice
run, code 7, while the other fifteen codes took about 3 minutes each. The run had the same time points
and Newton iterations as code 6 (2339 iterations for 1.5 ns) but spent 47 s on them against 2.8 s, so
Sparse 1.3, ngspice's default solver here, was reordering its matrix at every step at that operating
point. Fix: KLU for every run ([spice] options of the three configurations), which took 2.8 s for the same
1.5 ns and gives the same readings to 1e-5. The noise decks keep `.options sparse`, because KLU breaks
.noise (checked in the logs: "Using SPARSE 1.3" in every noise run).

**gain bench, gm_eff.** Altering the load resistor to 1 mohm to read the short-circuit current leaves
its 10 nF DC block in the branch (2.7 ohm at 6 GHz), so a current taken across the whole branch is
wrong; gm_eff is read from the drop across the resistor alone, V(OUTP) - V(oblk).

**detector bench, results across analyses.** A meas result lives in the plot of its own analysis, so an
expression that joins the .ac and the three transients' results failed in ngspice. The values are
copied into control variables (`let tmp = ...`, `set v = "$&tmp"`) and the errors formed from those.

**res_noise bench, reading the noise.** A one-point .noise gives scalars, not vectors, and after
`noise` the current plot is the integrated one: the bench sweeps two points and returns to the spectrum
plot (`setplot previous`) before reading onoise_spectrum. Result: rppd, rsil and rhigh each give the
noise of an ideal resistor of the same value within 0.01 % (res_noise bench, tt), so the kit's poly
resistors are not silent in .noise.

**Detector law deck, solver tolerance.** benches/detector_law.sp (the detector block alone, schematic,
typical models, driven at known amplitudes; hand runs of that deck) read 10 GHz 0.22 dB above 4 GHz at equal amplitude with reltol = 1e-4 and a 1 ps step;
the gap shrank with the step (0.06 dB at 0.25 ps) and went away at reltol = 1e-5 (within 0.006 dB of
1e-6). Cause: the solver's relative tolerance against a reading that is a small rise on a large DC level.
Fix: that deck runs at reltol = 1e-5. The whole-circuit detector bench was run once by hand at tt with
reltol = 1e-5: err_code0 0.0036 dB and err_code15 0.0071 dB, against 0.0019 and 0.0088 dB at the sign-off
configuration's 1e-4, so its figures move by 0.002 dB, not 0.2 dB.

**trimmed bench, the source resistor at 290 K.** ngspice 45 gives a resistor with temp = T the thermal
noise of T + TNOM (temp = 16.85 read 317 K with TNOM at 27 C), so temp= cannot hold the 50 ohm source at
T0. The bench's source resistor is noiseless and model/rf_figures.py adds 4 k T0 50 ohm to the
input-referred density, which is the specification's F; tests/test_rf_figures.py checks it against a
resistor at 85 C in ngspice.

**stability bench, mismatch samples.** Three of ten mismatch samples stopped on a "singular matrix"
warning at the NCAP's cross-coupling node, on the way to an operating point that gmin stepping then
reached. The log reader (model/spice.py) took the warning as a failed run; it now fails a run on an
iteration limit, a failed solution, an abort or an error, not on that warning
(tests/test_spice_log.py). All ten samples then ran: least K 1.118.

**Hand runs against sign-off runs.** `make run` first read D10 - D4 about 0.09 dB higher at each code than
the sign-off run of the trimmed bench (code 8: -0.050 against -0.142 dB), and so a different detector
reading, though the same code (9). Cause: hand runs took ngspice's default reltol (1e-3), sign-off runs the
configuration's 1e-4. Fix: model/spice.py gives hand runs the configuration's reltol = 1e-4; `make run`
now prints the sign-off run's figures at tt to the last digit.

**noise_split bench, device groups.** The bench's first sign-off run stopped on "device rd0 is in no
group". Cause: ngspice names the fixture's top-level resistors bare (rd0, rtst), while the group pattern
expected a prefix. Fix: the fixture group takes a bare name starting with r, and tests/test_noise_split.py
checks each group against the names that ngspice writes for the whole amplifier.

## Model

**IIP3 from single-pass block runs.** The model's first third-order path drove the stage and the NCAP cell
alone with the linear solution's port voltages at two tones (6.0 and 6.1 GHz) and injected the currents
they drew at 5.9 and 6.2 GHz back into the linear network. It gave +4.8 dBm at tt, code 15 [hand run,
schematic], where the whole amplifier on transistors gives -1.5 dBm (two tones at -25 and -19 dBm,
third-order slope 3.02). Cause: the ideal drives short every port at f2 - f1 and 2 f, so the
second-order voltages that the circuit develops there never mix back into the third-order products. In
the solution that holds them, the product grows 12 dB between the first and second pass. Fix: the model
solves V = Z (J - I_nl(V)) at the tones, their second-order terms and the two products, repeating the
block runs from the linear solution (three passes). IIP3 at tt is then -1.24 dBm on the schematic against
-1.53 dBm on transistors [hand run], and the last pass moves the product by 0.17 dB. The bench fails if
the product's slope between the two levels leaves 3 +- 0.5 dB/dB or the last pass moves it more than
0.5 dB.

**Compression on the model.** The same solution with one tone does not compress as the transistors do:
at tt, 6 GHz, code 15, the model's gain falls 0.07 dB at -12 dBm, the transistors' 0.53 dB
[hand run, schematic]. Cause: each drive reaches its port through 10 nF, which holds the port's DC for
microseconds, so the DC shift that a strong tone causes at the stage's inputs is held off in the block
run. A DC path between INP and INN (the secondary winding's, as a 10 uH coil in the run) did not change
it (0.07 dB). At 0 dBm the stage's block run stopped on a time step too small (model records, tt).
Not fixed: the model gives no P1dB, and the records take it from the transistors over the band
(doc/model_records.md).

**Detector on the model.** Driven alone by ideal sources, the detector's block run gave a detector error
of 0.08 dB at tt where the detector bench on the whole amplifier gives 0.01 to 0.02 dB. Keeping the
output's common mode in the drive did not change it (0.078 dB at code 0). Cause: at reltol 1e-4 the
detector alone reads with a bias that grows with the tone's frequency, as the detector law bench found.
Fix: the model's detector runs at reltol 1e-5; the error is then 0.011 dB at code 0 and 0.004 dB at
code 15 [hand run, schematic].

## Faults

**Cross-coupling capacitor returned to its own transistor.** The plan aimed this slip (xcx2 from c2 to
b2 instead of b1, drawn the same way) at the stability bench. It cannot fail there: with both 0.5 pF
capacitors on b2 the pair's loop is broken, so K rises (tt 1.191 to 1.208, fast_cold 1.192 to 1.218)
and the kick still decays (0.0088 at fast_cold); S21 at 6 GHz at code 8 loses only 0.6 to 0.9 dB and
stays above 10 dB [extracted run, patched copy]. The NCAP then gives no negative capacitance at any
code, so the trim no longer lifts S21 at 10 GHz: trim_gain_10g falls from 1.33 to 0.11 dB at tt, and
s21_min (9.67 dB), ripple (4.15 dB) and s11 (-5.02 dB) fail there too. The fault is aimed at
trim_gain_10g, which reruns one trimmed run at tt. The slip on the other side (xcx1 from c1 to b1) fails
the same rows.
