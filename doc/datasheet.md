# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit two-port register file on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, 0 to 85 C) for always-on logic that keeps its state between samples. One port writes and one port reads in every cycle of one clock. Between accesses the array sleeps on a virtual ground rail (VVSS) held up by a binary-weighted NMOS and PMOS clamp in the footer of every column, which cuts the array's leakage while every cell keeps its data. The clamp's code is found by the macro itself after power-on: the calibration state machine rf_cal sleeps a handicapped replica cell at trial codes and keeps the weakest code at which the replica still holds.

Every figure below names the run that made it and says whether it comes from the model, from the schematic, or from a bench with the drawn column extracted (the other blocks as schematics).

## Block diagram

```
        WA[3:0] WE D[15:0]                          RA[3:0] RE
            |                                          |
   +--------v---------+                       +--------v---------+
   | rf_rowdec (write)|                       | rf_rowdec (read) |
   +--------+---------+                       +--------+---------+
            | WWL[15:0]                                | RWL[15:0]
   +--------v------------------------------------------v---------+     +---------+
   | 16 x rf_column: 16 x 8T cell, precharge, keeper, sense,      +-SO->| rf_dout +--> Q[15:0]
   | write drivers, footer slice (clamp groups and active path)   |     +---------+
   +-----------------------------+-------------------------------+
                                 | VVSS
   +-------------+   CODE[7:0]  +v---------------+   +----------------------+
   |   rf_cal    +------------->| rf_footdrv      |   | rf_replica, detector +--DET--+
   | (RTL, stock |   SLEEP ---->+-----------------+   +----------^-----------+       |
   |  flow)      +--REP_WE, REP_D, DET_EN-------------------------+                   |
   |             |<--------------------------------------------------------------------+
   +------^------+
   RST_N FUNC_RST_N CAL_START SLEEP_REQ CODE_OVR_EN CODE_OVR[7:0]
```

rf_ctrl (not drawn above) buffers CLK, latches the inputs while CLK is low, times precharge, the write release and the output latch, and latches SLEEP while CLK is low so that a change of SLEEP never cuts an access.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock of both ports and of rf_cal, 100 MHz bench clock |
| WE, WA[3:0], D[15:0] | in | write enable, address and data, taken while CLK is low and held while it is high |
| RE, RA[3:0] | in | read enable and address, taken while CLK is low |
| Q[15:0] | out | read data; changes once in a read cycle and holds through write-only and idle cycles |
| RST_N | in | power-on reset, asynchronous, active low; a calibration starts when it is released |
| FUNC_RST_N | in | functional reset, asynchronous, active low; keeps the calibrated code |
| CAL_START | in | recalibration request, one cycle high |
| SLEEP_REQ | in | sleep request |
| CODE_OVR_EN, CODE_OVR[7:0] | in | override of the calibrated code, sampled while RST_N is low |
| CAL_DONE, CAL_ERR, CAL_FLOOR | out | calibration status |
| CODE_OUT[7:0] | out | the calibrated or overridden code; during a calibration it keeps the last result (255 after a power-on reset without the override) |
| VDD, VSS | supply | 1.08 to 1.32 V |

SLEEP, CODE[7:0], REP_WE, REP_D, DET_EN and DET join rf_cal to the core, and SEQ_ON joins rf_cal to the header of its sequencer's domain. None of them is a pin of the macro.

## Modes

**Active.** The footer's active path is on and VVSS sits at VSS. A write and a read can take place in the same cycle. A read of the word written in the same cycle is not characterised, and the benches read a word one cycle after it is written at the earliest.

**Sleep.** With SLEEP_REQ high, rf_cal raises SLEEP, the footer's active path turns off and the clamp groups selected by CODE hold VVSS up, where the array's leakage and the clamp's current balance. Every word line is held low and both write bitlines are held high. Each column's read foot, tied to VSS while awake, is lifted from VDD (0.98 V at tt), and the read bitlines sleep high on their keepers with the sense outputs clamped low, so the read devices of cells storing 0 no longer tunnel to VSS. The row decoders, the read port's input latches and the output-enable delay run from a switched supply inside the core (rf_psupply), which turns off with the core's sleep state, and every word line is then held low by always-on clamps. At wake the switched supply is restored within the half cycle before the first access, and the word-line enables wait for a periphery-good detector on it (1.05 ns to 95% at ss, schematic unit deck). No access is allowed while the macro sleeps. The data are kept.

