# Gain stage layout

The gain stage (lna_stage) is drawn from the kit's PCells by layout/lna_stage.py, which places and wires
every device by hand and writes build/gds/lna_stage.gds. The cell is 172 um wide and 94 um tall, from
x = -86 to 86 um about its vertical axis and from y = -41 to 53 um. The four coils stay in the top level,
and the cell gives a port at each coil end.

![lna_stage layout](lna_stage_layout.png)

The picture comes from `make picture` (layout/picture.py on the built GDS, the kit's layer colours).

## Floor plan

The sixty main HBTs (npn13G2, Nx=1) stand in six rows of ten at a pitch of 6.6 um, with a substrate tie
column on the axis. Each row deals its units to the two sides as ABBA ABBA AB and the next row takes the
complement, so both sides have their centroid at the centre of the array and the units of one side are the
mirror image of the other's. The rows are flipped in pairs, so a channel between two rows holds either
their collectors or their bases.

Each channel holds two TopMetal1 tracks 1.64 um wide, one for each side, and every unit reaches its own
track through a Metal1 riser and a via stack. The risers of the two rows in a channel are offset by
0.55 um either way from the unit's centre, so they pass each other in one column. Every track runs across
the whole array, so the two sides have equal track lengths and each side has as many short risers as long
ones. The track order gives each base track one neighbour from its own collectors and two from the other
side's, so the coupling from base to collector largely cancels in differential operation.

The p side's collector tracks join a 3 um TopMetal1 trunk at the left of the array, which runs up to the
outp port on the top edge. The base tracks join a 3 um trunk inside it, which runs down to the inp port on
the bottom edge. The collector tracks cross the base trunk on Metal5 jumpers 1.64 um wide with three
TopVia1 at each end, so no jumper resistance is in series with a base. The n side is the mirror image.

The emitters of a row share a Metal2 and Metal3 bus, joined at both ends to gnd straps of Metal2 and
Metal3 3 um wide. The straps run over tie columns down to the bottom edge. Because the sides alternate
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

## Currents

The widths follow the kit's DC current densities (technology LEF sg13g2_tech.lef): 1 mA/um for Metal1,
2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 0.4 mA a cut for Via1 to Via4 and 1.4 mA a cut for
TopVia1. No tool checks current density here.

| path | current | drawn | limit |
|---|---|---|---|
| unit collector riser | 0.21 mA | Metal1 0.7 um, 4 cuts a level, 1 TopVia1 | 0.7 mA |
| collector track | 2.1 mA | TopMetal1 1.64 um | 25 mA |
| collector jumper | 2.1 mA | Metal5 1.64 um, 3 TopVia1 each end | 3.3 mA |
| collector trunk | 6.3 mA | TopMetal1 3 um | 45 mA |
| emitter bus of a row | 2.1 mA, fed from both ends | Metal2 and Metal3 1.57 um | 6.3 mA |
| gnd strap | about 7 mA | Metal2 and Metal3 3 um | 12 mA |
| load resistor ends | 6.5 mA | 48 Via1 cuts each | 19 mA |
| vdd bus, each half | 6.5 mA | Metal2 to Metal4 1.8 um | 10.8 mA |

## Ports

| port | layer | place |
|---|---|---|
| outp, outn | TopMetal1 | top edge, x = -44.5 and 44.5 um (load coils) |
| lp, ln | TopMetal1 | top edge, x = -30 to -10 um and 10 to 30 um (load coils) |
| vdd | Metal3 | top edge, x = 0 |
| fbp, fbn | TopMetal1 | side edges, y = 37.0 to 38.9 um (feedback coils) |
| fbqp, fbqn | TopMetal1 | side edges, y = 26.3 to 29.3 um (feedback coils) |
| inp, inn | TopMetal1 | bottom edge, x = -38.5 and 38.5 um |
| ibias | TopMetal1 | bottom edge, x = 0 |
| gnd | Metal2 | bottom edge, both straps (x = -35.1 and 35.1 um), labelled on the left |

## Checks

`signoff run signoff/lna_stage.toml` runs the kit's KLayout DRC decks, LVS (Magic's extraction against
blocks/lna_stage.sp in netgen), the extraction of wiring capacitance and the gain bench with the extracted
stage in the whole amplifier at the four corners. layout/rules.py measures LU.b and the spacing beside wide
lines (`make rules`), and a planted fault (tests/faults/lna_stage_rf_open.patch, xrfp with its fbp end left
open) must fail LVS.

Results on the committed layout, from `signoff run signoff/lna_stage.toml --only` with drc, lvs, pex and
faults in turn: no DRC violation in either deck, 77 devices and 13 ports matched, 391.3 fF of wiring, and
the fault caught by LVS. `make rules` prints a least LU.b margin of 17.90 um (an HBT's collector contact
2.1 um from the HBT's own substrate ring) and 0.18 um for M1.e, and finds no wide line with a neighbour
to judge on the other metals. The gain bench was not run on this layout.

## Wiring capacitance

Magic's extraction (build/netlist/lna_stage.spice, capacitance only) against an estimate from the drawn
metal of each net. The estimate takes each layer's area and perimeter, leaving out the capacitor plates,
with the technology LEF's values to substrate: 0.0349, 0.0181, 0.0120, 0.0089, 0.0071 and 0.0056 fF/um2
for Metal1 to TopMetal1, and 0.032, 0.045, 0.045, 0.045, 0.044 and 0.051 fF/um of edge. For outp this is
566 um2 of TopMetal1 (three tracks of 66.9 by 1.64 um, the trunk of 51.9 by 3 um and the branch to RF of
40.5 by 2 um), 89 um2 of Metal5 jumpers and 74 um2 of Metal1 risers.

| net | extracted, p and n (fF) | of which to gnd (fF) | estimate, area (fF) | estimate, area and edge (fF) |
|---|---|---|---|---|
| outp, outn | 85.8, 85.2 | 40.2, 40.0 | 7.3 | 67.6 |
| inp, inn | 104.7, 105.8 | 55.5, 54.0 | 8.3 | 83.1 |
| fbp, fbn | 3.0, 3.0 | 2.1, 2.1 | 0.5 | 3.8 |
| fbqp, fbqn | 9.4, 9.4 | 4.2, 4.2 | 0.04 | 0.6 |
| lp, ln | 12.5, 12.5 | 7.5, 7.5 | 2.2 | 13.6 |
| ibias | 25.9 | 24.3 | 1.9 | 19.9 |

The largest couplings between nets are inp to inn 24.4 fF, outp to outn 22.8 fF, inp to outp 10.9 fF
(inn to outn 10.5 fF) and inp to outn 9.3 fF (inn to outp 9.3 fF). Area alone gives about a tenth of
Magic's figure, because the tracks are narrow and 2 um thick. With the edges the estimate reaches about
80 % of it, and the rest is the lateral coupling between tracks 2.1 um apart. fbqp is almost all the
fringe of the DC-block capacitor's top plate, which the estimate leaves out with the plate. The two sides
agree within 0.6 % at the outputs and 1.1 % at the inputs. The inputs differ because the outermost track
below the array is inp, beside the replica, and the outermost above it is inn, beside the vdd bus.

What the extraction leaves out: wire resistance and inductance (parasitics = "c"), so the collector
jumpers and the base tracks add no resistance in simulation.
