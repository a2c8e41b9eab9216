# Layout

Two blocks are drawn from the kit's PCells: the NCAP cell with its DAC (ncap_core) and the gain stage
(lna_stage). Each is placed and wired by hand in a short script, `make gds` writes both GDS files, and
`make netlist` extracts both (capacitance only). Every bench of the whole amplifier simulates the two
extracted cells, and each cell's own configuration (signoff/ncap_core.toml, signoff/lna_stage.toml) checks
it with the other cell extracted too. The coils of both cells sit in the top level, because the kit has no
inductor model, so each cell gives a port at every coil end. The transformer, the bias block and the
detector are not drawn; the top level keeps estimated wire loads for the tracks between blocks.

Moving the stage's four coils from blocks/lna_stage.sp to the top level changed no figure. With the stage
as schematic, `signoff sim signoff/ulu_span.toml gain` gave 13.970 dB at tt and 13.028 dB at slow_hot
before and after the move, and the model bench at tt gave the same NCAP lift (0.901 dB), IIP3 (-1.465
dBm) and model error (9e-5 dB) both ways.

## NCAP cell

The NCAP cell with its DAC (ncap_core) is drawn from the kit's PCells by layout/ncap_core.py, which places
and routes every device by hand and writes build/gds/ncap_core.gds. The DAC is its own sub-cell, drawn by
layout/ncap_dac.py and placed by the same script. The cell is 132 um wide and 181 um tall. The coils stay
outside it, in the top level.

![ncap_core layout](ncap_core_layout.png)

The picture comes from `make picture` (layout/picture.py on the built GDS, the kit's layer colours).

### Floor plan

The pair sits 16 um either side of the cell's vertical axis, with its emitters 20 um above the DAC.
Everything of the x side is mirrored onto the y side: the transistors, C_ac, R_par, R_B and every wire
of c, b and e. Each capacitor between the halves sits on the axis instead, with
its top plate (TopMetal1) reaching one side and its bottom plate (Metal5) the other, so no wire crosses the
axis. The cross-coupling capacitors stack above the pair (c1 to b2 below, c2 to b1 above). C_E is drawn
as two anti-parallel halves, so e1 and e2 each see one top plate and one bottom plate. blocks/ncap_core.sp
holds the same halves. The cell once held a damper across the collectors (two 40 ohm rsil and two 25 fF
halves above the cross-coupling capacitors); it was taken out with the schematic's, and its place is
empty, so the cell keeps its outline.

The collectors run up to the coil ports on the top edge in 3 um TopMetal1 straps, through via stacks of
twelve cuts a level. The emitters leave on 2.8 um of Metal2 to ports on the side edges. At code 15 each
side carries 1.8 mA at tt. These widths were sized by hand for that current; no tool checks current
density here. The bases are wired in Metal1 under the pair and in Metal5 up to the
cross-coupling capacitors; b2's Metal5 line runs as high as b1's, so the two bases carry equal wire.

The DAC (53.5 um by 79.5 um) sits under the pair, centred on the axis. Its 162 unit fingers (4 um by
1 um) are dual-finger cells in a 9 by 9 common-centroid array with a dummy cell at each end of every row.
Pairs of cells symmetric about the centre are dealt to the groups from the centre outward, so every group
(reference, offset, d0 to d3) has its centroid at the array's centre. The 4 pF tail capacitor lies over
the array, its Metal5 plate on gnd shielding the array from the t plate above it. The bit switches and
inverters sit under the array, with the 20 um reference capacitor beside them.

Substrate ties are a ptap ring and a tap rail under every row in the DAC, and a row of ptap cells on the
core's gnd rail 14 um below the pair.

### Ports

| port | layer | place |
|---|---|---|
| x, y | TopMetal1 | side edges, y = 75 um |
| c1, c2 | TopMetal1 | top edge, x = -16 and 16 um |
| e1, e2 | Metal2 | side edges, y = 20 um |
| t | TopMetal1 | top of the DAC, under the pair |
| vdd | Metal3 | rail along the top, straps down both sides |
| gnd | Metal1 | rail under the pair, joined to the DAC's ring |
| ibias, d0 to d3 | Metal3 | bottom edge |

Coordinates are from the cell's centre line; the cell spans x = -66 to 66 um and y = -84 to 97 um.

### Wiring capacitance

Magic's extraction (build/netlist/ncap_core.spice) at the pair's collectors and bases, against an estimate
from the drawn metal with the technology LEF's values (as for the stage, below). For c1 the estimate
takes the 3 um TopMetal1 strap (72 um), the Metal1 under the via stack, the Metal5 line to C_ac's bottom
plate and R_par's Metal1 line. It leaves out the via stacks, the fringe of the capacitor plates and the
lateral coupling, which make up the other half.

| net | extracted, x side and y side (fF) | of which to gnd (fF) | estimate, area and edge (fF) |
|---|---|---|---|
| c1, c2 | 27.2, 27.1 | 19.6, 19.9 | 13 |
| b1, b2 | 13.3, 13.3 | 9.4, 9.3 | 6 |
| e1, e2 | 13.2, 13.2 | 9.3, 9.4 | not estimated |
| x, y | 5.8, 5.8 | 3.8, 3.8 | not estimated |


### Checks

`signoff run signoff/ncap_core.toml` runs the kit's KLayout DRC deck, LVS (Magic's extraction against
blocks/ncap_core.sp in netgen), the extraction of wiring capacitance and the gain bench with the extracted
cell in the whole amplifier at the four corners, the stage there extracted too. It also runs DRC and LVS on
the stage, which it lists as a cell for that reason, as signoff/lna_stage.toml does on the NCAP cell. layout/rules.py measures LU.b and the spacing beside wide
lines on the same GDS (`make rules`), and a planted fault (tests/faults/ncap_ce_open.patch, one C_E half
with its top plate left open) must fail LVS.

