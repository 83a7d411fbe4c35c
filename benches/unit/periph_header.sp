row decoders on a switched supply: header leakage, wake charge and restore time
.include ../../spice/rf_predec.sp
.include ../../spice/rf_rowdec.sp

.param wh=20u
.option method=gear

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_clamp vdd_clamp 0 {vdd}
* SLP falls at 20 ns and wakes the switched supply
Vslp slp 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
XHEAD vddp slp vdd vdd sg13_lv_pmos w={wh} l=0.13u  ; header under test
Vhead vddp vddp_meter 0
Vwhole vdd vdd_whole 0

* BOTH DECODERS, inputs at their sleep levels
XWDEC wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 dwl_w
+ 0 0 0 0 0 0 vddp_meter 0 rf_rowdec
XRDEC rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 dwl_r
+ 0 0 0 0 0 0 vddp_meter 0 rf_rowdec

* WORD-LINE CLAMPS
* Each line is held low by a minimum NMOS on SLP while the decoders are off.
.subckt wl_clamp WL SLP VSS
XC WL SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
XCW0 wwl0 slp 0 wl_clamp
XCW1 wwl1 slp 0 wl_clamp
XCW2 wwl2 slp 0 wl_clamp
XCW3 wwl3 slp 0 wl_clamp
XCW4 wwl4 slp 0 wl_clamp
XCW5 wwl5 slp 0 wl_clamp
XCW6 wwl6 slp 0 wl_clamp
XCW7 wwl7 slp 0 wl_clamp
XCW8 wwl8 slp 0 wl_clamp
XCW9 wwl9 slp 0 wl_clamp
XCW10 wwl10 slp 0 wl_clamp
XCW11 wwl11 slp 0 wl_clamp
XCW12 wwl12 slp 0 wl_clamp
XCW13 wwl13 slp 0 wl_clamp
XCW14 wwl14 slp 0 wl_clamp
XCW15 wwl15 slp 0 wl_clamp
XCWD dwl_w slp 0 wl_clamp
XCR0 rwl0 slp 0 wl_clamp
XCR1 rwl1 slp 0 wl_clamp
XCR2 rwl2 slp 0 wl_clamp
XCR3 rwl3 slp 0 wl_clamp
XCR4 rwl4 slp 0 wl_clamp
XCR5 rwl5 slp 0 wl_clamp
XCR6 rwl6 slp 0 wl_clamp
XCR7 rwl7 slp 0 wl_clamp
XCR8 rwl8 slp 0 wl_clamp
XCR9 rwl9 slp 0 wl_clamp
XCR10 rwl10 slp 0 wl_clamp
XCR11 rwl11 slp 0 wl_clamp
XCR12 rwl12 slp 0 wl_clamp
XCR13 rwl13 slp 0 wl_clamp
XCR14 rwl14 slp 0 wl_clamp
XCR15 rwl15 slp 0 wl_clamp
XCRD dwl_r slp 0 wl_clamp

* THE SAME DECODERS UNSWITCHED, for the leakage saved
XWDEC_ON uwl0 uwl1 uwl2 uwl3 uwl4 uwl5 uwl6 uwl7 uwl8 uwl9 uwl10 uwl11 uwl12 uwl13 uwl14 uwl15 udwl
+ 0 0 0 0 0 0 vdd_whole 0 rf_rowdec
XRDEC_ON vwl0 vwl1 vwl2 vwl3 vwl4 vwl5 vwl6 vwl7 vwl8 vwl9 vwl10 vwl11 vwl12 vwl13 vwl14 vwl15 vdwl
+ 0 0 0 0 0 0 vdd_whole 0 rf_rowdec

.control
set num_threads=1
op
let switched_na = 1e9 * (-i(vdd) - i(vwhole))
let unswitched_na = 1e9 * i(vwhole)
let slp_gate_na = -1e9 * i(vslp)
let supply_off = v(vddp)
print switched_na unswitched_na slp_gate_na supply_off
tran 10p 100n
let supply = -i(vdd) - i(vwhole)
meas tran after_a find supply at=100n
meas tran charge integ supply from=20n to=100n
meas tran restored when v(vddp)={0.95 * vdd} rise=1
meas tran wl_peak max v(wwl5) from=20n to=100n
meas tran rwl_peak max v(rwl5) from=20n to=100n
let after_na = 1e9 * after_a
let wake_pc = 1e12 * (charge - after_a * 80e-9)
let restore_ns = 1e9 * (restored - 20e-9)
let saved_na = op1.unswitched_na - op1.switched_na - op1.slp_gate_na
let break_even_ms = 1e3 * wake_pc * 1e-12 / (saved_na * 1e-9)
print after_na wake_pc restore_ns wl_peak rwl_peak saved_na break_even_ms
.endc
.end
