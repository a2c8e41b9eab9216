* transformer
.subckt transformer pp pm sp sm sub

* WINDINGS
* Square spirals stacked exactly, 4 turns of 10 um at 2 um space, 191 um outside: the zero of the
* interwinding curve falls at 12.2 GHz, so the NCAP has 1.6 dB to lift at 10 GHz.
Lp pp np 3.643n                  ; modified Wheeler
Rp np pm 7.14 tc1=2.31e-3        ; TopMetal2 at 6 GHz with skin effect, Q 19 (TC1 below the sheet's)
Ls sp ns 3.643n
Rs ns sm 8.53 tc1=2.59e-3        ; TopMetal1, Q 16
Kps Lp Ls 0.9                    ; aligned windings

* INTERWINDING CAPACITANCE
* split to the like ends
Ccp pp sp {205.5f*cap_cpara}     ; TopMetal2 over TopMetal1, overlap and fringe
Ccm pm sm {205.5f*cap_cpara}

* OXIDE CAPACITANCE
Cop1 pp sub {18.1f*cap_cpara}    ; ring edges only, the secondary shields the rest
Cop2 pm sub {18.1f*cap_cpara}
Cos1 sp sub {87.2f*cap_cpara}    ; area and ring edges
Cos2 sm sub {87.2f*cap_cpara}
.ends transformer
