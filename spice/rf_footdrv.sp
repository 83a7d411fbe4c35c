* rf16x16 footer driver: active-path gate and clamp select lines
.subckt rf_footdrv FON G0 G1 G2 G3 G4 G5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SLP VVSS VDD VSS

* ACTIVE PATH GATE
* fon = inv(inv(inv(slp))), drives 16 stacked pairs of 1.5 um footer gates plus wire
XF1P F1 SLP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XF1N F1 SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XF2P F2 F1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XF2N F2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XF3P FON F2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; about 70 fF of footer gates and wire, sets the wake time
XF3N FON F2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
CFON FON VSS 20f  ; wire estimate, one 50 um line across the columns

* CLAMP SELECT
* A selected bit's line is tied to VVSS through a transmission gate, so its units are diodes.
* Both halves are needed because VVSS sits near mid-rail in sleep, where either one alone is weak.
XS0 G0 CODE0 VVSS VDD VSS rf_footsel
XS1 G1 CODE1 VVSS VDD VSS rf_footsel
XS2 G2 CODE2 VVSS VDD VSS rf_footsel
XS3 G3 CODE3 VVSS VDD VSS rf_footsel
XS4 G4 CODE4 VVSS VDD VSS rf_footsel
XS5 G5 CODE5 VVSS VDD VSS rf_footsel
.ends rf_footdrv

.subckt rf_footsel G SEL VVSS VDD VSS
XIP SELB SEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XIN SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN G SEL VVSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; the line draws only gate leakage, so minimum serves
XTP G SELB VVSS VDD sg13_lv_pmos w=0.15u l=0.13u
XOFF G SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; deselected line held at VSS
CG G VSS 10f  ; wire estimate, select line across the columns
.ends rf_footsel
