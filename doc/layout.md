# NCAP cell layout

The NCAP cell with its DAC (ncap_core) is drawn from the kit's PCells by layout/ncap_core.py, which places
and routes every device by hand and writes build/gds/ncap_core.gds. The DAC is its own sub-cell, drawn by
layout/ncap_dac.py and placed by the same script. The cell is 132 um wide and 181 um tall. The coils stay
outside it, in the top level.

![ncap_core layout](ncap_core_layout.png)

The picture comes from `make picture` (layout/picture.py on the built GDS, the kit's layer colours).

## Floor plan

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

## Ports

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

## Checks

`signoff run signoff/ncap_core.toml` runs the kit's KLayout DRC deck, LVS (Magic's extraction against
blocks/ncap_core.sp in netgen), the extraction of wiring capacitance and the gain bench with the extracted
cell in the whole amplifier at the four corners. layout/rules.py measures LU.b and the spacing beside wide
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
