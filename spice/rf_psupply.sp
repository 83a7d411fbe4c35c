* rf16x16 periphery supply: header from VDD to VDDP, its gate driver and the periphery-good detector
.subckt rf_psupply VDDP PGOOD SLP_N VDD VSS

* GATE DRIVER
XGP HDR_OFF SLP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; sleep entry is not timed
XGN HDR_OFF SLP_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; turns the header on within about 0.1 ns at ss

* HEADER
* One finger, since in the kit's model a finger of 12 um or less leaks several times more per um. At 24 um and
* L 0.26 um the whole switched domain is back above 95% of VDD within about 1.0 ns at ss, and the header leaks
* less than a 12 um one at every corner (benches/unit/periph_supply.sp).
XH VDDP HDR_OFF VDD VDD sg13_lv_pmos w=24u l=0.26u  ; one finger, sized above

* PERIPHERY GOOD
* Reads VDDP itself, on VDD. Three minimum NMOS in series against a 1 um PMOS put the trip at 0.56 to
* 0.63 VDD over the corners; a single long NMOS only reached 0.47 to 0.53, because the kit's long
* channel has the lower threshold.
XDP1 VDDP_LOW VDDP VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; strong pull-up for a high trip point
XDN1 VDDP_LOW VDDP DET_1 VSS sg13_lv_nmos w=0.15u l=0.13u  ; three-high stack, gates at VSS in sleep
XDN2 DET_1 VDDP DET_2 VSS sg13_lv_nmos w=0.15u l=0.13u
XDN3 DET_2 VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPG PGOOD VDDP_LOW VDD VDD sg13_lv_pmos w=0.3u l=0.26u  ; off in sleep, long channel
XNG PGOOD VDDP_LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, on in sleep
.ends rf_psupply
