* INPUT LATCH
* Transparent while CLKI is low, holds while it is high.
.subckt rf_ctrl_latch Q D CLKI CLKB VDD VSS
XN0 D CLKB STORE VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, STORE settles well inside the low phase
XP0 D CLKI STORE VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, full high level on STORE

XN1 STORE_N STORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives the keeper and the output stage
XP1 STORE_N STORE VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, drives the keeper and the output stage

XP2 HOLD_P STORE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum keeper, two-high stack for low leakage
XP3 STORE CLKB HOLD_P VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper off while the input gate is open
XN3 STORE CLKI HOLD_N VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper off while the input gate is open
XN2 HOLD_N STORE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum keeper, two-high stack for low leakage

XN4 Q STORE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; four predecoder gates or a write-driver pair plus wire, about 15 fF
XP4 Q STORE_N VDD VDD sg13_lv_pmos w=0.45u l=0.26u  ; long channel, off in sleep with every input low; edges settle long before CLK rises
.ends rf_ctrl_latch

* INPUT LATCH ON THE SWITCHED SUPPLY
* The rf_ctrl_latch devices, with Q and its keeper on VDDP. An input pin may sit high while VDDP is off, so
* the three PMOS whose drains it can reach sit in a VDD well: in a VDDP well their drain junctions would
* forward-bias and feed the switched domain from the pin. CLKB must be high in sleep, so that XP3 is off and
* the pin has no path into VDDP through the keeper.
.subckt rf_ctrl_platch Q D CLKI CLKB VDDP VDD VSS
XN0 D CLKB STORE VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, STORE settles well inside the low phase
XP0 D CLKI STORE VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, VDD well

XN1 STORE_N STORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives the keeper and the output stage
XP1 STORE_N STORE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  ; minimum, drives the keeper and the output stage

XP2 HOLD_P STORE_N VDDP VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum keeper, VDD well
XP3 STORE CLKB HOLD_P VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper off while the input gate is open, VDD well
XN3 STORE CLKI HOLD_N VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper off while the input gate is open
XN2 HOLD_N STORE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum keeper, two-high stack for low leakage

XN4 Q STORE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; four predecoder gates plus wire, about 15 fF
XP4 Q STORE_N VDDP VDDP sg13_lv_pmos w=0.45u l=0.26u  ; long channel as in rf_ctrl_latch
.ends rf_ctrl_platch

.subckt rf_ctrl WA_L0 WA_L1 WA_L2 WA_L3 RA_L0 RA_L1 RA_L2 RA_L3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WWL_EN RWL_EN WDEN PRE_N DOEN SLP SLP_N CLK WE WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RE RA0 RA1 RA2 RA3 SLEEP DWL_W DWL_R PGOOD WL_HOLD VDDP VDD VSS

* CLOCK
XN_CLKB CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; CLKI stage, sleep latch and PRE_N gate, about 8 um of gate and 15 fF, fan-out near 6
XP_CLKB CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; twice the NMOS for a balanced edge
XN_CLKI CLKI CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u  ; sleep latch, two latch-clock NORs, three enable gates, about 9 um of gate and 15 fF
XP_CLKI CLKI CLKB VDD VDD sg13_lv_pmos w=1.6u l=0.26u  ; its rise starts every access, long channel as it is off with CLK stopped low
C_CLKB CLKB VSS 15f  ; wire estimate, along the latch row
C_CLKI CLKI VSS 15f  ; wire estimate, along the latch row

