.subckt rf_rowdec WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL
+ A0 A1 A2 A3 EN HOLD VDD VSS

* PREDECODE
* Only the low pair is gated by EN. Its lines alone hold every NOR output low, so the
* high pair can settle while EN is low, and EN drives five gates instead of nine.
XLOW L0_N L1_N L2_N L3_N A0 A1 EN VDD VSS rf_predec
XHIGH H0_N H1_N H2_N H3_N A2 A3 VDD VDD VSS rf_predec

* PREDECODED LINE WIRE
* each line runs the height of the 16 rows, estimated at 5 fF
CL0 L0_N VSS 5f
CL1 L1_N VSS 5f
CL2 L2_N VSS 5f
CL3 L3_N VSS 5f
CH0 H0_N VSS 5f
CH1 H1_N VSS 5f
CH2 H2_N VSS 5f
CH3 H3_N VSS 5f

* ROWS
* select = nor(H, L), select_n = inv(select), WL = inv(select_n)
* The late L line drives the PMOS next to the output. Every row has the sizes of row 0. The final
* stage serves both ports and is sized for the read word line, which carries 16 read-access gates of
* 0.6 um and about 1 fF of drawn wire a column. All seventeen drivers hold their PMOS off with the whole
* supply across it in sleep, so the PMOS has a 0.26 um channel (42 to 8.6 pA/um at tt, 4.3 to 0.65 nA/um
* at ff, schematic, benches/unit/device_leakage.sp) and the NMOS, on in sleep, is kept narrow.

* row 0 (H0_N, L0_N)
XPH0 stack0 H0_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL0 select0 L0_N stack0 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH0 select0 H0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL0 select0 L0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI0 select0_n select0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; a fan-out near 6 into the long-channel final stage
XNI0 select0_n select0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; sized with XPI0
XPD0 WL0 select0_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u  ; long channel, a fifth of the off current for half the drive, which the read can spare
XND0 WL0 select0_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; on in sleep, so narrow against gate tunnelling; the falling edge is timed by the dummy row

* row 1 (H0_N, L1_N)
XPH1 stack1 H0_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL1 select1 L1_N stack1 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH1 select1 H0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL1 select1 L1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI1 select1_n select1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI1 select1_n select1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD1 WL1 select1_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND1 WL1 select1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 2 (H0_N, L2_N)
XPH2 stack2 H0_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL2 select2 L2_N stack2 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH2 select2 H0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL2 select2 L2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI2 select2_n select2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI2 select2_n select2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 WL2 select2_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND2 WL2 select2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 3 (H0_N, L3_N)
XPH3 stack3 H0_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL3 select3 L3_N stack3 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH3 select3 H0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL3 select3 L3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI3 select3_n select3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI3 select3_n select3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 WL3 select3_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND3 WL3 select3_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 4 (H1_N, L0_N)
XPH4 stack4 H1_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL4 select4 L0_N stack4 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH4 select4 H1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL4 select4 L0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI4 select4_n select4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI4 select4_n select4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 WL4 select4_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND4 WL4 select4_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 5 (H1_N, L1_N)
XPH5 stack5 H1_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL5 select5 L1_N stack5 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH5 select5 H1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL5 select5 L1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI5 select5_n select5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI5 select5_n select5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD5 WL5 select5_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND5 WL5 select5_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 6 (H1_N, L2_N)
XPH6 stack6 H1_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL6 select6 L2_N stack6 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH6 select6 H1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL6 select6 L2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI6 select6_n select6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI6 select6_n select6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD6 WL6 select6_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND6 WL6 select6_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 7 (H1_N, L3_N)
XPH7 stack7 H1_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL7 select7 L3_N stack7 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH7 select7 H1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL7 select7 L3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI7 select7_n select7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI7 select7_n select7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD7 WL7 select7_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND7 WL7 select7_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 8 (H2_N, L0_N)
XPH8 stack8 H2_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL8 select8 L0_N stack8 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH8 select8 H2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL8 select8 L0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI8 select8_n select8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI8 select8_n select8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD8 WL8 select8_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND8 WL8 select8_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 9 (H2_N, L1_N)
XPH9 stack9 H2_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL9 select9 L1_N stack9 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH9 select9 H2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL9 select9 L1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI9 select9_n select9 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI9 select9_n select9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD9 WL9 select9_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND9 WL9 select9_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 10 (H2_N, L2_N)
XPH10 stack10 H2_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL10 select10 L2_N stack10 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH10 select10 H2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL10 select10 L2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI10 select10_n select10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI10 select10_n select10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD10 WL10 select10_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND10 WL10 select10_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 11 (H2_N, L3_N)
XPH11 stack11 H2_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL11 select11 L3_N stack11 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH11 select11 H2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL11 select11 L3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI11 select11_n select11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI11 select11_n select11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD11 WL11 select11_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND11 WL11 select11_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 12 (H3_N, L0_N)
XPH12 stack12 H3_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL12 select12 L0_N stack12 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH12 select12 H3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL12 select12 L0_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI12 select12_n select12 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI12 select12_n select12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD12 WL12 select12_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND12 WL12 select12_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 13 (H3_N, L1_N)
XPH13 stack13 H3_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL13 select13 L1_N stack13 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH13 select13 H3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL13 select13 L1_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI13 select13_n select13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI13 select13_n select13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD13 WL13 select13_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND13 WL13 select13_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 14 (H3_N, L2_N)
XPH14 stack14 H3_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL14 select14 L2_N stack14 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH14 select14 H3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL14 select14 L2_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI14 select14_n select14 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI14 select14_n select14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD14 WL14 select14_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND14 WL14 select14_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* row 15 (H3_N, L3_N)
XPH15 stack15 H3_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPL15 select15 L3_N stack15 VDD sg13_lv_pmos w=0.5u l=0.13u
XNH15 select15 H3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNL15 select15 L3_N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPI15 select15_n select15 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI15 select15_n select15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD15 WL15 select15_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u
XND15 WL15 select15_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* DUMMY PREDECODED LINE
* dummy_line_n = nand(EN, VDD, VDD), same devices and stack order as a low predecoder
* output, loaded by the same four NOR inputs and wire
XPE dummy_line_n EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPE1 dummy_line_n VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPE2 dummy_line_n VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNE dummy_line_n EN dummy_upper VSS sg13_lv_nmos w=0.6u l=0.13u
XNE1 dummy_upper VDD dummy_lower VSS sg13_lv_nmos w=0.6u l=0.13u
XNE2 dummy_lower VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
CD dummy_line_n VSS 5f

