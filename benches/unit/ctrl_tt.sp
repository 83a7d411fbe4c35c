rf16x16 rf_ctrl and rf_dout unit test
.include ../../spice/rf_ctrl.sp
.include ../../spice/rf_dout.sp

* SUPPLY
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5

* CLOCK
* Rises at 5 ns and every 10 ns after.
Vclk clk_src 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0) r=5n
XB_CLK clk clk_src vdd 0 sg13g2_buf_4

* INPUTS
* Inputs move 1 ns after CLK falls. Cycles: 0 write, 1 read of a 0, 2 read of a 1, 3 idle,
* 4 to 6 asleep with both enables asserted, 7 read of a 0 after SLEEP falls 1 ns before CLK rises.
Vwe we_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 41n 0 41.05n {vdd} 71n {vdd} 71.05n 0)
Vre re_src 0 PWL(0 0 11n 0 11.05n {vdd} 31n {vdd} 31.05n 0 41n 0 41.05n {vdd} 81n {vdd} 81.05n 0)
Vsleep sleep_src 0 PWL(0 0 41n 0 41.05n {vdd} 74n {vdd} 74.05n 0)
Vwa0 wa0_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0)
Vwa1 wa1_src 0 PWL(0 0 11n 0 11.05n {vdd})
Vwa2 wa2_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0)
Vwa3 wa3_src 0 PWL(0 0 11n 0 11.05n {vdd})
Vra0 ra0_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 41n 0 41.05n 0)
Vra1 ra1_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 41n 0 41.05n {vdd})
Vra2 ra2_src 0 PWL(0 0 11n 0 11.05n 0 21n 0 21.05n {vdd} 41n {vdd} 41.05n {vdd})
Vra3 ra3_src 0 PWL(0 0 11n 0 11.05n 0 21n 0 21.05n {vdd} 41n {vdd} 41.05n 0)
Vd_even d_even_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0)
Vd_odd d_odd_src 0 PWL(0 0 11n 0 11.05n {vdd})
Vread_zero read_zero_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 41n 0 41.05n {vdd} 81n {vdd} 81.05n 0)

XB_WE we we_src vdd 0 sg13g2_buf_1
XB_RE re re_src vdd 0 sg13g2_buf_1
XB_SLEEP sleep sleep_src vdd 0 sg13g2_buf_1
XB_WA0 wa0 wa0_src vdd 0 sg13g2_buf_1
XB_WA1 wa1 wa1_src vdd 0 sg13g2_buf_1
XB_WA2 wa2 wa2_src vdd 0 sg13g2_buf_1
XB_WA3 wa3 wa3_src vdd 0 sg13g2_buf_1
XB_RA0 ra0 ra0_src vdd 0 sg13g2_buf_1
XB_RA1 ra1 ra1_src vdd 0 sg13g2_buf_1
XB_RA2 ra2 ra2_src vdd 0 sg13g2_buf_1
XB_RA3 ra3 ra3_src vdd 0 sg13g2_buf_1
XB_D0 d0 d_even_src vdd 0 sg13g2_buf_1
XB_D1 d1 d_odd_src vdd 0 sg13g2_buf_1
XB_D2 d2 d_even_src vdd 0 sg13g2_buf_1
XB_D3 d3 d_odd_src vdd 0 sg13g2_buf_1
XB_D4 d4 d_even_src vdd 0 sg13g2_buf_1
XB_D5 d5 d_odd_src vdd 0 sg13g2_buf_1
XB_D6 d6 d_even_src vdd 0 sg13g2_buf_1
XB_D7 d7 d_odd_src vdd 0 sg13g2_buf_1
XB_D8 d8 d_even_src vdd 0 sg13g2_buf_1
XB_D9 d9 d_odd_src vdd 0 sg13g2_buf_1
XB_D10 d10 d_even_src vdd 0 sg13g2_buf_1
XB_D11 d11 d_odd_src vdd 0 sg13g2_buf_1
XB_D12 d12 d_even_src vdd 0 sg13g2_buf_1
XB_D13 d13 d_odd_src vdd 0 sg13g2_buf_1
XB_D14 d14 d_even_src vdd 0 sg13g2_buf_1
XB_D15 d15 d_odd_src vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xctrl wa_l0 wa_l1 wa_l2 wa_l3 ra_l0 ra_l1 ra_l2 ra_l3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wwl_en rwl_en wden pre_n doen slp slp_n clk we wa0 wa1 wa2 wa3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ re ra0 ra1 ra2 ra3 sleep dwl_w dwl_r vdd wl_hold vdd vdd 0 rf_ctrl
Xdout q so doen vdd 0 rf_dout