* LATCH CLOCKS
* The write latches open only once WDEN has fallen, and the read latches once DWL_R has fallen. New data
* and addresses therefore never reach a word line that is still falling from the last cycle, which had
* written the next cycle's data into the row just written.
* clkw = or(CLKI, WDEN), clkr = or(CLKI, DWL_R)
* Both latch clocks stay on VDD, so that every latch on VDDP is closed on its keeper side in sleep.
XN_CLKWA CLKW_B CLKI VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; nor pull-down pair
XN_CLKWB CLKW_B WDEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP_CLKWA CLKW_M CLKI VDD VDD sg13_lv_pmos w=2.4u l=0.13u  ; two-high stack, drives 21 latch input gates, about 15 fF
XP_CLKWB CLKW_B WDEN CLKW_M VDD sg13_lv_pmos w=2.4u l=0.13u
XN_CLKW CLKW CLKW_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; 21 latches, about 25 fF
XP_CLKW CLKW CLKW_B VDD VDD sg13_lv_pmos w=2.4u l=0.26u  ; closes the latches as CLK rises, long channel since the inputs hold for half a cycle
XN_CLKRA CLKR_B CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; nor pull-down pair
XN_CLKRB CLKR_B DWL_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_CLKRA CLKR_M CLKI VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; two-high stack, drives 5 latch input gates
XP_CLKRB CLKR_B DWL_R CLKR_M VDD sg13_lv_pmos w=1.2u l=0.13u
XN_CLKR CLKR CLKR_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; 5 latches
XP_CLKR CLKR CLKR_B VDD VDD sg13_lv_pmos w=1.2u l=0.26u  ; long channel, as XP_CLKW
C_CLKW CLKW VSS 10f  ; wire estimate, along the write latches
C_CLKWB CLKW_B VSS 10f  ; wire estimate, along the write latches

* INPUT LATCHES
* The read port's latches run from VDDP, and the write port's, the data and the sleep latch from VDD. With
* the write port's latches on VDDP as well, the whole core's awake deck at tt crawled past 14 CPU-min
* against 80 s with either half alone; the cause is not traced.
XLATCH_WE WE_L WE CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_RE RE_L RE CLKR CLKR_B VDDP VDD VSS rf_ctrl_platch
XLATCH_SLEEP SLEEP_L SLEEP CLKI CLKB VDD VSS rf_ctrl_latch
XLATCH_WA0 WA_L0 WA0 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_WA1 WA_L1 WA1 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_WA2 WA_L2 WA2 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_WA3 WA_L3 WA3 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_RA0 RA_L0 RA0 CLKR CLKR_B VDDP VDD VSS rf_ctrl_platch
XLATCH_RA1 RA_L1 RA1 CLKR CLKR_B VDDP VDD VSS rf_ctrl_platch
XLATCH_RA2 RA_L2 RA2 CLKR CLKR_B VDDP VDD VSS rf_ctrl_platch
XLATCH_RA3 RA_L3 RA3 CLKR CLKR_B VDDP VDD VSS rf_ctrl_platch
XLATCH_D0 DL0 D0 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D1 DL1 D1 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D2 DL2 D2 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D3 DL3 D3 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D4 DL4 D4 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D5 DL5 D5 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D6 DL6 D6 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D7 DL7 D7 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D8 DL8 D8 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D9 DL9 D9 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D10 DL10 D10 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D11 DL11 D11 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D12 DL12 D12 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D13 DL13 D13 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D14 DL14 D14 CLKW CLKW_B VDD VSS rf_ctrl_latch
XLATCH_D15 DL15 D15 CLKW CLKW_B VDD VSS rf_ctrl_latch

* SLEEP
XN_SLPN SLP_N SLEEP_L VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; SLP stage, two enable gates, footer driver, about 20 fF
XP_SLPN SLP_N SLEEP_L VDD VDD sg13_lv_pmos w=1.2u l=0.26u  ; its rise starts precharge at wake, long channel as the wake has nanoseconds to spare
XN_SLP SLP SLP_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; off in sleep, releases 16 RBL clamps and 50 fF well inside t_ws
XP_SLP SLP SLP_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; sleep entry is not timed, no wider than the NMOS for leakage

