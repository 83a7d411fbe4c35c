# rf16x16

rf16x16 is a 16-word by 16-bit two-port register file (one write port, one read port, one clock) on IHP SG13G2, built for the always-on sensor hub of a biosignal patch. Its main figure is retention leakage. Between accesses the array sleeps on a virtual ground rail (VVSS) held by a binary-weighted clamp in the footer slice of every column, and the macro calibrates that clamp itself: a replica cell with a supply handicap is slept at trial codes, and the weakest code that still holds it is kept.

The calibration state machine, rf_cal, is synthesisable SystemVerilog routed through the kit's stock OpenROAD flow, and the benches that sleep run it in Icarus beside the transistors through ngspice's d_cosim. A Python model (rfmodel, numpy and scipy) takes its parameters from block runs at each corner and covers leakage, hold margin, the calibration search with its trial sleep and supply ripple (doc/model.md). doc/datasheet.md is the macro's datasheet.

Every block is hand-written SPICE on sg13_lv MOS. The column, its footer slice and the core level are typed out by short scripts (`tools/write_column.py`, `tools/write_core.py`), as their files say. The column is drawn in KLayout from the kit's PCells by `layout/rf_column.py`, and every bench simulates its extraction.

```
        WA[3:0] WE                                 RA[3:0] RE
            |                                          |
   +--------v---------+                       +--------v---------+
   | rf_rowdec (write)|                       | rf_rowdec (read) |
   +--------+---------+                       +--------+---------+
            | WWL[15:0]                                | RWL[15:0]
   +--------v------------------------------------------v---------+
   | 16 x rf_column: 16 x rf_bitcell (8T), precharge, keeper,     |     +---------+
   | skewed-inverter sense, write drivers, rf_footslice           +-SO->| rf_dout +--> Q[15:0]
   +-----------------------------+-------------------------------+     +---------+
    D[15:0] (latched in rf_ctrl) | VVSS
                   +-------------+--------------+        +----------------------+
   CODE[7:0] ----->| rf_footdrv                  |        | rf_replica, detector |--DET-->
   SLEEP     ----->+----------------------------+        +----------------------+
   CLK ----------> rf_ctrl: clock buffers, input latches, PRE_N, WDEN, DOEN, WL enables, sleep latch
```

## Footer and calibration

Each footer slice holds the active path (a stacked pair of 1.5 um NMOS, on while awake) and three clamp groups. A group is an NMOS diode stack and a PMOS diode stack in parallel from VVSS, switched to VSS by its select line. The two stacks follow the array's two device types, so the clamp tracks an array whose leakage is PMOS-led at sf and NMOS-led at fs. Groups A and B weigh eight units and group C one, and rf_core wires them to an eight-bit code (255 units). The replica's written 1 is held from two PMOS diode levels below VDD, so it loses its state at a larger cell supply than any array cell. doc/sizing.md has the sizes and the rails at every corner and crossing.

## Results

Figures come from the clean-clone run of `.ci/run` on revision 3684323 (`signoff run` of both configurations, SIGNOFF PASS for each), with every bench on the extracted column and the other blocks as schematics. The checkerboard's sleep runs and the wake bench take SLEEP from rf_cal itself, in Icarus through d_cosim, with CODE from the override. The model's figures are from the model bench in the same run, and the logic's and the flow's from their benches there.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| function_typical, bits correct (30-cycle sleep) | at least 512 | 512 | | | | |
| checkerboard, bits correct | at least 512 | 512 | 512 | 512 | 512 | 512 |
| read_access, CLK pin to Q (ns) | at most 4 | | 2.09 (0 C), 2.08 (85 C) | | | |
| sleep_leakage, asleep over ungated array (%) | at most 50 | | | 39.3 | | |
| replica holds at the code / fails one weaker | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| calibrated clamp code | 2 to 253 | 7 | 35 | 25 | 34 | 3 |
| loss rail minus calibrated rail (mV) | 0 to 40 | 7.5 | 3.6 | 3.2 | 4.2 | 7.8 |
| nominal hold SNM at the calibrated rail (mV) | at least 163 | 228 | 255 | 214 | 204 | 229 |
| active_power, both ports every cycle (uW) | at most 500 | 237 | | | | |
| wake to first valid read with rf_cal's SLEEP (ns), stretch | at most 20 | 11.01 | 11.78 | 10.66 | 11.37 | 11.36 |
| SLEEP falling before the read's CLK edge, with rf_cal (ns) | at least 1 | 9.62 | 9.55 | 9.65 | 9.59 | 9.60 |
| sleep rail drift until SLEEP falls, wake (mV) | within 20 | -0.04 | -0.03 | -0.05 | -0.09 | -0.07 |
| sleep rail drift, checkerboard (mV) | within 20 | -0.04 | -0.03 | -0.05 | -0.09 | -0.07 |
| WDEN falling after the written word line (ps) | at least 0 | 334 | 523 | 251 | 433 | 425 |
| peak active VVSS (mV), printed | | 20 | 15 | 28 | 20 | 17 |
| model sleep current against transistors' (%) | at most 15 | 1.7 | 2.7 | 8.8 | 5.4 | 0.5 |
| model's own code / transistors' code, printed | | 5 / 7 | 60 / 35 | 21 / 25 | 28 / 34 | 2 / 3 |
| trial sleep over the rail's settling time, model | at least 3 | 62 | 5.3 | 12,600 | 69 | 1,170 |
| array holds after a 50 mV VDD step down, model | 1 | 1 | 1 | 1 | 1 | 1 |

