# rf16x16

rf16x16 is a 16-word by 16-bit two-port register file (one write port, one read port, one clock) on IHP SG13G2, built for the always-on sensor hub of a biosignal patch. Its main figure is retention leakage. Between accesses the array sleeps on a virtual ground rail (VVSS) held by a binary-weighted clamp in the footer slice of every column, and the macro calibrates that clamp itself: a replica cell with a supply handicap is slept at trial codes, and the weakest code that still holds it is kept.

The calibration state machine, rf_cal, is synthesisable SystemVerilog routed through the kit's stock OpenROAD flow, and the benches that sleep run it in Icarus beside the transistors through ngspice's d_cosim. What must persist (CODE, SLEEP, the status and the pending start) sits in an always-on hold, and the sequencer in a domain that a header switches on only while a start is pending or a calibration runs, with its clock gated while the macro is awake and idle. A Python model (rfmodel, numpy and scipy) takes its parameters from block runs at each corner and covers leakage, hold margin, the calibration search with its trial sleep and supply ripple (doc/model.md). doc/datasheet.md is the macro's datasheet.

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

## Retention current

The product's figure is what the whole IP draws while it keeps its data with CLK stopped. At tt the core draws 4.71 nA asleep (columns' periphery 1.94, rf_ctrl 1.15, rf_dout 0.73, the array 0.41, rf_footdrv 0.21, the replica 0.20 and the switched periphery's header 0.07 nA) and rf_cal 0.88 nA (its transistor hold 0.69, the sequencer domain's header 0.19), 5.59 nA in all or 26 pW a bit, from 25.4 nA in the previous revision and 114 nA before the retention work. At ff 85 C the core draws 388 nA and rf_cal 118 nA (wake bench on the extracted column and cal_retention on the schematic, clean-clone CI run of a410b90; doc/retention.md). The row decoders, the read port's latches and the output-enable delay sit on a switched supply, and rf_cal keeps its state in a hold in minimum devices while its sequencer's domain is switched off. The core's 4 nA at tt is missed after three recorded attempts and stands in `signoff/pending` with its best figure; 400 nA at ff and rf_cal's 2 nA are met. The hold is checked as a block and is not yet instanced in rf_core.

## Results

Figures come from the clean-clone run of `.ci/run` on revision a410b90 (`signoff run` of both configurations, empty HOME), with every bench on the extracted column and the other blocks as schematics, unless a row names another run. The column's configuration signs off (SIGNOFF PASS). rf16x16's verdict is SIGNOFF OPEN, not a sign-off: the core's typical retention row and two planted circuit faults that are no longer caught (doc/failures.md) stand in `signoff/pending`, with the parts not yet built. Every locked row was met at every corner, at ss on the composed rail: on the whole core at ss the rail lies higher and the replica folds at the calibrated code (`tools/core_op.py ss` on the schematic, whole_core_rail in `signoff/pending`). The checkerboard's sleep runs and the wake bench take SLEEP from rf_cal's behavioural model, in Icarus through d_cosim.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| function_typical, bits correct (30-cycle sleep) | at least 512 | 512 | | | | |
| checkerboard, bits correct | at least 512 | 512 | 512 | 512 | 512 | 512 |
| read_access, CLK pin to Q (ns) | at most 4 | | 2.72 (0 C), 2.79 (85 C) | | | |
| sleep_leakage, asleep over ungated array (%) | at most 50 | | | 35.9 | | |
| replica holds at the code / fails one weaker | 1 / 1 | 1 / 1 | 1 / 1, composed rail | 1 / 1 | 1 / 1 | 1 / 1 |
| calibrated clamp code | 2 to 253 | 8 | 41 | 25 | 34 | 3 |
| loss rail minus calibrated rail (mV) | 0 to 40 | 3.4 | 2.1 | 2.0 | 2.9 | 6.0 |
| nominal hold SNM at the calibrated rail (mV) | at least 163 | 226 | 255 | 213 | 204 | 229 |
| active_power, both ports every cycle (uW) | at most 500 | 249 | | | | |
| wake to first valid read with rf_cal's SLEEP (ns), stretch | at most 20 | 11.50 | 12.41 | 11.07 | 11.97 | 11.98 |
| SLEEP falling before the read's CLK edge, with rf_cal (ns) | at least 1 | 9.62 | 9.56 | 9.66 | 9.60 | 9.58 |
| sleep rail drift until SLEEP falls, wake (mV) | within 20 | -0.01 | 0.03 | 0.04 | -0.04 | -0.02 |
| sleep rail drift, checkerboard (mV) | within 20 | -0.01 | 0.02 | 0.02 | -0.04 | -0.02 |
| WDEN falling after the written word line (ps) | at least 0 | 540 | 885 | 418 | 725 | 685 |
| peak active VVSS (mV), printed | | 19 | 14 | 28 | 18 | 16 |
| model sleep current against transistors' (%) | at most 15 | 4.0 | 9.9 | 9.9 | 8.9 | 0.4 |
| model's own code / transistors' code, printed | | 7 / 8 | 91 / 41 | 22 / 25 | 29 / 34 | 3 / 3 |
| trial sleep over the rail's settling time, model | at least 3 | 63 | 4.9 | 12,800 | 73 | 1,500 |
| array holds after a 50 mV VDD step down, model | 1 | 1 | 1 | 1 | 1 | 1 |
| whole core asleep, clock stopped (nA), project row | at most 400; 4 at tt | 4.71 | 0.37 | 388 | 2.74 | 60.3 |
| whole core awake and idle, clock stopped (nA), printed | | 20.2 | 1.58 | 1114 | 7.58 | 234 |
| array and replica asleep / awake (nA), printed | 0.8 asleep at tt | 0.49 / 5.37 | 0.016 / 0.40 | 125 / 367 | 0.49 / 1.64 | 7.19 / 56.6 |
| rf_cal asleep: transistor hold and header off (nA) | at most 2 at tt | 0.88 | 0.07 | 118 | 1.00 | 17.1 |
| whole IP asleep, core and rf_cal (nA), printed | | 5.59 | 0.43 | 506 | 3.74 | 77.4 |
| charge of one wake (pC), printed | | 1.50 | 1.23 | 1.73 | 1.27 | 1.30 |