* PERIPHERY GOOD
* The decoders, the read port's latches and the delay chain run from VDDP, which rf_psupply switches off with
* SLP. The word-line enables wait for AWAKE = SLP_N & PGOOD, and WL_HOLD, its complement, holds every word
* line low meanwhile.
XP_WLHA WL_HOLD SLP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; sleep entry is not timed
XP_WLHB WL_HOLD PGOOD VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; sleep entry is not timed
XN_WLHA WL_HOLD PGOOD WLH_1 VSS sg13_lv_nmos w=1.0u l=0.13u  ; two-high stack, releases 34 clamp gates and wire, about 40 fF
XN_WLHB WLH_1 SLP_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u  ; two-high stack, sized with its top device
XN_AWAKE AWAKE WL_HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small pair for four gates, on in sleep
XP_AWAKE AWAKE WL_HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.26u  ; rises nanoseconds ahead of the first access, off in sleep, long channel

* WORD-LINE ENABLES
* WWL_EN = CLKI & WE_L & AWAKE, RWL_EN = CLKI & RE_L & AWAKE
XN_WENA WWL_EN_N CLKI WENA_1 VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, CLKI last and nearest the output
XN_WENB WENA_1 WE_L WENA_2 VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, sized with its top device
XN_WENC WENA_2 AWAKE VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, sized with its top device
XP_WENA WWL_EN_N CLKI VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XP_WENB WWL_EN_N WE_L VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XP_WENC WWL_EN_N AWAKE VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XN_WEN WWL_EN WWL_EN_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u  ; row decoder EN, five gates and wire, about 20 fF
XP_WEN WWL_EN WWL_EN_N VDD VDD sg13_lv_pmos w=1.6u l=0.26u  ; the rise starts the write, long channel against its off current between accesses

XN_RENA RWL_EN_N CLKI RENA_1 VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, CLKI last and nearest the output
XN_RENB RENA_1 RE_L RENA_2 VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, sized with its top device
XN_RENC RENA_2 AWAKE VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; three-high stack, sized with its top device
XP_RENA RWL_EN_N CLKI VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XP_RENB RWL_EN_N RE_L VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XP_RENC RWL_EN_N AWAKE VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; falling enable is not on the access path
XN_REN RWL_EN RWL_EN_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u  ; row decoder EN, five gates and wire, about 20 fF
XP_REN RWL_EN RWL_EN_N VDD VDD sg13_lv_pmos w=1.6u l=0.26u  ; the rise starts the read, long channel at a cost the read's slack covers

* WRITE BITLINE ENABLE
* WDEN = WWL_EN | DWL_W, taken from WWL_EN_N to save a stage on the rising edge.
XN_DWLWN DWL_W_N DWL_W VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, one NAND2 input pair
XP_DWLWN DWL_W_N DWL_W VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; twice the NMOS for a balanced edge
XP_WDENA WDEN WWL_EN_N VDD VDD sg13_lv_pmos w=3.0u l=0.26u  ; 32 write-driver gates and 50 fF up before the long-channel word-line driver
XP_WDENB WDEN DWL_W_N VDD VDD sg13_lv_pmos w=0.30u l=0.26u  ; only holds WDEN high until DWL_W falls, long channel as it is off in sleep
XN_WDENA WDEN WWL_EN_N WDEN_1 VSS sg13_lv_nmos w=0.6u l=0.13u  ; two-high stack, on in sleep; the release only has to follow DWL_W
XN_WDENB WDEN_1 DWL_W_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; two-high stack, sized with its top device

* PRECHARGE
* PRE_N = CLKI | DWL_R | SLP, built from CLKB and SLEEP_L, which are a stage ahead of CLKI and SLP.
* Precharge is then off before RWL_EN rises, and at wake it starts as the RBL clamps let go.
XP_HOLDA HOLD_1 DWL_R VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; two-high stack, drives a 3 um gate pair
XP_HOLDB HOLD_N SLEEP_L HOLD_1 VDD sg13_lv_pmos w=1.0u l=0.26u  ; two-high stack, SLEEP_L nearest the output for the wake edge, off in sleep
XN_HOLDA HOLD_N DWL_R VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; falls only on untimed edges
XN_HOLDB HOLD_N SLEEP_L VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; falls only on untimed edges
XP_PREA PRE_N CLKB VDD VDD sg13_lv_pmos w=2.5u l=0.13u  ; 16 precharge gates and 50 fF, about 65 fF, high ahead of RWL_EN
XP_PREB PRE_N HOLD_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; holds PRE_N high after CLK falls, and for sleep entry
XN_PREA PRE_N CLKB PRE_1 VSS sg13_lv_nmos w=2.0u l=0.13u  ; two-high stack, precharge on within 0.2 ns at ss
XN_PREB PRE_1 HOLD_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u  ; off in sleep, so the CLKB device above it floats near VDD and does not tunnel

