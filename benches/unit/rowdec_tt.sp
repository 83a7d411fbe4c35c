rf_rowdec unit bench, six addresses with EN pulses
.include ../../spice/rf_predec.sp
.include ../../spice/rf_rowdec.sp

* SUPPLY
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vsense vdd vdd_decoder 0

* INPUTS
* Addresses 0, 15, 5, 10, 3, 12 in 10 ns cycles. Addresses move at 0.5 ns into the cycle,
* EN is high from 2.5 ns to 7.5 ns.
Ven en_source 0 PWL(0 0
+ 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0
+ 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0
+ 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0
+ 32.5n 0 32.55n {vdd} 37.5n {vdd} 37.55n 0
+ 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0
+ 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
Va0 a0_source 0 PWL(0 0 10.5n 0 10.55n {vdd} 30.5n {vdd} 30.55n 0 40.5n 0 40.55n {vdd}
+ 50.5n {vdd} 50.55n 0)
Va1 a1_source 0 PWL(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd}
+ 50.5n {vdd} 50.55n 0)
Va2 a2_source 0 PWL(0 0 10.5n 0 10.55n {vdd} 30.5n {vdd} 30.55n 0 50.5n 0 50.55n {vdd})
Va3 a3_source 0 PWL(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd}
+ 40.5n {vdd} 40.55n 0 50.5n 0 50.55n {vdd})

XBEN en en_source vdd 0 sg13g2_buf_1
XBA0 a0 a0_source vdd 0 sg13g2_buf_1
XBA1 a1 a1_source vdd 0 sg13g2_buf_1
XBA2 a2 a2_source vdd 0 sg13g2_buf_1
XBA3 a3 a3_source vdd 0 sg13g2_buf_1

* DECODER
XDEC wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl
+ a0 a1 a2 a3 en 0 vdd_decoder 0 rf_rowdec

* WORD LINE LOADS
.subckt wl_load WL VSS
XG0 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG1 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG2 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG3 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG4 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG5 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG6 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG7 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG8 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG9 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG10 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG11 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG12 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG13 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG14 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG15 VSS WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
CW WL VSS 10f
.ends

XL0 wl0 0 wl_load
XL1 wl1 0 wl_load
XL2 wl2 0 wl_load
XL3 wl3 0 wl_load
XL4 wl4 0 wl_load
XL5 wl5 0 wl_load
XL6 wl6 0 wl_load
XL7 wl7 0 wl_load
XL8 wl8 0 wl_load
XL9 wl9 0 wl_load
XL10 wl10 0 wl_load
XL11 wl11 0 wl_load
XL12 wl12 0 wl_load
XL13 wl13 0 wl_load
XL14 wl14 0 wl_load
XL15 wl15 0 wl_load

* MEASUREMENTS
* one cycle each: TD is the cycle start, so every edge below is the first after it
.meas tran rise0 TRIG v(en) VAL='vdd/2' TD=0n RISE=1 TARG v(wl0) VAL='vdd/2' TD=0n RISE=1
.meas tran rise1 TRIG v(en) VAL='vdd/2' TD=10n RISE=1 TARG v(wl15) VAL='vdd/2' TD=10n RISE=1
.meas tran rise2 TRIG v(en) VAL='vdd/2' TD=20n RISE=1 TARG v(wl5) VAL='vdd/2' TD=20n RISE=1
.meas tran rise3 TRIG v(en) VAL='vdd/2' TD=30n RISE=1 TARG v(wl10) VAL='vdd/2' TD=30n RISE=1
.meas tran rise4 TRIG v(en) VAL='vdd/2' TD=40n RISE=1 TARG v(wl3) VAL='vdd/2' TD=40n RISE=1
.meas tran rise5 TRIG v(en) VAL='vdd/2' TD=50n RISE=1 TARG v(wl12) VAL='vdd/2' TD=50n RISE=1

.meas tran fall0 TRIG v(en) VAL='vdd/2' TD=0n FALL=1 TARG v(wl0) VAL='vdd/2' TD=0n FALL=1
.meas tran fall1 TRIG v(en) VAL='vdd/2' TD=10n FALL=1 TARG v(wl15) VAL='vdd/2' TD=10n FALL=1
.meas tran fall2 TRIG v(en) VAL='vdd/2' TD=20n FALL=1 TARG v(wl5) VAL='vdd/2' TD=20n FALL=1
.meas tran fall3 TRIG v(en) VAL='vdd/2' TD=30n FALL=1 TARG v(wl10) VAL='vdd/2' TD=30n FALL=1
.meas tran fall4 TRIG v(en) VAL='vdd/2' TD=40n FALL=1 TARG v(wl3) VAL='vdd/2' TD=40n FALL=1
.meas tran fall5 TRIG v(en) VAL='vdd/2' TD=50n FALL=1 TARG v(wl12) VAL='vdd/2' TD=50n FALL=1

