* rf16x16 core: control, periphery supply, two row decoders, 16 columns, outputs, footer driver and replica
* Written by tools/write_core.py, which types the regular instance lines.
.subckt rf_core Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DET CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE RA0 RA1 RA2 RA3 SLEEP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 REP_WE REP_D DET_EN VVSS VDDA VDD VSS
* VVSS is a pin so that a test can watch or force the sleep rail; the macro leaves it open.

* CONTROL
XCTRL WA_L0 WA_L1 WA_L2 WA_L3 RA_L0 RA_L1 RA_L2 RA_L3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WWL_EN RWL_EN WDEN PRE_N DOEN SLP SLP_N CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE RA0 RA1 RA2 RA3 SLEEP DWL_W DWL_R PGOOD WL_HOLD VDDP VDD VSS rf_ctrl

* PERIPHERY SUPPLY
XPSUP VDDP PGOOD SLP_N VDD VSS rf_psupply

* ROW DECODERS
XWDEC WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 DWL_W WA_L0 WA_L1 WA_L2 WA_L3 WWL_EN WL_HOLD VDDP VSS rf_rowdec
XRDEC RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DWL_R RA_L0 RA_L1 RA_L2 RA_L3 RWL_EN WL_HOLD VDDP VSS rf_rowdec

* COLUMNS
XCOL0 SO0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL0 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL1 SO1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL1 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL2 SO2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL2 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL3 SO3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL3 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL4 SO4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL4 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL5 SO5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL5 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL6 SO6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL6 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL7 SO7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL7 WDEN PRE_N SLP FON G7 G6 G3 VVSS VDDA VDD VSS rf_column
XCOL8 SO8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL8 WDEN PRE_N SLP FON G7 G5 G2 VVSS VDDA VDD VSS rf_column
XCOL9 SO9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL9 WDEN PRE_N SLP FON G7 G5 G2 VVSS VDDA VDD VSS rf_column
XCOL10 SO10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL10 WDEN PRE_N SLP FON G7 G5 G2 VVSS VDDA VDD VSS rf_column
XCOL11 SO11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL11 WDEN PRE_N SLP FON G7 G5 G2 VVSS VDDA VDD VSS rf_column
XCOL12 SO12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL12 WDEN PRE_N SLP FON G7 G4 G1 VVSS VDDA VDD VSS rf_column
XCOL13 SO13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL13 WDEN PRE_N SLP FON G7 G4 G1 VVSS VDDA VDD VSS rf_column
XCOL14 SO14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL14 WDEN PRE_N SLP FON G7 VSS G0 VVSS VDDA VDD VSS rf_column
XCOL15 SO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DL15 WDEN PRE_N SLP FON G7 VSS VSS VVSS VDDA VDD VSS rf_column

* OUTPUTS
XDOUT0 Q0 SO0 DOEN VDD VSS rf_dout
XDOUT1 Q1 SO1 DOEN VDD VSS rf_dout
XDOUT2 Q2 SO2 DOEN VDD VSS rf_dout
XDOUT3 Q3 SO3 DOEN VDD VSS rf_dout
XDOUT4 Q4 SO4 DOEN VDD VSS rf_dout
XDOUT5 Q5 SO5 DOEN VDD VSS rf_dout
XDOUT6 Q6 SO6 DOEN VDD VSS rf_dout
XDOUT7 Q7 SO7 DOEN VDD VSS rf_dout
XDOUT8 Q8 SO8 DOEN VDD VSS rf_dout
XDOUT9 Q9 SO9 DOEN VDD VSS rf_dout
XDOUT10 Q10 SO10 DOEN VDD VSS rf_dout
XDOUT11 Q11 SO11 DOEN VDD VSS rf_dout
XDOUT12 Q12 SO12 DOEN VDD VSS rf_dout
XDOUT13 Q13 SO13 DOEN VDD VSS rf_dout
XDOUT14 Q14 SO14 DOEN VDD VSS rf_dout
XDOUT15 Q15 SO15 DOEN VDD VSS rf_dout

* FOOTER AND REPLICA
XFOOT FON G0 G1 G2 G3 G4 G5 G6 G7 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SLP VVSS VDD VSS rf_footdrv
XREP DET REP_WE REP_D DET_EN VVSS VDDA VDD VSS rf_replica
CVVSS VVSS VSS 50f  ; wire estimate, the rail across 16 columns and the replica
.ends rf_core
