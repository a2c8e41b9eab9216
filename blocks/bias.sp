.subckt bias vdd gnd i_lna i_dac i_det test

* CONSTANT-GM CORE
* Q1 is eight unit emitters and Q2 sixty-four, each its own instance, so the 1:8 area ratio averages the
* kit's per-instance area mismatch (1.8 % of current at one sigma, against 5 % with single instances).
xq1_1 nb nb gnd gnd npn13G2 Nx=1
xq1_2 nb nb gnd gnd npn13G2 Nx=1
xq1_3 nb nb gnd gnd npn13G2 Nx=1
xq1_4 nb nb gnd gnd npn13G2 Nx=1
xq1_5 nb nb gnd gnd npn13G2 Nx=1
xq1_6 nb nb gnd gnd npn13G2 Nx=1
xq1_7 nb nb gnd gnd npn13G2 Nx=1
xq1_8 nb nb gnd gnd npn13G2 Nx=1

xq2_01 pg nb ne gnd npn13G2 Nx=1
xq2_02 pg nb ne gnd npn13G2 Nx=1
xq2_03 pg nb ne gnd npn13G2 Nx=1
xq2_04 pg nb ne gnd npn13G2 Nx=1
xq2_05 pg nb ne gnd npn13G2 Nx=1
xq2_06 pg nb ne gnd npn13G2 Nx=1
xq2_07 pg nb ne gnd npn13G2 Nx=1
xq2_08 pg nb ne gnd npn13G2 Nx=1
xq2_09 pg nb ne gnd npn13G2 Nx=1
xq2_10 pg nb ne gnd npn13G2 Nx=1
xq2_11 pg nb ne gnd npn13G2 Nx=1
xq2_12 pg nb ne gnd npn13G2 Nx=1
xq2_13 pg nb ne gnd npn13G2 Nx=1
xq2_14 pg nb ne gnd npn13G2 Nx=1
xq2_15 pg nb ne gnd npn13G2 Nx=1
xq2_16 pg nb ne gnd npn13G2 Nx=1
xq2_17 pg nb ne gnd npn13G2 Nx=1
xq2_18 pg nb ne gnd npn13G2 Nx=1
xq2_19 pg nb ne gnd npn13G2 Nx=1
xq2_20 pg nb ne gnd npn13G2 Nx=1
xq2_21 pg nb ne gnd npn13G2 Nx=1
xq2_22 pg nb ne gnd npn13G2 Nx=1
xq2_23 pg nb ne gnd npn13G2 Nx=1
xq2_24 pg nb ne gnd npn13G2 Nx=1
xq2_25 pg nb ne gnd npn13G2 Nx=1
xq2_26 pg nb ne gnd npn13G2 Nx=1
xq2_27 pg nb ne gnd npn13G2 Nx=1
xq2_28 pg nb ne gnd npn13G2 Nx=1
xq2_29 pg nb ne gnd npn13G2 Nx=1
xq2_30 pg nb ne gnd npn13G2 Nx=1
xq2_31 pg nb ne gnd npn13G2 Nx=1
xq2_32 pg nb ne gnd npn13G2 Nx=1
xq2_33 pg nb ne gnd npn13G2 Nx=1
xq2_34 pg nb ne gnd npn13G2 Nx=1
xq2_35 pg nb ne gnd npn13G2 Nx=1
xq2_36 pg nb ne gnd npn13G2 Nx=1
xq2_37 pg nb ne gnd npn13G2 Nx=1
xq2_38 pg nb ne gnd npn13G2 Nx=1
xq2_39 pg nb ne gnd npn13G2 Nx=1
xq2_40 pg nb ne gnd npn13G2 Nx=1
xq2_41 pg nb ne gnd npn13G2 Nx=1
xq2_42 pg nb ne gnd npn13G2 Nx=1
xq2_43 pg nb ne gnd npn13G2 Nx=1
xq2_44 pg nb ne gnd npn13G2 Nx=1
xq2_45 pg nb ne gnd npn13G2 Nx=1
xq2_46 pg nb ne gnd npn13G2 Nx=1
xq2_47 pg nb ne gnd npn13G2 Nx=1
xq2_48 pg nb ne gnd npn13G2 Nx=1
xq2_49 pg nb ne gnd npn13G2 Nx=1
xq2_50 pg nb ne gnd npn13G2 Nx=1
xq2_51 pg nb ne gnd npn13G2 Nx=1
xq2_52 pg nb ne gnd npn13G2 Nx=1
xq2_53 pg nb ne gnd npn13G2 Nx=1
xq2_54 pg nb ne gnd npn13G2 Nx=1
xq2_55 pg nb ne gnd npn13G2 Nx=1
xq2_56 pg nb ne gnd npn13G2 Nx=1
xq2_57 pg nb ne gnd npn13G2 Nx=1
xq2_58 pg nb ne gnd npn13G2 Nx=1
xq2_59 pg nb ne gnd npn13G2 Nx=1
xq2_60 pg nb ne gnd npn13G2 Nx=1
xq2_61 pg nb ne gnd npn13G2 Nx=1
xq2_62 pg nb ne gnd npn13G2 Nx=1
xq2_63 pg nb ne gnd npn13G2 Nx=1
xq2_64 pg nb ne gnd npn13G2 Nx=1

xrref ne gnd gnd rppd w=1u l=21.15u b=0    ; sets a unit to 10 uA at tt

* PMOS MIRROR
xmp1 nb pg vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; mirror unit, long for matching
xmp2 pg pg vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* OUTPUTS
xmlna i_lna pg vdd vdd sg13_lv_pmos w=5880u l=2u ng=1176 as=1118.7p ad=1117.2p ps=6337.48u pd=6326.88u    ; 147 units, 7 replica units at 210 uA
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