The logic's self-checking bench finds no failure in its checks, the reset test no unknown output, and rf_cal's sequencer domain (rf_cal_seq with its clock gate) routes through the stock flow with no violation after detailed routing. rf_cal's always-on part is its transistor-level hold and the header of the sequencer's domain. Asleep with CLK stopped they draw 0.88 nA at tt (hold 0.69, header off 0.19), 0.07 at ss, 118 at ff, 1.00 at sf and 17.1 nA at fs (cal_retention, schematic, development runs), against 2 nA at tt (row retention_cal_typical). The whole-macro benches run rtl/rf_cal.sv, whose hold is the behavioural model of the transistor hold, through d_cosim, and the cal_hold bench shows the two equal on the RTL's vectors at tt. The column alone (signoff/column.toml, extracted) reads from the word line to SO in 0.538 ns at ss 0 C against 0.6 ns, with zero DRC errors and an LVS match.

The clean-clone CI run of 9ce5e3a (a410b90 with the runs that start awake starting their switched supply up) took 2930 s and 250.8 CPU-min on 8 cores, and that of a410b90 3185 s and 278.3 CPU-min, against a budget of 180 CPU-min, which stands in `signoff/pending` (doc/cpu.md). Both ended in SIGNOFF PASS for the column and SIGNOFF OPEN for rf16x16 with the same figures. In both, the checkerboard's write-and-read run at ff stopped on its time step at its first tolerance and ran to its end at the second.

## Blocks

| Block | File | Contents |
|---|---|---|
| rf_bitcell | spice/rf_bitcell.sp | 8T cell, pull-downs on VVSS, read stack on the column's read foot |
| rf_footslice | spice/rf_footslice.sp | active path and three clamp groups |
| rf_column | spice/rf_column.sp, layout/rf_column.py | 16 cells, precharge, keeper, sense, write drivers, read foot switch and lift, footer slice |
| rf_replica | spice/rf_replica.sp | replica cell with split supply offset, two dummies, write port, detector |
| rf_predec | spice/rf_predec.sp | 2-to-4 NAND predecoder with enable |
| rf_rowdec | spice/rf_rowdec.sp | two predecoders, 16 NOR2, word-line drivers, dummy word line |
| rf_ctrl | spice/rf_ctrl.sp | clock buffer, input latches, PRE_N, WDEN, DOEN, word-line enables, sleep latch |
| rf_dout | spice/rf_dout.sp | output latch and Q buffer |
| rf_footdrv | spice/rf_footdrv.sp | active-path gate driver and clamp select lines |
| rf_core | spice/rf_core.sp | the level above, included by the benches |
| rf_cal | rtl/rf_cal_seq.sv, flow/ | calibration sequencer in a header-switched domain with a gated clock, through the kit's stock OpenROAD flow; rtl/rf_cal.sv with rtl/rf_cal_hold.sv is the behavioural model of the whole rf_cal |
| rf_cal_header, rf_cal_keep, rf_cal_hold | spice/rf_cal_header.sp, spice/rf_cal_keep.sp, spice/rf_cal_hold.sp | rf_cal's always-on part: the sequencer domain's header, the kept bits and the whole hold in minimum devices; checked as blocks, not yet instanced in rf_core |

![rf_column layout](doc/rf_column_layout.png)

## Set-up and use

The project needs the machine's `signoff` command, its sign-off tool, together with ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which is printed at the end of each test run.

On a fresh machine two commands do the set-up and the work:

```
make main      # the main job: the column drawn, then calibration and the whole-macro checkerboard with a long sleep, at tt
make test      # the tests: pytest, then signoff run on signoff/column.toml and signoff/rf16x16.toml, then the pending list
```

`make BENCH CORNER=ss` runs one bench at one corner (benches: checkerboard, read_access, sleep_leakage, hold_margin, replica_trim, active_power, wake, model, cal_retention, cal_hold), and `make logic` and `make flow` run the logic's bench and the stock flow. `make layout` draws the column into build/layout, `make plots` redraws doc/rf_column_layout.png, `make cal-cases` runs the model at the five corners and writes the logic bench's cases from it, `make datasheet-plots` redraws the datasheet's curves from those model runs and the last `signoff run`, `make sizing` repeats the clamp and replica sizing runs of doc/sizing.md and `make crossings` the runs at the crossings of the ranges. `python3 -m pip install -r requirements.txt` installs numpy, scipy, pytest, matplotlib and KLayout's Python module. The logic needs Icarus Verilog (iverilog, vvp), and the flow Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`.

## Documents

- doc/datasheet.md: the macro's datasheet.
- doc/model.md: the model's equations and its agreement with the transistors.
- doc/sizing.md: clamp and replica sizing at the five corners and four crossings.
- doc/crossings.md: the shortest bench of each block at the crossings of the ranges.
- doc/retention.md: what the whole IP draws while it keeps its data, block by block, and its average over a sleep.
- doc/cpu.md: where the CPU time of CI goes.
- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.md: design failures met, with cause and fix.