* DUMMY WORD LINES
* Kit delay cells stand in for the row decoders, about 0.4 ns from EN to the far end at tt.
XDWL_W dwl_w wwl_en vdd 0 sg13g2_dlygate4sd3_1
C_DWL_W dwl_w 0 10f
XDWL_R dwl_r rwl_en vdd 0 sg13g2_dlygate4sd3_1
C_DWL_R dwl_r 0 10f

* SENSE OUTPUT
* RBL falls about 0.5 ns after DWL_R in reads of a 0, and SO follows through a kit inverter.
XRBL_1 rbl_late1 rwl_en vdd 0 sg13g2_dlygate4sd3_1
XRBL_2 rbl_late2 rbl_late1 vdd 0 sg13g2_dlygate4sd3_1
XRBL_3 rbl_late3 rbl_late2 vdd 0 sg13g2_dlygate4sd1_1
XRBL rbl rbl_late3 read_zero vdd 0 sg13g2_nand2_1
XB_READ_ZERO read_zero read_zero_src vdd 0 sg13g2_buf_1
XSO so rbl vdd 0 sg13g2_inv_1

* LOADS
* Address latches: three NAND3 inputs and a local inverter of a predecoder each.
XLN_WA_L0 0 wa_l0 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_WA_L0 vdd wa_l0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_WA_L0 wa_l0 0 10f  ; wire estimate
XLN_WA_L1 0 wa_l1 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_WA_L1 vdd wa_l1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_WA_L1 wa_l1 0 10f  ; wire estimate
XLN_WA_L2 0 wa_l2 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_WA_L2 vdd wa_l2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_WA_L2 wa_l2 0 10f  ; wire estimate
XLN_WA_L3 0 wa_l3 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_WA_L3 vdd wa_l3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_WA_L3 wa_l3 0 10f  ; wire estimate
XLN_RA_L0 0 ra_l0 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_RA_L0 vdd ra_l0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_RA_L0 ra_l0 0 10f  ; wire estimate
XLN_RA_L1 0 ra_l1 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_RA_L1 vdd ra_l1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_RA_L1 ra_l1 0 10f  ; wire estimate
XLN_RA_L2 0 ra_l2 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_RA_L2 vdd ra_l2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_RA_L2 ra_l2 0 10f  ; wire estimate
XLN_RA_L3 0 ra_l3 0 0 sg13_lv_nmos w=1.2u l=0.13u
XLP_RA_L3 vdd ra_l3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
C_RA_L3 ra_l3 0 10f  ; wire estimate
* Data latches: one write-driver pair (two NAND2 inputs) each.
XLN_DL0 0 dl0 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL0 vdd dl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL0 dl0 0 10f  ; wire estimate
XLN_DL1 0 dl1 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL1 vdd dl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL1 dl1 0 10f  ; wire estimate
XLN_DL2 0 dl2 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL2 vdd dl2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL2 dl2 0 10f  ; wire estimate
XLN_DL3 0 dl3 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL3 vdd dl3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL3 dl3 0 10f  ; wire estimate
XLN_DL4 0 dl4 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL4 vdd dl4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL4 dl4 0 10f  ; wire estimate
XLN_DL5 0 dl5 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL5 vdd dl5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL5 dl5 0 10f  ; wire estimate
XLN_DL6 0 dl6 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL6 vdd dl6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL6 dl6 0 10f  ; wire estimate
XLN_DL7 0 dl7 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL7 vdd dl7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL7 dl7 0 10f  ; wire estimate
XLN_DL8 0 dl8 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL8 vdd dl8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL8 dl8 0 10f  ; wire estimate
XLN_DL9 0 dl9 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL9 vdd dl9 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL9 dl9 0 10f  ; wire estimate
XLN_DL10 0 dl10 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL10 vdd dl10 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL10 dl10 0 10f  ; wire estimate
XLN_DL11 0 dl11 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL11 vdd dl11 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL11 dl11 0 10f  ; wire estimate
XLN_DL12 0 dl12 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL12 vdd dl12 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL12 dl12 0 10f  ; wire estimate
XLN_DL13 0 dl13 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL13 vdd dl13 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL13 dl13 0 10f  ; wire estimate
XLN_DL14 0 dl14 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL14 vdd dl14 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL14 dl14 0 10f  ; wire estimate
XLN_DL15 0 dl15 0 0 sg13_lv_nmos w=1.0u l=0.13u
XLP_DL15 vdd dl15 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_DL15 dl15 0 10f  ; wire estimate
* Enables: four NAND3 inputs of a row decoder each, the dummy path gate is the delay cell above.
XLN_WWL_EN 0 wwl_en 0 0 sg13_lv_nmos w=2.0u l=0.13u
XLP_WWL_EN vdd wwl_en vdd vdd sg13_lv_pmos w=2.0u l=0.13u
C_WWL_EN wwl_en 0 10f  ; wire estimate
XLN_RWL_EN 0 rwl_en 0 0 sg13_lv_nmos w=2.0u l=0.13u
XLP_RWL_EN vdd rwl_en vdd vdd sg13_lv_pmos w=2.0u l=0.13u
C_RWL_EN rwl_en 0 10f  ; wire estimate
* WDEN: 32 write-driver NAND2 inputs.
XLN_WDEN 0 wden 0 0 sg13_lv_nmos w=16u l=0.13u
XLP_WDEN vdd wden vdd vdd sg13_lv_pmos w=16u l=0.13u
C_WDEN wden 0 50f  ; wire estimate
* PRE_N: 16 precharge PMOS.
XLP_PRE_N vdd pre_n vdd vdd sg13_lv_pmos w=9.6u l=0.13u
C_PRE_N pre_n 0 50f  ; wire estimate
* DOEN: 15 more output latches.
Xdout_load1 q_load1 0 doen vdd 0 rf_dout
Xdout_load2 q_load2 0 doen vdd 0 rf_dout
Xdout_load3 q_load3 0 doen vdd 0 rf_dout
Xdout_load4 q_load4 0 doen vdd 0 rf_dout
Xdout_load5 q_load5 0 doen vdd 0 rf_dout
Xdout_load6 q_load6 0 doen vdd 0 rf_dout
Xdout_load7 q_load7 0 doen vdd 0 rf_dout
Xdout_load8 q_load8 0 doen vdd 0 rf_dout
Xdout_load9 q_load9 0 doen vdd 0 rf_dout
Xdout_load10 q_load10 0 doen vdd 0 rf_dout
Xdout_load11 q_load11 0 doen vdd 0 rf_dout
Xdout_load12 q_load12 0 doen vdd 0 rf_dout
Xdout_load13 q_load13 0 doen vdd 0 rf_dout
Xdout_load14 q_load14 0 doen vdd 0 rf_dout
Xdout_load15 q_load15 0 doen vdd 0 rf_dout
C_DOEN doen 0 50f  ; wire estimate
* SLP: 16 RBL clamps and the footer driver, SLP_N: the footer driver.
XLN_SLP 0 slp 0 0 sg13_lv_nmos w=5.3u l=0.13u
XLP_SLP vdd slp vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_SLP slp 0 50f  ; wire estimate
XLN_SLP_N 0 slp_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLP_SLP_N vdd slp_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
C_SLP_N slp_n 0 10f  ; wire estimate
* Q: an output flop held in reset, and wire.
XQ_FLOP q_flop 0 q 0 vdd 0 sg13g2_dfrbpq_1
C_Q q 0 10f  ; wire estimate

