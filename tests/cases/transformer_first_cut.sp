* transformer: lumped model of the 1:1 stacked input balun (the kit has no transformer model).
* Ports: pp pm (primary, TopMetal2), sp sm (secondary, TopMetal1), sub (substrate). pp and sp are the
* in-phase (dotted) ends. The model is outside the drawn core; its capacitances scale with the kit's
* cap_cpara, its metal resistance with the metal's temperature coefficient.
*
* Geometry (square, both windings alike, stacked): n = 3 turns, w = 6 um, s = 2 um, dout = 180 um,
*   din = dout - 2 n w - 2 (n-1) s = 136 um, davg = 158 um, rho = (dout-din)/(dout+din) = 0.139.
* Self-inductance, modified Wheeler (Mohan et al., square: K1 = 2.34, K2 = 2.75):
*   L = K1 mu0 n^2 davg / (1 + K2 rho) = 2.34 * 1.2566e-6 * 9 * 158e-6 / 1.383 = 3.02 nH.
* Coupling: stacked windings of equal shape, current-sheet estimate k = 0.9 (Mohan et al., "k for stacked
*   transformers"), M = k L = 2.72 nH.
* Interwinding capacitance: overlap area = 4 n davg w = 11380 um^2; TopMetal1 to TopMetal2 gap 2.8 um
*   (4.8 um oxide less the 2.0 um TopMetal1, kit ITF), er = 4.1: 0.0130 fF/um^2 -> 148 fF, plus 30 % fringe:
*   C_c = 190 fF, split C_c/2 at each pair of like ends (pp-sp, pm-sm).
* Oxide capacitance to substrate: the secondary (TopMetal1, ~6.4 um above the substrate: 0.0057 fF/um^2 over
*   11380 um^2, plus 30 % fringe) 84 fF; the primary is shielded by the secondary below it, fringe only, 20 fF.
*   Each split half to each end of its winding.
* Series resistance from the stated Q = 12 at 6 GHz (skin effect and substrate loss included):
*   R = 2 pi 6e9 * 3.02e-9 / 12 = 9.5 ohm each winding (DC: 3.5 ohm TopMetal2, 5.7 ohm TopMetal1).
*   TCR 3.5e-3/K (aluminium, part of the loss not scaling).
.subckt transformer pp pm sp sm sub
Lp pp np 3.02n
Rp np pm 9.5 tc1=3.5e-3
Ls sp ns 3.02n
Rs ns sm 9.5 tc1=3.5e-3
Kps Lp Ls 0.9
* interwinding capacitance, split to the like ends
Ccp pp sp {95f*cap_cpara}
Ccm pm sm {95f*cap_cpara}
* oxide capacitance to substrate, split to the ends of each winding
Cop1 pp sub {10f*cap_cpara}
Cop2 pm sub {10f*cap_cpara}
Cos1 sp sub {42f*cap_cpara}
Cos2 sm sub {42f*cap_cpara}
.ends transformer