The DAC array is extracted finger by finger, 198 devices with the dummies. layout/merge_fingers.py merges
parallel fingers of equal nets and length into one device (widths, junction areas and perimeters added)
and drops the dummies, which have drain, gate and source on gnd. The whole amplifier's benches simulate
that netlist (`make netlist`), because the finger-by-finger netlist made the trimmed bench 3.3 times slower
for the same figures (13.205 dB least S21 and 0.917 dB ripple both ways, from `signoff sim
signoff/ulu_span.toml trimmed --corner tt` on the extracted cell with the earlier 50 uA DAC reference).
The sign-off tool checks that netlist against the schematic, and its capacitors are Magic's, unchanged.

Results on the committed layout: `signoff run signoff/ncap_core.toml` passes (README). `make rules`
prints a least margin of 17.05 um for LU.b (the worst N+ area lies 2.95 um from a tie), 0.03 um for M1.e,
0.01 um for M2.e, 0.06 um for M3.e and 0.00 um for M5.f (a space exactly at the limit, which the rule
allows, in the DAC's Metal5 ground straps), and finds no wide line to judge on Metal4 or TopMetal2.

What layout/rules.py leaves out: 45-degree shapes, corner-to-corner spacing (it measures between parallel
edges), runs summed along a jogged neighbour, and every other rule of the kit.

## Gain stage

The gain stage (lna_stage) is drawn from the kit's PCells by layout/lna_stage.py, which places and wires
every device by hand and writes build/gds/lna_stage.gds. The cell is 172 um wide and 108 um tall, from
x = -86 to 86 um about its vertical axis and from y = -41 to 67 um. The four coils stay in the top level,
and the cell gives a port at each coil end.

![lna_stage layout](lna_stage_layout.png)

The picture comes from `make picture` (layout/picture.py on the built GDS, the kit's layer colours).

### Floor plan

The sixty main HBTs (npn13G2, Nx=1) stand in six rows of ten at a pitch of 6.6 um, with a substrate tie
column on the axis. The rows are 9.56 um apart, the lowest at y = 2 um. Each row deals its units to the two sides as ABBA ABBA AB and the next row takes the
complement, so both sides have their centroid at the centre of the array and the units of one side are the
mirror image of the other's. The rows are flipped in pairs, so a channel between two rows holds either
their collectors or their bases.

Each channel holds two TopMetal1 tracks 1.64 um wide, one for each side, at its edges 1.9 um from the
rows, so the two are 4.1 um apart. Every unit reaches its own track through a Metal1 riser and a via
stack. A riser to the near track is offset by 0.55 um from the unit's centre. Where a column's units go to
the far tracks, the two risers belong to opposite sides and pass each other, so both jog at the pin to
1.65 um either way (a quarter of the column pitch) and run 2.6 um apart. Every track runs across
the whole array, so the two sides have equal track lengths and each side has as many short risers as long
ones. The track order gives each base track one neighbour from its own collectors and two from the other
side's, so the coupling from base to collector largely cancels in differential operation.

The p side's collector tracks join a 3 um TopMetal1 trunk at the left of the array, which runs up to the
outp port on the top edge. The base tracks join a 1.64 um trunk inside it, which runs down to the inp
port on the bottom edge. The collector tracks cross the base trunk on Metal5 jumpers 1.64 um wide with
three TopVia1 at the track end and two at the trunk, so no jumper resistance is in series with a base. The
collector trunk is 2.1 um wide, the least that holds those two cuts. The n side is the mirror image.

The emitters of a row share a Metal2 bus, joined at both ends to gnd straps of Metal2 and Metal3 3 um
wide. The bus has no Metal3, to keep gnd metal away from the tracks above it. The straps run over tie columns down to the bottom edge. Because the sides alternate
along every row, the signal currents of the two sides close locally in the bus.

The replica's seven units form a row under the array, centred on the axis, with their collector line
(ibias) above and their base line (br) below. Under the replica lie the gnd rail with its tie, xcb on the
axis with its bottom plate tied to the rail, and xrbr beside it. xrbp and xrbn sit at the foot of their
base trunks and take ibias from a Metal4 line under xcb.

On each side the DC-block capacitor (xcfp, 35.4 um square) lies outside the trunks. Its bottom plate joins
the base trunk on Metal5 below the foot of the collector trunk, and its top plate reaches the fbqp port on
the side edge. RF (xrfp) sits in the upper corner between a TopMetal1 branch of the collector trunk and the
fbp port. The load resistor (xrlp, 20 um wide) lies above the array, between the vdd bus (Metal2 to
Metal4) and a TopMetal1 plate that is the lp port.

The substrate ties (ptap1) are a column on the axis, a column under each gnd strap, a rail under the
replica, a column at each outer edge and one between each DC-block capacitor and its trunks. Every
device lies within 16.5 um of a tie at its farthest point.

### Currents

The widths follow the kit's DC current densities (technology LEF sg13g2_tech.lef): 1 mA/um for Metal1,
2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 0.4 mA a cut for Via1 to Via4 and 1.4 mA a cut for
TopVia1. No tool checks current density here.

| path | current | drawn | limit |
|---|---|---|---|
| unit collector riser | 0.21 mA | Metal1 0.7 um, 4 cuts a level, 1 TopVia1 | 0.7 mA |
| collector track | 2.1 mA | TopMetal1 1.64 um | 25 mA |
| collector jumper | 2.1 mA | Metal5 1.64 um, 3 TopVia1 at the track | 3.3 mA |
| collector jumper at the trunk | 2.1 mA | 2 TopVia1 | 2.8 mA |
| collector trunk | 6.3 mA | TopMetal1 2.1 um | 31 mA |
| emitter bus of a row | 2.1 mA, fed from both ends | Metal2 1.57 um | 3.1 mA |
| gnd strap | about 7 mA | Metal2 and Metal3 3 um | 12 mA |
| load resistor ends | 6.5 mA | 48 Via1 cuts each | 19 mA |
| vdd bus, each half | 6.5 mA | Metal2 to Metal4 1.8 um | 10.8 mA |

### Ports

| port | layer | place |
|---|---|---|
| outp, outn | TopMetal1 | top edge, x = -44.5 and 44.5 um (load coils) |
| lp, ln | TopMetal1 | top edge, x = -30 to -10 um and 10 to 30 um (load coils) |
| vdd | Metal3 | top edge, x = 0 |
| fbp, fbn | TopMetal1 | side edges, y = 51.0 to 52.9 um (feedback coils) |
| fbqp, fbqn | TopMetal1 | side edges, y = 26.3 to 29.3 um (feedback coils) |
| inp, inn | TopMetal1 | bottom edge, x = -38.5 and 38.5 um |
| ibias | TopMetal1 | bottom edge, x = 0 |
| gnd | Metal2 | bottom edge, both straps (x = -35.1 and 35.1 um), labelled on the left |

### Checks

`signoff run signoff/lna_stage.toml` runs the kit's KLayout DRC decks, LVS (Magic's extraction against
blocks/lna_stage.sp in netgen), the extraction of wiring capacitance and the gain bench with the extracted
stage in the whole amplifier at the four corners. layout/rules.py measures LU.b and the spacing beside wide
lines (`make rules`), and a planted fault (tests/faults/lna_stage_rf_open.patch, xrfp with its fbp end left
open) must fail LVS.

Results on the committed layout, from `signoff run signoff/lna_stage.toml --only` with drc, lvs, pex and
faults in turn: no DRC violation in either deck, LVS clean, extraction passed with 390.1 fF of wiring, and
the fault caught by LVS. `make rules` prints a least LU.b margin of 17.90 um (an HBT's collector contact
2.1 um from the HBT's own substrate ring) and finds no wide line with a neighbour to judge on any metal,
and `pytest tests/test_layout_rules.py` passes. In the CI run on a clean clone `signoff run
signoff/lna_stage.toml` ends SIGNOFF PASS: 77 devices and 13 ports matched, and function_extracted (S21 at
6 GHz, code 8, both cells extracted) is 14.17, 13.77, 13.09 and 14.96 dB at tt, slow_cold, slow_hot and
fast_cold against 10 dB; with the power-down mode's bias (CI run of commit a1f7a2a) 14.12, 13.57, 13.00 and
14.94 dB.

The stage's extraction holds far more than the top level had estimated for the stage's wiring (15 fF at
each base, 20 fF at each collector). That cost 10 GHz at the slow corners, and the ripple row at slow_hot
failed with the first layout (doc/design-notes.md). The top level keeps 10 fF at each base and collector
for the tracks between the cells.

### Wiring capacitance

Magic's extraction (build/netlist/lna_stage.spice from `make netlist`, capacitance only) against an
estimate from the drawn metal of outp and inp. The estimate takes each layer's area and perimeter, leaving
out the capacitor plates, the via pads and the HBTs' own pins, with the technology LEF's values to
substrate: 0.0349, 0.0181, 0.0120, 0.0089, 0.0071 and 0.0056 fF/um2 for Metal1 to TopMetal1, and 0.032,
0.045, 0.045, 0.045, 0.044 and 0.051 fF/um of edge. For outp this is 543 um2 of TopMetal1 (three tracks
of 66.9 by 1.64 um, the trunk of 63.9 by 2.1 um and the branch to RF of 39.6 by 2 um), 68 um2 of Metal5
jumpers and 91 um2 of Metal1 risers. For inp it is 629 um2 of TopMetal1 (four tracks of 70.4 by 1.64 um
and the trunk of 99.3 by 1.64 um), 69 um2 of Metal5 to C_F and 89 um2 of Metal1 risers.

| net | extracted, p and n (fF) | of which to gnd (fF) | estimate, area (fF) | estimate, area and edge (fF) |
|---|---|---|---|---|
| outp, outn | 78.9, 78.0 | 47.1, 46.6 | 6.7 | 52.4 |
| inp, inn | 96.6, 98.5 | 61.4, 60.1 | 7.1 | 58.0 |
| fbp, fbn | 3.0, 3.0 | 2.3, 2.3 | | |
| fbqp, fbqn | 9.3, 9.3 | 4.4, 4.4 | | |
| lp, ln | 12.5, 12.5 | 7.5, 7.5 | | |
| ibias | 25.7 | 24.3 | | |

The couplings between the signal nets, against the first layout (6 rows 7.56 um apart, risers passing
each other 0.4 um apart, Metal2 and Metal3 emitter buses, 3 um trunks):

| pair | first layout (fF) | this layout (fF) |
|---|---|---|
| inp to inn | 24.4 | 12.7 |
| outp to outn | 22.8 | 10.9 |
| inp to outp (inn to outn) | 10.9 (10.5) | 9.2 (9.1) |
| inp to outn (inn to outp) | 9.3 (9.3) | 8.9 (9.3) |
| inp, inn to gnd | 55.5, 54.0 | 61.4, 60.1 |
| outp, outn to gnd | 40.2, 40.0 | 47.1, 46.6 |

In differential operation a side sees its ground term plus twice the p to n term, which falls from 104 to
87 fF at the bases and from 86 to 69 fF at the collectors. Most of the first layout's p to n coupling lay
between the passing risers, not between the tracks: with the risers kept apart the channels 2 um wider
halve it, where the same widening alone took inp to inn only to 17.1 fF. The wider array lengthens the
trunks, risers and tie columns, so the ground terms rise by about 6 fF, and dropping Metal3 from the
emitter buses and narrowing the trunks recovers about 3 fF of that. The estimate reaches about 65 % of
Magic's figure, and the rest is the lateral coupling between tracks and the HBTs' pins. The two sides agree
within 1.1 % at the outputs and 1.9 % at the inputs (2.1 % on the ground term alone). The inputs differ
because the outermost track below the array is inp, beside the replica, and the outermost above it is
inn, beside the vdd bus.

What the extraction leaves out: wire resistance and inductance (parasitics = "c"), so the collector
jumpers and the base tracks add no resistance in simulation.
