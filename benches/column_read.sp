rf16x16 column read, RWL rising to SO rising, worst stored pattern

* SUPPLY
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5

* COLUMN
* Row 15 is farthest from the sense and stores 0, so its read stack discharges RBL. Every other row
* stores 1 and keeps its read stack off.
XCOL so wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ dl wden pre_n slp fon ga gb gc vvss vdd vdd 0 rf_column
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0

* CLOCK EDGE
* One edge at 1 ns releases precharge through one stage and raises RWL15 through three, so PRE_N is
* high before the word line moves, as rf_ctrl orders them.
Vclk clk_src 0 PWL(0 0 1n 0 1.05n {vdd})
XB_CLK clk clk_src vdd 0 sg13g2_buf_4

* PRECHARGE RELEASE
* PRE_N carries the precharge gates of the other 15 columns (15 x 0.6 um) and its wire.
XB_PRE pre_n clk vdd 0 sg13g2_buf_8
XL_PRE vdd pre_n vdd vdd sg13_lv_pmos w=9u l=0.13u
C_PRE pre_n 0 50f  ; wire estimate, one line across the columns

* READ WORD LINE
* The last two stages of rf_rowdec's word-line driver at its own sizes, loaded by the read-access gates
* (0.6 um each) and the drawn word line of the other 15 columns.
XB_RWL rwl_in clk vdd 0 sg13g2_buf_1
XP_SEL sel_n rwl_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN_SEL sel_n rwl_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP_WL rwl15 sel_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XN_WL rwl15 sel_n 0 0 sg13_lv_nmos w=1.0u l=0.13u
XL_RWL 0 rwl15 0 0 sg13_lv_nmos w=9u l=0.13u
C_RWL rwl15 0 15.4f  ; 15 more columns of the extracted RWL wire, 1.03 fF each

* HELD INPUTS
* Other word lines, write data path and clamp group selects held low, active footer pair on.
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
XB_WWL0 wwl0 low_src vdd 0 sg13g2_buf_1
XB_WWL1 wwl1 low_src vdd 0 sg13g2_buf_1
XB_WWL2 wwl2 low_src vdd 0 sg13g2_buf_1
XB_WWL3 wwl3 low_src vdd 0 sg13g2_buf_1
XB_WWL4 wwl4 low_src vdd 0 sg13g2_buf_1
XB_WWL5 wwl5 low_src vdd 0 sg13g2_buf_1
XB_WWL6 wwl6 low_src vdd 0 sg13g2_buf_1
XB_WWL7 wwl7 low_src vdd 0 sg13g2_buf_1
XB_WWL8 wwl8 low_src vdd 0 sg13g2_buf_1
XB_WWL9 wwl9 low_src vdd 0 sg13g2_buf_1
XB_WWL10 wwl10 low_src vdd 0 sg13g2_buf_1
XB_WWL11 wwl11 low_src vdd 0 sg13g2_buf_1
XB_WWL12 wwl12 low_src vdd 0 sg13g2_buf_1
XB_WWL13 wwl13 low_src vdd 0 sg13g2_buf_1
XB_WWL14 wwl14 low_src vdd 0 sg13g2_buf_1
XB_WWL15 wwl15 low_src vdd 0 sg13g2_buf_1
XB_RWL0 rwl0 low_src vdd 0 sg13g2_buf_1
XB_RWL1 rwl1 low_src vdd 0 sg13g2_buf_1
XB_RWL2 rwl2 low_src vdd 0 sg13g2_buf_1
XB_RWL3 rwl3 low_src vdd 0 sg13g2_buf_1
XB_RWL4 rwl4 low_src vdd 0 sg13g2_buf_1
XB_RWL5 rwl5 low_src vdd 0 sg13g2_buf_1
XB_RWL6 rwl6 low_src vdd 0 sg13g2_buf_1
XB_RWL7 rwl7 low_src vdd 0 sg13g2_buf_1
XB_RWL8 rwl8 low_src vdd 0 sg13g2_buf_1
XB_RWL9 rwl9 low_src vdd 0 sg13g2_buf_1
XB_RWL10 rwl10 low_src vdd 0 sg13g2_buf_1
XB_RWL11 rwl11 low_src vdd 0 sg13g2_buf_1
XB_RWL12 rwl12 low_src vdd 0 sg13g2_buf_1
XB_RWL13 rwl13 low_src vdd 0 sg13g2_buf_1
XB_RWL14 rwl14 low_src vdd 0 sg13g2_buf_1
XB_DL dl low_src vdd 0 sg13g2_buf_1
XB_WDEN wden low_src vdd 0 sg13g2_buf_1
XB_SLP slp low_src vdd 0 sg13g2_buf_1
XB_FON fon high_src vdd 0 sg13g2_buf_1
XB_GA ga low_src vdd 0 sg13g2_buf_1
XB_GB gb low_src vdd 0 sg13g2_buf_1
XB_GC gc low_src vdd 0 sg13g2_buf_1

* SENSE OUTPUT LOAD
* The closed pass gate of rf_dout, as it stands while the sense resolves.
XN_DOUT so 0 store 0 sg13_lv_nmos w=0.45u l=0.13u
XP_DOUT so vdd store vdd sg13_lv_pmos w=0.45u l=0.13u

.control
set num_threads=1
save v(rwl15) v(so) v(pre_n) v(vdd_src)
tran 2p 3n

* MEASUREMENTS
let half = v(vdd_src)[0] / 2
meas tran t_rwl_so TRIG v(rwl15) VAL=$&half RISE=1 TARG v(so) VAL=$&half RISE=1
meas tran t_pre_lead TRIG v(pre_n) VAL=$&half RISE=1 TARG v(rwl15) VAL=$&half RISE=1
let t_rwl_so_ns = t_rwl_so * 1e9
let pre_n_lead_ps = t_pre_lead * 1e12
echo "t_rwl_so_ns = $&t_rwl_so_ns"
echo "pre_n_lead_ps = $&pre_n_lead_ps"
quit
.endc
.end