* START STATE
* Q starts high, so the first read moves it.
.ic v(xdout.store)=0
.ic v(xdout_load1.store)=0
.ic v(xdout_load2.store)=0
.ic v(xdout_load3.store)=0
.ic v(xdout_load4.store)=0
.ic v(xdout_load5.store)=0
.ic v(xdout_load6.store)=0
.ic v(xdout_load7.store)=0
.ic v(xdout_load8.store)=0
.ic v(xdout_load9.store)=0
.ic v(xdout_load10.store)=0
.ic v(xdout_load11.store)=0
.ic v(xdout_load12.store)=0
.ic v(xdout_load13.store)=0
.ic v(xdout_load14.store)=0
.ic v(xdout_load15.store)=0

* MEASUREMENTS
* Write cycle
.meas tran wden_fall_delay TRIG v(dwl_w) VAL='vdd/2' FALL=1 TARG v(wden) VAL='vdd/2' FALL=1
.meas tran wden_after_dwl_ps param='wden_fall_delay*1e12'
.meas tran wden_rise_delay TRIG v(wwl_en) VAL='vdd/2' RISE=1 TARG v(wden) VAL='vdd/2' RISE=1
.meas tran wden_rise_after_en_ps param='wden_rise_delay*1e12'

* Reads, from CLK rising at 15, 25 and 75 ns
.meas tran pre_lead_1 TRIG v(pre_n) VAL='vdd/2' RISE=1 TD=14n TARG v(rwl_en) VAL='vdd/2' RISE=1 TD=14n
.meas tran pre_lead_2 TRIG v(pre_n) VAL='vdd/2' RISE=1 TD=24n TARG v(rwl_en) VAL='vdd/2' RISE=1 TD=24n
.meas tran pre_lead_3 TRIG v(pre_n) VAL='vdd/2' RISE=1 TD=74.5n TARG v(rwl_en) VAL='vdd/2' RISE=1 TD=74.5n
.meas tran pre_n_rise_before_en_ps param='min(min(pre_lead_1, pre_lead_2), pre_lead_3)*1e12'

.meas tran doen_lead_1 TRIG v(doen) VAL='vdd/2' FALL=1 TD=14n TARG v(pre_n) VAL='vdd/2' FALL=1 TD=19n
.meas tran doen_lead_2 TRIG v(doen) VAL='vdd/2' FALL=1 TD=24n TARG v(pre_n) VAL='vdd/2' FALL=1 TD=29n
.meas tran doen_lead_3 TRIG v(doen) VAL='vdd/2' FALL=1 TD=74.5n TARG v(pre_n) VAL='vdd/2' FALL=1 TD=79n
.meas tran doen_close_before_pre_ps param='min(min(doen_lead_1, doen_lead_2), doen_lead_3)*1e12'

.meas tran access_1 TRIG v(clk) VAL='vdd/2' RISE=1 TD=14n TARG v(q) VAL='vdd/2' CROSS=1 TD=14n
.meas tran access_2 TRIG v(clk) VAL='vdd/2' RISE=1 TD=24n TARG v(q) VAL='vdd/2' CROSS=1 TD=24n
.meas tran access_3 TRIG v(clk) VAL='vdd/2' RISE=1 TD=74.5n TARG v(q) VAL='vdd/2' CROSS=1 TD=74.5n
.meas tran clk_to_q_ns param='max(access_1, access_2)*1e9'
.meas tran clk_to_q_wake_ns param='access_3*1e9'