* OUTPUT ENABLE DELAY
* Odd stages copy the cell read stack (two 0.6u NMOS in series) into a gate load, so the
* delay follows RBL discharge over the corners. At ss DOEN opens 0.69 ns after DWL_R, 0.38 ns after the
* sense output of the schematic column and about 0.2 ns after that of the drawn one (0.47 ns from RWL).
* The gate loads tunnel about 0.35 nA each at tt with their gate at VDD, so SLP pulls DLY_1 low in sleep
* and both loads then sit at VSS. DOEN stays low, since CLKI is low whenever SLP moves. The chain runs
* from VDDP, so DOEN_DELAY is near VSS in sleep; it only opens DOEN together with CLKI.
XN_DLY1A DLY_1 DWL_R DLY_1S VSS sg13_lv_nmos w=0.60u l=0.13u  ; read stack copy, the cell's 0.6 um pair
XN_DLY1B DLY_1S DWL_R VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; read stack copy, the cell's 0.6 um pair
XP_DLY1 DLY_1 DWL_R DLY_1P VDDP sg13_lv_pmos w=0.30u l=0.13u  ; resets during the low phase, untimed
XP_DLY1S DLY_1P SLP VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; no reset in sleep
XN_DLY1S DLY_1 SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, about 0.2 fF on a 7 fF stage
XC_DLY1 VSS DLY_1 VSS VSS sg13_lv_nmos w=0.8u l=0.8u  ; gate load standing in for RBL, sets the stage delay
XN_DLY2 DLY_2 DLY_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives one stage
XP_DLY2 DLY_2 DLY_1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; twice the NMOS for a balanced edge
XN_DLY3A DLY_3 DLY_2 DLY_3S VSS sg13_lv_nmos w=0.60u l=0.13u  ; read stack copy, the cell's 0.6 um pair
XN_DLY3B DLY_3S DLY_2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; read stack copy, the cell's 0.6 um pair
XP_DLY3 DLY_3 DLY_2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; resets during the low phase, untimed
XC_DLY3 VSS DLY_3 VSS VSS sg13_lv_nmos w=0.8u l=0.8u  ; gate load standing in for RBL, sets the stage delay
XN_DLY4 DOEN_DELAY DLY_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives one gate pair
XP_DLY4 DOEN_DELAY DLY_3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; twice the NMOS for a balanced edge

* OUTPUT ENABLE
* DOEN = CLKI & DOEN_DELAY. DWL_R only rises in read cycles, so DOEN stays low in write-only and idle cycles.
XN_DOENA DOEN_OFF DOEN_DELAY DOEN_1 VSS sg13_lv_nmos w=0.6u l=0.13u  ; two-high stack, the late input nearest the output
XN_DOENB DOEN_1 CLKI VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; two-high stack, sized with its top device
XP_DOENA DOEN_OFF DOEN_DELAY VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; drives one inverter
XP_DOENB DOEN_OFF CLKI VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; drives one inverter, closes DOEN as CLK falls
XN_DOEN DOEN DOEN_OFF VSS VSS sg13_lv_nmos w=1.0u l=0.13u  ; 16 output latches and 50 fF, about 70 fF
XP_DOEN DOEN DOEN_OFF VDD VDD sg13_lv_pmos w=3.0u l=0.26u  ; the rise is on the access path, long channel at a cost the read's slack covers
.ends rf_ctrl