.meas tran dummy_rise0 TRIG v(en) VAL='vdd/2' TD=0n RISE=1 TARG v(dwl) VAL='vdd/2' TD=0n RISE=1
.meas tran dummy_rise1 TRIG v(en) VAL='vdd/2' TD=10n RISE=1 TARG v(dwl) VAL='vdd/2' TD=10n RISE=1
.meas tran dummy_rise2 TRIG v(en) VAL='vdd/2' TD=20n RISE=1 TARG v(dwl) VAL='vdd/2' TD=20n RISE=1
.meas tran dummy_rise3 TRIG v(en) VAL='vdd/2' TD=30n RISE=1 TARG v(dwl) VAL='vdd/2' TD=30n RISE=1
.meas tran dummy_rise4 TRIG v(en) VAL='vdd/2' TD=40n RISE=1 TARG v(dwl) VAL='vdd/2' TD=40n RISE=1
.meas tran dummy_rise5 TRIG v(en) VAL='vdd/2' TD=50n RISE=1 TARG v(dwl) VAL='vdd/2' TD=50n RISE=1

.meas tran dummy_fall0 TRIG v(en) VAL='vdd/2' TD=0n FALL=1 TARG v(dwl) VAL='vdd/2' TD=0n FALL=1
.meas tran dummy_fall1 TRIG v(en) VAL='vdd/2' TD=10n FALL=1 TARG v(dwl) VAL='vdd/2' TD=10n FALL=1
.meas tran dummy_fall2 TRIG v(en) VAL='vdd/2' TD=20n FALL=1 TARG v(dwl) VAL='vdd/2' TD=20n FALL=1
.meas tran dummy_fall3 TRIG v(en) VAL='vdd/2' TD=30n FALL=1 TARG v(dwl) VAL='vdd/2' TD=30n FALL=1
.meas tran dummy_fall4 TRIG v(en) VAL='vdd/2' TD=40n FALL=1 TARG v(dwl) VAL='vdd/2' TD=40n FALL=1
.meas tran dummy_fall5 TRIG v(en) VAL='vdd/2' TD=50n FALL=1 TARG v(dwl) VAL='vdd/2' TD=50n FALL=1

.meas tran lag0 TRIG v(wl0) VAL='vdd/2' TD=0n FALL=1 TARG v(dwl) VAL='vdd/2' TD=0n FALL=1
.meas tran lag1 TRIG v(wl15) VAL='vdd/2' TD=10n FALL=1 TARG v(dwl) VAL='vdd/2' TD=10n FALL=1
.meas tran lag2 TRIG v(wl5) VAL='vdd/2' TD=20n FALL=1 TARG v(dwl) VAL='vdd/2' TD=20n FALL=1
.meas tran lag3 TRIG v(wl10) VAL='vdd/2' TD=30n FALL=1 TARG v(dwl) VAL='vdd/2' TD=30n FALL=1
.meas tran lag4 TRIG v(wl3) VAL='vdd/2' TD=40n FALL=1 TARG v(dwl) VAL='vdd/2' TD=40n FALL=1
.meas tran lag5 TRIG v(wl12) VAL='vdd/2' TD=50n FALL=1 TARG v(dwl) VAL='vdd/2' TD=50n FALL=1

.meas tran t_wl_rise_ns param='max(max(max(rise0, rise1), max(rise2, rise3)), max(rise4, rise5))*1e9'
.meas tran t_wl_fall_ns param='max(max(max(fall0, fall1), max(fall2, fall3)), max(fall4, fall5))*1e9'
.meas tran t_dwl_rise_ns param='max(max(max(dummy_rise0, dummy_rise1), max(dummy_rise2, dummy_rise3)), max(dummy_rise4, dummy_rise5))*1e9'
.meas tran t_dwl_fall_ns param='max(max(max(dummy_fall0, dummy_fall1), max(dummy_fall2, dummy_fall3)), max(dummy_fall4, dummy_fall5))*1e9'
.meas tran dwl_after_wl_ns param='min(min(min(lag0, lag1), min(lag2, lag3)), min(lag4, lag5))*1e9'

.control
set num_threads=1
save v(en) v(a0) v(a1) v(a2) v(a3) v(dwl) i(vsense)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* IDLE LEAKAGE
* Taken from an operating point with EN low, because in a transient the charge
* error on the word-line capacitance swamps a few nA.
op
let idle_na = i(vsense) * 1e9
echo "idd_idle_na = $&idle_na"

tran 20p 62n

* UNSELECTED WORD LINES
* The address is read back from the decoder's own inputs, so a word line counts as
* unselected at every instant that the address names another row, EN high or low.
let half = vecmax(v(en)) / 2
let address = (v(a0) gt half) + 2 * (v(a1) gt half) + 4 * (v(a2) gt half) + 8 * (v(a3) gt half)
let unselected_max = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = vecmax(v(wl$row) * (address ne $row))
  if peak > unselected_max
    let unselected_max = peak
  end
end
echo "unsel_wl_max_v = $&unselected_max"
quit
.endc

.end