.meas tran so_lead_1 TRIG v(so) VAL='vdd/2' RISE=1 TD=14n TARG v(doen) VAL='vdd/2' RISE=1 TD=14n
.meas tran so_lead_3 TRIG v(so) VAL='vdd/2' RISE=1 TD=74.5n TARG v(doen) VAL='vdd/2' RISE=1 TD=74.5n
.meas tran so_before_doen_ps param='min(so_lead_1, so_lead_3)*1e12'
.meas tran so_delay_1 TRIG v(dwl_r) VAL='vdd/2' RISE=1 TD=14n TARG v(so) VAL='vdd/2' RISE=1 TD=14n
.meas tran so_after_dwl_ps param='so_delay_1*1e12'
.meas tran doen_delay_1 TRIG v(dwl_r) VAL='vdd/2' RISE=1 TD=14n TARG v(doen) VAL='vdd/2' RISE=1 TD=14n
.meas tran doen_after_dwl_ps param='doen_delay_1*1e12'

* Q holds through the write, idle and sleep cycles
.meas tran q_top_write MAX v(q) FROM=0.5n TO=15n
.meas tran q_bottom_write MIN v(q) FROM=0.5n TO=15n
.meas tran q_top_idle MAX v(q) FROM=30n TO=75n
.meas tran q_bottom_idle MIN v(q) FROM=30n TO=75n
.meas tran q_held_in_write_only param='(q_top_write - q_bottom_write < 0.1*vdd) ? ((q_top_idle - q_bottom_idle < 0.1*vdd) ? 1 : 0) : 0'

* Sleep, from SLEEP rising at 41 ns to its fall at 74 ns, with WE and RE asserted
.meas tran sleep_wwl_en MAX v(wwl_en) FROM=42.5n TO=74n
.meas tran sleep_rwl_en MAX v(rwl_en) FROM=42.5n TO=74n
.meas tran sleep_wden MAX v(wden) FROM=42.5n TO=74n
.meas tran sleep_pre_n MIN v(pre_n) FROM=42.5n TO=74n
.meas tran sleep_slp MIN v(slp) FROM=42.5n TO=74n
.meas tran sleep_ok param='(max(max(sleep_wwl_en, sleep_rwl_en), sleep_wden) < 0.1*vdd) ? ((min(sleep_pre_n, sleep_slp) > 0.9*vdd) ? 1 : 0) : 0'
.meas tran sleep_setup_delay TRIG v(sleep) VAL='vdd/2' FALL=1 TARG v(clk) VAL='vdd/2' RISE=1 TD=74n
.meas tran sleep_setup_ns param='sleep_setup_delay*1e9'
.meas tran wake_precharge_time TRIG v(pre_n) VAL='vdd/2' FALL=1 TD=74n TARG v(clk) VAL='vdd/2' RISE=1 TD=74n
.meas tran wake_precharge_ns param='wake_precharge_time*1e9'

.control
set num_threads=1
save v(clk) v(q) v(so) v(dwl_w) v(dwl_r) v(wwl_en) v(rwl_en) v(wden) v(pre_n) v(doen) v(slp) v(sleep) v(vdd_src)
tran 10p 90n

* Q crossings in each read, counted as changes of Q against VDD/2 between samples from CLK rising
* to the next CLK rising. Every read here moves Q, and the count furthest from one is printed.
let half = v(vdd_src)[0]/2
let high = v(q) gt half
let last = length(high) - 1
let change = abs(high[1,last] - high[0,last - 1])
let stamp = time[1,last]
let read_1 = mean(change * ((stamp gt 15n) and (stamp le 25n))) * length(change)
let read_2 = mean(change * ((stamp gt 25n) and (stamp le 35n))) * length(change)
let read_3 = mean(change * ((stamp gt 75n) and (stamp le 85n))) * length(change)
let worst = read_1
if abs(read_2 - 1) > abs(worst - 1)
  let worst = read_2
end
if abs(read_3 - 1) > abs(worst - 1)
  let worst = read_3
end
echo "q_crossings_in_read = $&worst"
quit
.endc
.end
