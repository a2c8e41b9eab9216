* coil: lumped on-chip spiral (the kit has no inductor model).
* Ports: a b. Parameters: l (inductance), q (stated Q at fq), fq, srf (stated self-resonance).
*   Series R = 2 pi fq l / q, with the top metal's temperature coefficient, so the stated Q holds at fq, 27 C.
*   Self-capacitance across the coil = 1 / ((2 pi srf)^2 l), so the coil resonates at the stated SRF.
* The coil's metal is TopMetal2 (0.011 ohm/sq); its TCR is taken as 3.5e-3/K, that of aluminium less the
* skin-effect share that does not scale with temperature.
.subckt coil a b l=5n q=12 fq=6g srf=25g
L1 a m {l}
R1 m b {6.2832*fq*l/q} tc1=3.5e-3
C1 a b {1/((6.2832*srf)**2*l)}
.ends coil
