row decoders on the switched periphery supply: sleep current, restore, periphery good and word-line hold
.include ../../spice/rf_predec.sp
.include ../../spice/rf_rowdec.sp
.include ../../spice/rf_psupply.sp

.option method=gear

* SUPPLIES
Vdd vdd 0 {vdd}
Vwhole vdd vdd_whole 0
* SLP_N rises at 1 ns, as the sleep latch opens at the falling CLK edge of the wake
Vslpn slp_n 0 PWL(0 0 1n 0 1.05n {vdd})

* SWITCHED SUPPLY AND HOLD
* WL_HOLD = nand(SLP_N, PGOOD) with rf_ctrl's devices
XPSUP vddp pgood slp_n vdd 0 rf_psupply
XP_WLHA wl_hold slp_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XP_WLHB wl_hold pgood vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN_WLHA wl_hold pgood wlh_1 0 sg13_lv_nmos w=1.0u l=0.13u
XN_WLHB wlh_1 slp_n 0 0 sg13_lv_nmos w=1.0u l=0.13u
Chold wl_hold 0 30f  ; wire estimate, both decoders' clamp lines

* BOTH DECODERS, address 0, EN low
XWDEC wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 dwl_w
+ 0 0 0 0 0 wl_hold vddp 0 rf_rowdec
XRDEC rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 dwl_r
+ 0 0 0 0 0 wl_hold vddp 0 rf_rowdec

* WORD-LINE LOADS
* 16 cell gates and drawn wire, about 30 fF a line
Cw0 wwl0 0 30f
Cw5 wwl5 0 30f
Cr0 rwl0 0 30f
Cr5 rwl5 0 30f

* THE SAME DECODERS ON VDD, for the current saved
XWDEC_ON uwl0 uwl1 uwl2 uwl3 uwl4 uwl5 uwl6 uwl7 uwl8 uwl9 uwl10 uwl11 uwl12 uwl13 uwl14 uwl15 udwl
+ 0 0 0 0 0 0 vdd_whole 0 rf_rowdec
XRDEC_ON vwl0 vwl1 vwl2 vwl3 vwl4 vwl5 vwl6 vwl7 vwl8 vwl9 vwl10 vwl11 vwl12 vwl13 vwl14 vwl15 vdwl
+ 0 0 0 0 0 0 vdd_whole 0 rf_rowdec

.control
set num_threads=1
op
let unswitched_na = 1e9 * i(vwhole)
let switched_na = -1e9 * i(vdd) - unswitched_na
let supply_off = v(vddp)
print switched_na unswitched_na supply_off
tran 5p 8n
let switched = -i(vdd) - i(vwhole)
meas tran restored when v(vddp)={0.95 * vdd} rise=1
meas tran good when v(pgood)={0.5 * vdd} rise=1
meas tran released when v(wl_hold)={0.5 * vdd} fall=1
meas tran wwl_peak max v(wwl5) from=1n to=8n
meas tran rwl_peak max v(rwl5) from=1n to=8n
meas tran dwl_peak max v(dwl_r) from=1n to=8n
meas tran after_a find switched at=8n
meas tran charge integ switched from=1n to=8n
let restore_ns = 1e9 * (restored - 1.05e-9)
let good_ns = 1e9 * (good - 1.05e-9)
let release_ns = 1e9 * (released - 1.05e-9)
let wake_pc = 1e12 * (charge - after_a * 7e-9)
let saved_na = op1.unswitched_na - op1.switched_na
let break_even_us = 1e6 * wake_pc * 1e-12 / (saved_na * 1e-9)
print restore_ns good_ns release_ns wwl_peak rwl_peak dwl_peak wake_pc saved_na break_even_us
.endc
.end
