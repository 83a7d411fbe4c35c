.subckt rf_predec P0_N P1_N P2_N P3_N A0 A1 EN VDD VSS

* ADDRESS COMPLEMENTS
XP0 A0_N A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN0 A0_N A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP1 A1_N A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 A1_N A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NAND3 OUTPUTS
* EN is the late input, so its NMOS sits next to the output and the stack below is
* already discharged when EN rises. The 0.6 um stack pulls a line with four NOR inputs
* and 5 fF of wire down in about 0.16 ns at ss.

* P0_N = nand(EN, A1_N, A0_N)
XP2 P0_N EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP3 P0_N A1_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP4 P0_N A0_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XN2 P0_N EN p0_upper VSS sg13_lv_nmos w=0.6u l=0.13u
XN3 p0_upper A1_N p0_lower VSS sg13_lv_nmos w=0.6u l=0.13u
XN4 p0_lower A0_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* P1_N = nand(EN, A1_N, A0)
XP5 P1_N EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP6 P1_N A1_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP7 P1_N A0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XN5 P1_N EN p1_upper VSS sg13_lv_nmos w=0.6u l=0.13u
XN6 p1_upper A1_N p1_lower VSS sg13_lv_nmos w=0.6u l=0.13u
XN7 p1_lower A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* P2_N = nand(EN, A1, A0_N)
XP8 P2_N EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP9 P2_N A1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP10 P2_N A0_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XN8 P2_N EN p2_upper VSS sg13_lv_nmos w=0.6u l=0.13u
XN9 p2_upper A1 p2_lower VSS sg13_lv_nmos w=0.6u l=0.13u
XN10 p2_lower A0_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* P3_N = nand(EN, A1, A0)
XP11 P3_N EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP12 P3_N A1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XP13 P3_N A0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XN11 P3_N EN p3_upper VSS sg13_lv_nmos w=0.6u l=0.13u
XN12 p3_upper A1 p3_lower VSS sg13_lv_nmos w=0.6u l=0.13u
XN13 p3_lower A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends
