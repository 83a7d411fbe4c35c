* rf16x16 periphery supply: header from VDD to VDDP, its gate driver and the periphery-good detector
.subckt rf_psupply VDDP PGOOD SLP_N VDD VSS

* GATE DRIVER
XGP HDR_OFF SLP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; sleep entry is not timed
XGN HDR_OFF SLP_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; turns the header on within about 0.1 ns at ss

* HEADER
* One finger, since in the kit's model a finger of 12 um or less leaks several times more per um. At 24 um and
* L 0.26 um the whole switched domain is back above 95% of VDD within about 1.0 ns at ss, and the header leaks
* less than a 12 um one at every corner (benches/unit/periph_supply.sp).
XH VDDP HDR_OFF VDD VDD sg13_lv_pmos w=24u l=0.26u

* PERIPHERY GOOD
* Reads VDDP itself, on VDD. A weak NMOS against a strong PMOS puts the first trip near 0.7 VDD, and the
* second stage adds the decoders' settling time after the rail.
XDP1 VDDP_LOW VDDP VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; strong pull-up for a high trip point
XDN1 VDDP_LOW VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.26u  ; weak pull-down, its gate at VSS in sleep
XDP2 PGOOD VDDP_LOW VDD VDD sg13_lv_pmos w=0.3u l=0.26u  ; off in sleep, long channel
XDN2 PGOOD VDDP_LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, on in sleep
.ends rf_psupply