**Sleep with CLK stopped.** CLK may stop low once it has risen once more after the edge at which SLEEP rose. Right after a calibration rf_cal's sequencer domain turns off only at that edge, and a clock stopped sooner keeps it powered (58.6 nA at the kit's typical library, doc/retention.md) until CLK restarts. An override that starts the part asleep raises SLEEP with no edge and leaves the domain off, so CLK need not run. With the domain off, rf_cal's always-on hold keeps CODE, SLEEP and the status with no clock. To wake, CLK restarts with SLEEP_REQ low set up before its first rising edge n: SLEEP falls just after edge n, the core wakes at the falling edge of cycle n, and the first access is allowed at edge n+1. CLK must run through a calibration and while a start is pending.

**Calibration.** After the release of RST_N, and after CAL_START, rf_cal searches the clamp code. Its sequencer sits in a domain switched by a header of kit devices, powered while a start is pending or a calibration runs and never by SLEEP, so the trial sleeps run with the wait counter powered. Its outputs are isolated until the domain is up, and the domain's own reset clears its flip-flops only. While the macro is awake and not calibrating, the sequencer's clock is gated (1.7 uW in the domain at 100 MHz against 361 uW with the gate open, typical library; the transistor hold's own clocked power is not measured). For each trial code it turns the footer on, writes a 1 into the replica, sleeps the rail at the trial code for 2^25 cycles, wakes it and reads the replica's detector through two flip-flops. The search clears each bit of code 255 that still holds, highest first, and ends with a check step at the result. Trials below the threshold sleep the array on a rail that can lose data, so the array's contents are lost in a calibration and must be written again after it. No access is allowed during a calibration. SLEEP_REQ waits: SLEEP follows it from the cycle after CAL_DONE rises. CAL_START is ignored while a calibration runs. A functional reset during a calibration abandons it: CODE returns to the kept result, and the macro stays awake with CAL_DONE low until a CAL_START completes a new one. A CAL_START of one cycle is held by an always-on flag, so it is not lost while the domain powers up. Outside a calibration, a functional reset keeps the code and the status and never starts a calibration, because its trials would destroy the data.

**Override.** With CODE_OVR_EN high while RST_N is low, no calibration runs. CAL_DONE is set at once, CODE and CODE_OUT take CODE_OVR, and SLEEP takes the value of SLEEP_REQ without a clock edge, so that a part can start asleep. After the release SLEEP follows SLEEP_REQ through its register, with no step at the release. SLEEP_REQ and CODE_OVR must be steady around the release. A CAL_START after an override calibrates as usual.

## Timing

| Event | Cycles | ns at 100 MHz |
|---|---|---|
| SLEEP_REQ high sampled at CLK rising edge n | SLEEP rises just after edge n, and the core sleeps from the falling edge of cycle n, after that cycle's access | 5 after edge n |
| SLEEP_REQ low sampled at edge n | SLEEP falls just after edge n, the core wakes at the falling edge of cycle n, and the first access is allowed at edge n+1 | first access 10 after edge n |
| One calibration trial | 2^25 + 5 | 335.5 ms |
| Calibration after the release of RST_N | 9 (2^25 + 5) + 2 | 3020 ms |
| Calibration after CAL_START sampled at edge n | 9 (2^25 + 5) + 2, the first trial starting at edge n+2 while the domain powers up | 3020 ms |

The trial sleep of 2^25 cycles is 5.3 times the rail's settling time at ss 0 C, 63.7 ms from VSS to 5 mV below the settled rail at the calibrated code (model, `make cal-cases` on revision c500f3f). The model's settling times at the other corners are 5.4 ms (tt), 0.027 ms (ff), 4.8 ms (sf) and 0.29 ms (fs).

rf_cal's sequencer domain (rf_cal_seq with its clock gate) is routed through the kit's stock OpenROAD flow (`signoff sim signoff/rf16x16.toml flow`) with a 10 ns clock, 4 ns of input and output delay and 5% derate. After routing, the worst setup slack is 3.66 ns and the worst hold slack 0.069 ns over the slow (1.08 V 125 C) and fast (1.32 V -40 C) libraries, with no violation left after detailed routing (development run of the revision that built the domain alone). rf_cal's always-on part is not synthesized. It is the hold in minimum devices (`spice/rf_cal_hold.sp`) and the domain's header (`spice/rf_cal_header.sp`), and `rtl/rf_cal.sv` with `rtl/rf_cal_hold.sv` is its behavioural model, run by the logic bench and by the whole-macro benches through d_cosim. The cal_hold bench replays the model's vectors on the transistor hold at tt with no bit different.

SLEEP_REQ is a synchronous input of rf_cal, timed by the flow with 4 ns of input delay after CLK rising. In the wake bench with rf_cal, SLEEP at the core fell 271 to 320 ps after the edge that sampled SLEEP_REQ low and 9.56 to 9.66 ns before the read's edge, and the read after it was correct at every corner.

## Electrical characteristics

Bench figures are from the clean-clone CI run of revision a410b90 (`signoff run signoff/rf16x16.toml`, its spec/table.md and the benches' logs), with the drawn column extracted and SLEEP from rf_cal in Icarus through d_cosim (its outputs through kit buffers, and 200 ps of delay in d_cosim for its flip-flops). The model's figures are from the model bench in the same run.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| Supply (V), temperature (C) | 1.20, 25 | 1.08, 0 | 1.32, 85 | 1.08, 0 | 1.08, 85 | |
| Calibrated clamp code | 8 | 41, composed rail (note below) | 25 | 34 | 3 | extracted |
| Sleep rail at the code (V) | 0.643 | 0.491, composed rail (note below) | 0.738 | 0.510 | 0.517 | extracted |
| Replica loss rail (V) | 0.646 | 0.493 | 0.740 | 0.513 | 0.523 | extracted |
| Array hold SNM at the code, nominal (mV) | 226 | 255 | 213 | 204 | 229 | extracted |
| Sleep current from VDDA at the code, array and replica (nA) | 0.49 | 0.016 | 124.8 | 0.49 | 7.19 | extracted |
| Model's own calibrated code | 7 | 91 | 22 | 29 | 3 | model |
| Read access, CLK pin to Q (ns) | not run on this revision | 2.72 (0 C), 2.79 (85 C) | | | | extracted |
| Wake to first valid read, from rf_cal's SLEEP falling (ns) | 11.50 | 12.41 | 11.07 | 11.97 | 11.98 | extracted, with rf_cal |
| SLEEP at the core falling before the read's CLK edge (ns) | 9.62 | 9.56 | 9.66 | 9.60 | 9.58 | extracted, with rf_cal |
| CLK edge to SLEEP falling at the core (ps) | 294 | 320 | 271 | 297 | 316 | extracted, with rf_cal |
| Charge of one wake beyond a sleeping cycle, with the switched supply's restore (pC) | 1.50 | 1.23 | 1.73 | 1.27 | 1.30 | extracted, with rf_cal |
| Write release after the word line (ps) | 540 | 885 | 418 | 725 | 685 | extracted |
| Peak active VVSS (mV) | 19 | 14 | 28 | 18 | 16 | extracted |

- At ss the code and rail come from the composed rail (array, replica and footer by Kirchhoff's law). On the whole core the rail lies higher and the replica folds at the calibrated code (`tools/core_op.py ss` on the schematic, at its code 67, doc/sizing.md; whole_core_rail in `signoff/pending`), so a calibration on the chip ends at a stronger code.
- Active power with both ports toggling every cycle at 100 MHz, tt: 249 uW (extracted).
- Sleep current over the ungated array at ff 85 C: 35.9% (124.8 nA against 348.0 nA, extracted).
- Array hold SNM at the calibrated code over 30 seeded mismatch samples at tt: 176.8 mV at mean minus 3 sigma against at least 50 mV (extracted). No sample raised CAL_FLOOR or CAL_ERR.
- The sleep currents in this table count what VDDA delivers to the array and the replica; the whole IP is in the next section.

The curves are drawn by `tools/plot_datasheet.py` (`make datasheet-plots`): the rail and current against code and the search trace from the model runs of `make cal-cases` on revision c500f3f, the butterfly and the read from the CI run of c37c1fc.

![Sleep rail and current against the clamp code](datasheet_rail_current.png)

The rail against code is the transistors' composed rail (array, replica and footer by Kirchhoff's law, solid) and the model's (dashed). The transistors' sleep current is taken at the calibrated code only (dots).

![Hold butterfly at the calibrated rail](datasheet_butterfly.png)

![Read of two words at ss 0 C](datasheet_read.png)

## Retention current of the whole IP

What the IP draws while it keeps its data: the whole core asleep at the calibrated code with CLK stopped and every input at its sleep level, and rf_cal's always-on part, its hold in minimum devices and the off header of its sequencer's domain. The core's figures come from the wake bench (extracted column), rf_cal's from cal_retention (schematic), both from the clean-clone CI run of a410b90. doc/retention.md has the method and the attempts.

| Part at tt (nA) | Asleep | Awake and idle |
|---|---|---|
| Decoders and read-port latches, through the switched supply's header | 0.07 | 4.27 |
| Columns' periphery | 1.94 | 4.51 |
| rf_ctrl | 1.15 | 1.49 |
| rf_dout | 0.73 | 0.73 |
| rf_footdrv | 0.21 | 3.68 |
| Replica | 0.20 | 0.27 |
| Array | 0.41 | 5.23 |
| Whole core | 4.71 | 20.17 |
| rf_cal, hold and header | 0.88 | not run awake |
| IP | 5.59 | |

| Corner | ss | ff | sf | fs |
|---|---|---|---|---|
| Whole core asleep (nA) | 0.37 | 388 | 2.74 | 60.3 |
| rf_cal asleep (nA) | 0.07 | 118 | 1.00 | 17.1 |
| IP asleep (nA) | 0.43 | 506 | 3.74 | 77.4 |

The core's target of 4 nA at tt is missed after three recorded attempts and stands in `signoff/pending`. The core meets 400 nA at ff 85 C and rf_cal meets its 2 nA at tt.

The average over a sleep counts the rail rising from VSS at each sleep (model bench) and the 1.50 pC of each wake (wake bench, tt), which now includes the restore of the switched supply:

| Sleep interval | 1 ms | 10 ms | 100 ms | 1 s |
|---|---|---|---|---|
| IP average at tt (nA) | 7.99 | 5.85 | 5.61 | 5.59 |

A sleep pays for its wake and the rail's rise after about 0.17 ms at tt.

![IP average current against the sleep interval](datasheet_retention.png)

The curve is drawn by `tools/plot_retention.py` from the figures of the clean-clone CI run of a410b90: at each corner the core asleep (wake bench) with the array's part replaced by the model's mean over the sleep, rf_cal's part (cal_retention) and the wake charge (wake bench) spread over the sleep.

## Supply ripple after calibration

The cell supply in sleep follows VDD, so a VDD change after calibration moves the rail at the calibrated code. The model (revision c500f3f, `make cal-cases`) steps VDD by 50 mV either way after calibration:

| Corner | Code error, VDD 50 mV up | Code error, 50 mV down | Hold SNM at the old code, 50 mV down (mV) |
|---|---|---|---|
| tt | -1 | +1 | 214.8 |
| ss | -8 | +8 | 240.1 |
| ff | -2 | +3 | 196.6 |
| sf | -4 | +4 | 187.5 |
| fs | -2 | +4 | 210.0 |

The array holds at every corner after a 50 mV step down, with a nominal hold SNM above three sigma of the tt mismatch run (112.5 mV, with the sigma of 37.5 mV that the schematic mismatch run gave). VDD may therefore move by up to 50 mV after calibration. The code holds at the temperature of its calibration: the project's runs calibrate and sleep at one temperature. A change of temperature, like a VDD change of more than 50 mV, calls for a recalibration (CAL_START).

## Calibration errors

- **CAL_ERR** is raised with CAL_DONE when the check step at the result fails, which includes the case where even code 255 loses the replica. CODE and CODE_OUT are then 255, and SLEEP stays low whatever SLEEP_REQ does, so the macro stays awake and keeps what is written after the calibration, at the cost of its leakage. A CAL_START or a power-on reset tries again.
- **CAL_FLOOR** is raised with CAL_DONE when code 0 still holds the replica. The macro then sleeps at code 0, on the highest rail the footer allows. At ss 1.32 V 0 C (a crossing of the ranges, outside the corners) the calibration ends at code 0 on the schematic, and the replica loses its 1 even there (doc/crossings.md).

![Model calibration search at tt](datasheet_search.png)

The search trace is the model's at tt: each trial's settled rail against the replica's loss rail.

## Layout

The column is drawn in KLayout from the kit's PCells (`layout/rf_column.py`). One column measures 5.9 um by 151.9 um, so the sixteen columns take 94.4 um by 151.9 um, or 14,336 um², before the decoders, control and outputs, which are not drawn.

![rf_column layout](rf_column_layout.png)

## Comparison with the kit's SRAM macros

The kit's smallest two-port macro, RM_IHPSG13_2P_64x32_c2 (64 words of 32 bits), lists these figures in its datasheet (sections Timing Characteristics, Power Characteristics and the header):

| Figure | RM_IHPSG13_2P_64x32_c2 | rf16x16 |
|---|---|---|
| Bits | 2048 | 256 |
| Area | 52,621 um² | 14,336 um² for the sixteen drawn columns, periphery not drawn |
| Clock to data out, slow | 5.28 ns (1.08 V 125 C) | 2.72 ns (ss 1.08 V 0 C), 2.79 ns (85 C) |
| Clock to data out, typical | 3.14 ns (1.20 V 25 C) | not run on this revision |
| Leakage, typical | 39.9 nW, 19.5 pW a bit | 6.7 nW asleep for the whole IP (core 5.7 nW, rf_cal 1.05 nW), 26 pW a bit |
| Dynamic power, typical | 29.6 uW/MHz | 2.4 uW/MHz, both ports every cycle |

The kit's macro is characterised at 125 C and -55 C, outside this macro's range, and its leakage counts the whole macro with no sleep mode. rf16x16's figure counts the whole IP asleep at tt (wake and cal_retention benches, CI run of a410b90). It has far fewer bits, so its periphery and calibration logic weigh more a bit than the kit's, and it stays about a third above the kit's macro a bit.