The wake time with rf_cal counts from SLEEP falling, which rf_cal does just after the CLK edge that samples SLEEP_REQ low, a cycle before the read (the bench source fell 1 ns before it, and the wake time was then 2.0 to 3.1 ns). The logic's self-checking bench around the model finds no failure in 225 checks, its reset test no unknown output, and rf_cal routes through the stock flow with 3.95 ns of setup slack and 0.060 ns of hold slack over the slow and fast corners with 5% derate and no violation after detailed routing.

The column alone (signoff/column.toml, extracted) reads from the word line to SO in 0.45 ns at ss 0 C against 0.6 ns, with zero DRC errors, an LVS match, no LU.b, wide-metal or port-label violation from the project's own script, and its planted layout fault caught. hold_margin, the array hold SNM at the calibrated code over 30 seeded mismatch samples at tt, is 228 mV on average with a sigma of 16.5 mV, 179 mV at mean minus 3 sigma against at least 50 mV, and no sample raised CAL_FLOOR or CAL_ERR (codes 3 to 26, each 0.2 to 19.7 mV below its own replica's loss rail). The planted replica fault is caught by the code-floor row.

The CI run of 3684323 took 2110 s and 255.0 CPU-min on 8 cores with nothing else running, against a budget of 180 CPU-min with the model and the flow, which stands in `signoff/pending` (doc/cpu.md). Every whole-macro transient ran to its end at its first tolerance (no retries), and the four planted faults (layout, replica, model and logic) were caught.

## Blocks

| Block | File | Contents |
|---|---|---|
| rf_bitcell | spice/rf_bitcell.sp | 8T cell, pull-downs on VVSS, read foot on VSS |
| rf_footslice | spice/rf_footslice.sp | active path and three clamp groups |
| rf_column | spice/rf_column.sp, layout/rf_column.py | 16 cells, precharge, keeper, sense, write drivers, footer slice |
| rf_replica | spice/rf_replica.sp | replica cell with split supply offset, two dummies, write port, detector |
| rf_predec | spice/rf_predec.sp | 2-to-4 NAND predecoder with enable |
| rf_rowdec | spice/rf_rowdec.sp | two predecoders, 16 NOR2, word-line drivers, dummy word line |
| rf_ctrl | spice/rf_ctrl.sp | clock buffer, input latches, PRE_N, WDEN, DOEN, word-line enables, sleep latch |
| rf_dout | spice/rf_dout.sp | output latch and Q buffer |
| rf_footdrv | spice/rf_footdrv.sp | active-path gate driver and clamp select lines |
| rf_core | spice/rf_core.sp | the level above, included by the benches |
| rf_cal | rtl/rf_cal.sv, flow/ | calibration state machine, through the kit's stock OpenROAD flow |

![rf_column layout](doc/rf_column_layout.png)

## Set-up and use

The project needs the machine's `signoff` command, its sign-off tool, together with ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which is printed at the end of each test run.

On a fresh machine two commands do the set-up and the work:

```
make main      # the main job: the column drawn, then calibration and the whole-macro checkerboard with a long sleep, at tt
make test      # the tests: pytest, then signoff run on signoff/column.toml and signoff/rf16x16.toml, then the pending list
```

`make BENCH CORNER=ss` runs one bench at one corner (benches: checkerboard, read_access, sleep_leakage, hold_margin, replica_trim, active_power, wake, model), and `make logic` and `make flow` run the logic's bench and the stock flow. `make layout` draws the column into build/layout, `make plots` redraws doc/rf_column_layout.png, `make cal-cases` runs the model at the five corners and writes the logic bench's cases from it, `make datasheet-plots` redraws the datasheet's curves from those model runs and the last `signoff run`, `make sizing` repeats the clamp and replica sizing runs of doc/sizing.md and `make crossings` the runs at the crossings of the ranges. `python3 -m pip install -r requirements.txt` installs numpy, scipy, pytest, matplotlib and KLayout's Python module. The logic needs Icarus Verilog (iverilog, vvp), and the flow Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`.

## Documents

- doc/datasheet.md: the macro's datasheet.
- doc/model.md: the model's equations and its agreement with the transistors.
- doc/sizing.md: clamp and replica sizing at the five corners and four crossings.
- doc/crossings.md: the shortest bench of each block at the crossings of the ranges.
- doc/cpu.md: where the CPU time of CI goes.
- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.md: design failures met, with cause and fix.