* spare NOR inputs, deselected like the three unselected rows on a real line
XPHS1 spare_stack1 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPLS1 spare1 dummy_line_n spare_stack1 VDD sg13_lv_pmos w=0.5u l=0.13u
XNHS1 spare1 VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNLS1 spare1 dummy_line_n VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPHS2 spare_stack2 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPLS2 spare2 dummy_line_n spare_stack2 VDD sg13_lv_pmos w=0.5u l=0.13u
XNHS2 spare2 VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNLS2 spare2 dummy_line_n VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPHS3 spare_stack3 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPLS3 spare3 dummy_line_n spare_stack3 VDD sg13_lv_pmos w=0.5u l=0.13u
XNHS3 spare3 VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNLS3 spare3 dummy_line_n VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* DUMMY ROW
* The high input of the NOR is tied to VSS, so the row is selected whenever EN is high.
XPHD dummy_stack VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPLD dummy_select dummy_line_n dummy_stack VDD sg13_lv_pmos w=0.5u l=0.13u
XNHD dummy_select VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNLD dummy_select dummy_line_n VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPID dummy_select_n dummy_select VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; the real rows' sizes
XNID dummy_select_n dummy_select VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; the real rows' sizes

* The pull-down is two real driver NMOS in series, about half strength, so DWL falls
* after every real WL with margin for mismatch. A single narrower device would spread more.
XPDD dummy_near dummy_select_n VDD VDD sg13_lv_pmos w=2.0u l=0.26u  ; the real driver PMOS
XNDD dummy_near dummy_select_n dummy_foot VSS sg13_lv_nmos w=0.5u l=0.13u  ; the real driver NMOS, twice in series
XNDD1 dummy_foot dummy_select_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* DUMMY WORD LINE LOAD
* 16 read-access gates and 10 fF of wire in four sections. 50 ohm covers about 50 um of
* minimum-width Metal1 at its high sheet resistance, plus the gate contacts.
RW1 dummy_near dummy_a 12.5
RW2 dummy_a dummy_b 12.5
RW3 dummy_b dummy_c 12.5
RW4 dummy_c DWL 12.5
CW1 dummy_a VSS 2.5f
CW2 dummy_b VSS 2.5f
CW3 dummy_c VSS 2.5f
CW4 DWL VSS 2.5f
XG0 VSS dummy_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; read-access gate of the cell
XG1 VSS dummy_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG2 VSS dummy_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG3 VSS dummy_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG4 VSS dummy_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG5 VSS dummy_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG6 VSS dummy_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG7 VSS dummy_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG8 VSS dummy_c VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG9 VSS dummy_c VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG10 VSS dummy_c VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG11 VSS dummy_c VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG12 VSS DWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG13 VSS DWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG14 VSS DWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XG15 VSS DWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* WORD-LINE HOLD
* VDD is the switched periphery supply. While it is off, HOLD comes from the always-on control and
* keeps every word line and the dummy low; the minimum width keeps the gate tunnelling of 17 on devices small.
XK0 WL0 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, holds against the off driver only
XK1 WL1 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK2 WL2 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK3 WL3 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK4 WL4 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK5 WL5 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK6 WL6 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK7 WL7 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK8 WL8 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK9 WL9 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK10 WL10 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK11 WL11 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK12 WL12 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK13 WL13 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK14 WL14 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XK15 WL15 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKD DWL HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; at the far end, where rf_ctrl reads DWL

.ends
