.subckt bias vdd gnd i_lna i_dac i_det test

* CONSTANT-GM CORE
xq1  nb nb gnd gnd npn13G2 Nx=1    ; unit emitter, Vbe 0.79 V at -20 C

* eight unit emitters
xq2a pg nb ne gnd npn13G2 Nx=1
xq2b pg nb ne gnd npn13G2 Nx=1
xq2c pg nb ne gnd npn13G2 Nx=1
xq2d pg nb ne gnd npn13G2 Nx=1
xq2e pg nb ne gnd npn13G2 Nx=1
xq2f pg nb ne gnd npn13G2 Nx=1
xq2g pg nb ne gnd npn13G2 Nx=1
xq2h pg nb ne gnd npn13G2 Nx=1

xrref ne gnd gnd rppd w=1u l=21.15u b=0    ; sets a unit to 10 uA at tt

* PMOS MIRROR
xmp1 nb pg vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; mirror unit, long for matching
xmp2 pg pg vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* OUTPUTS
xmlna i_lna pg vdd vdd sg13_lv_pmos w=920u l=2u ng=184 as=176.3p ad=174.8p ps=1000.5u pd=989.9u    ; 23 units
xmdac i_dac pg vdd vdd sg13_lv_pmos w=360u l=2u ng=72 as=69.9p ad=68.4p ps=397.96u pd=387.36u    ; 9 units, 90 uA
xmdet ndet pg vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u    ; 2 units

* test switch
xmsw i_det testb ndet vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; under 10 mV at 20 uA
xmti_p testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmti_n testb test gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP
* The start-up senses the mirror's current, not a voltage on nb, because nb can sit below the core's
* turn-on Vbe during the ramp. The startup bench kicks nb and reads xmsk and xmsd by name.
xmss sx pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; tenth of a unit
xmsd sx vdd gnd gnd sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak pull-down, well below MSS
xmsk nb sx vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; kick, off once sx is high

.ends bias
