.subckt rf_dout Q SO DOEN VDD VSS

* ENABLE COMPLEMENT
XN0 DOEN_N DOEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, two gates in this slice
XP0 DOEN_N DOEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; twice the NMOS for a balanced edge

* INPUT GATE
XN1 SO DOEN STORE VSS sg13_lv_nmos w=0.30u l=0.13u  ; passes a low SO onto STORE, 16 of them load DOEN
XP1 SO DOEN_N STORE VDD sg13_lv_pmos w=0.30u l=0.26u  ; passes a high SO, which the NMOS half only starts
* In sleep SO is clamped low, so a STORE at VDD leaks through the closed gate into SO and its keeper makes
* up the loss. The 0.3 um pair with a long-channel PMOS cuts that from 5.5 to 3.3 nA a slice at ff 85 C
* for 87 ps more from DOEN to a falling Q at ss.

* STORAGE LOOP
XN2 STORE_N STORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives only the keeper
XP2 STORE_N STORE VDD VDD sg13_lv_pmos w=0.15u l=0.26u  ; drives only the keeper, long channel as it is off for every STORE at VDD
XP3 HOLD_P STORE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum keeper, two-high stack for low leakage
XP4 STORE DOEN HOLD_P VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper off while the gate is open
XN4 STORE DOEN_N HOLD_N VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper off while the gate is open
XN3 HOLD_N STORE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum keeper, two-high stack for low leakage

* Q BUFFER
XN5 Q STORE VSS VSS sg13_lv_nmos w=0.40u l=0.13u  ; flop D pin and 10 fF of wire in about 0.15 ns at ss, kept small for leakage
XP5 Q STORE VDD VDD sg13_lv_pmos w=0.80u l=0.26u  ; long channel, off in sleep for every Q that holds 0
.ends rf_dout
