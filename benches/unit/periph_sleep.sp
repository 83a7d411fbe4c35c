periphery blocks asleep with the clock stopped, supply current of each
.include ../../spice/rf_predec.sp
.include ../../spice/rf_rowdec.sp
.include ../../spice/rf_ctrl.sp
.include ../../spice/rf_dout.sp
.include ../../spice/rf_footdrv.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vrowdec vdd vdd_rowdec 0
Vctrl vdd vdd_ctrl 0
Vdout0 vdd vdd_dout0 0
Vdout1 vdd vdd_dout1 0
Vfootdrv vdd vdd_footdrv 0
Vhigh high 0 {vdd}

* ROW DECODER, EN low, address 0
XDEC wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl
+ 0 0 0 0 en 0 vdd_rowdec 0 rf_rowdec
Ven en 0 0

* CONTROL, CLK low, SLEEP high, every other input low
XCTRL wa_l0 wa_l1 wa_l2 wa_l3 ra_l0 ra_l1 ra_l2 ra_l3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wwl_en rwl_en wden pre_n doen slp slp_n 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 high dwl_w dwl_r 0 wl_hold vdd_ctrl vdd_ctrl 0 rf_ctrl
Vdwlw dwl_w 0 0
Vdwlr dwl_r 0 0

* OUTPUT LATCHES, DOEN low, one holding 0 and one holding 1
XDOUT0 q0 so doen_off vdd_dout0 0 rf_dout
XDOUT1 q1 so doen_off vdd_dout1 0 rf_dout
Vso so 0 {vdd}
Vdoen doen_off 0 0
.ic v(xdout0.store)=0 v(xdout1.store)={vdd}

* FOOTER DRIVER, SLP high, code 7
XFOOT fon g0 g1 g2 g3 g4 g5 g6 g7 high high high 0 0 0 0 0 high 0 vdd_footdrv 0 rf_footdrv

.control
set num_threads=1
tran 1n 100n
let last = length(time) - 1
let rowdec_na = 1e9 * i(vrowdec)[last]
let ctrl_na = 1e9 * i(vctrl)[last]
let dout_q1_na = 1e9 * i(vdout0)[last]
let dout_q0_na = 1e9 * i(vdout1)[last]
let footdrv_na = 1e9 * i(vfootdrv)[last]
let q_low = v(q1)[last]
let q_high = v(q0)[last]
print rowdec_na ctrl_na dout_q1_na dout_q0_na footdrv_na q_low q_high
.endc
.end
