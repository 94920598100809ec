* a flat extracted block: a diode finger, two tail fingers with their ends either way round, a stray capacitor
.subckt ubx_testrow TIN TOUT IREF VDD VSS
X1 IREF__label0xt1 IREF VSS__label4xt1 VSS sg13_lv_nmos w=2u l=0.5u
X2 VSS__label4xt2 vbn xbu_cs VSS sg13_lv_nmos w=2u l=0.5u
X3 xco_cs__a_10_20t1 vbn__a_1_2t3 VSS__label4xt3 VSS sg13_lv_nmos w=2u l=0.5u
X4 VSS vbn VSS VSS sg13_lv_nmos w=2u l=0.5u
X5 k k_n VDD VDD rppd w=1u l=2u
R1 VSS VSS__label4xt1 0.5
C1 k 0 1f
.ends ubx_testrow
