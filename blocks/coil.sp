* coil
.subckt coil a b l=5n q=12 fq=6g srf=25g rdc=1
* The winding's DC resistance is in series and the loss that grows with frequency (skin effect, substrate)
* is a resistor across the inductance, sized so that the coil has the stated Q at fq. A lone series R from
* the Q would drop ten times the real DC voltage in a large coil that carries bias current.
L1 a m {l}
Rloss a m {(6.2832*fq*l)**2/(6.2832*fq*l/q - rdc)} tc1=-3.5e-3  ; loss at fq rises with the metal's R
R1 m b {rdc} tc1=3.5e-3                                         ; TopMetal2, aluminium
C1 a b {1/((6.2832*srf)**2*l)}                                  ; self-resonance at srf
.ends coil
