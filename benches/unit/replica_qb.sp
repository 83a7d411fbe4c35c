replica asleep on a rising rail: the currents at QB and the rail where the written 1 is lost
.include ../../spice/rf_bitcell.sp
.include ../../spice/rf_replica.sp
.option method=gear

* SUPPLIES
* The rail rises from VSS to VDD over one second, as in the bench's loss-rail ramp, with the replica written 1
* and every input at its sleep level (REP_D high).
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vforce vvss 0 PWL(0 0 1 {vdd})
XREP det vss vdd vss vvss vdda vdd vss rf_replica
.ic v(xrep.q)={vdd - 0.3} v(xrep.qb)=0

.control
set num_threads=1
save v(vdd) v(vvss) v(xrep.q) v(xrep.qb) v(xrep.rwblb) v(xrep.rfoot) @n.xrep.xpg_b.nsg13_lv_nmos[ids] @n.xrep.xpu_b.nsg13_lv_pmos[ids] @n.xrep.xpd_b.nsg13_lv_nmos[ids] @n.xrep.xrd.nsg13_lv_nmos[igs] @n.xrep.xrd.nsg13_lv_nmos[igd]
tran 0.5m 1
let access_pa = 1e12 * abs(@n.xrep.xpg_b.nsg13_lv_nmos[ids])
let pull_up_pa = 1e12 * abs(@n.xrep.xpu_b.nsg13_lv_pmos[ids])
let pull_down_pa = 1e12 * abs(@n.xrep.xpd_b.nsg13_lv_nmos[ids])
let read_gate_pa = 1e12 * abs(@n.xrep.xrd.nsg13_lv_nmos[igs] + @n.xrep.xrd.nsg13_lv_nmos[igd])
let lost = v(xrep.qb) - v(xrep.q)
meas tran loss_time when lost=0 rise=1
let supply = v(vdd)
let loss_rail = loss_time * supply[0]
* QB's currents 40 mV below the loss rail, where the 1 is still held
let probe_time = loss_time - 0.04 / supply[0]
meas tran access_qb_pa find access_pa at=$&probe_time
meas tran pull_up_qb_pa find pull_up_pa at=$&probe_time
meas tran pull_down_qb_pa find pull_down_pa at=$&probe_time
meas tran read_gate_qb_pa find read_gate_pa at=$&probe_time
meas tran rwblb find v(xrep.rwblb) at=$&probe_time
meas tran rfoot find v(xrep.rfoot) at=$&probe_time
print loss_rail
.endc
.end
