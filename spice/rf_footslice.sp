* rf16x16 footer slice: active path and three clamp groups, one in every column
* Written by tools/write_column.py, which types the regular clamp levels; the devices are hand-written there.
* The active path is a stacked pair, because a single device off in sleep leaks as much as the weakest
* codes at fs and would keep code 0 from losing the replica.
*
* A clamp group is an NMOS diode stack and a PMOS diode stack in parallel from VVSS, switched to VSS by
* a stacked NMOS pair on the group's select line (VDD selected, VSS not). The two stacks follow their own
* device type, so the group tracks an array whose leakage is PMOS-led at sf and NMOS-led at fs. Group
* weights are set by finger count: A and B are eight units, C is one. The level above wires A to CODE7,
* B to CODE6, 5 or 4 and C to CODE3 to 0, or either to VSS.
.subckt rf_footslice VVSS FON GA GB GC VSS
XACT1 VVSS FON ACTM VSS sg13_lv_nmos w=1.5u l=0.13u  ; 16 pairs, about 200 ohm for the write current of one word
XACT2 ACTM FON VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XAN0 VVSS VVSS AN1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=8  ; one unit must not pull the tt rail below the loss rail from code 0
XAN1 AN1 AN1 AN2 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8  ; four to five times the top, so six lower levels share the rail with it
XAN2 AN2 AN2 AN3 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XAN3 AN3 AN3 AN4 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XAN4 AN4 AN4 AN5 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XAN5 AN5 AN5 AN6 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XAN6 AN6 AN6 AX VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XAP0 AP1 AP1 VVSS VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8  ; five levels; leads the group at sf, about a quarter of the NMOS stack at tt
XAP1 AP2 AP2 AP1 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XAP2 AP3 AP3 AP2 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XAP3 AP4 AP4 AP3 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XAP4 AX AX AP4 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XAS1 AX GA AS VSS sg13_lv_nmos w=0.3u l=0.13u  ; stacked, so a deselected group leaks little; passes a group's nA with millivolts
XAS2 AS GA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBN0 VVSS VVSS BN1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=8
XBN1 BN1 BN1 BN2 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBN2 BN2 BN2 BN3 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBN3 BN3 BN3 BN4 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBN4 BN4 BN4 BN5 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBN5 BN5 BN5 BN6 VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBN6 BN6 BN6 BX VSS sg13_lv_nmos w=6.40u l=0.13u ng=8
XBP0 BP1 BP1 VVSS VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XBP1 BP2 BP2 BP1 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XBP2 BP3 BP3 BP2 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XBP3 BP4 BP4 BP3 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XBP4 BX BX BP4 VVSS sg13_lv_pmos w=1.44u l=0.13u ng=8
XBS1 BX GB BS VSS sg13_lv_nmos w=0.3u l=0.13u
XBS2 BS GB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCN0 VVSS VVSS CN1 VSS sg13_lv_nmos w=0.18u l=0.13u ng=1
XCN1 CN1 CN1 CN2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCN2 CN2 CN2 CN3 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCN3 CN3 CN3 CN4 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCN4 CN4 CN4 CN5 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCN5 CN5 CN5 CN6 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCN6 CN6 CN6 CX VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XCP0 CP1 CP1 VVSS VVSS sg13_lv_pmos w=0.18u l=0.13u ng=1
XCP1 CP2 CP2 CP1 VVSS sg13_lv_pmos w=0.18u l=0.13u ng=1
XCP2 CP3 CP3 CP2 VVSS sg13_lv_pmos w=0.18u l=0.13u ng=1
XCP3 CP4 CP4 CP3 VVSS sg13_lv_pmos w=0.18u l=0.13u ng=1
XCP4 CX CX CP4 VVSS sg13_lv_pmos w=0.18u l=0.13u ng=1
XCS1 CX GC CS VSS sg13_lv_nmos w=0.3u l=0.13u
XCS2 CS GC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends rf_footslice
