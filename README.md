# rf16x16

rf16x16 is a 16-word by 16-bit two-port register file (one write port, one read port, one clock) on IHP SG13G2, built for the always-on sensor hub of a biosignal patch. Its main figure is retention leakage. Between accesses the array sleeps on a virtual ground rail (VVSS) held by a binary-weighted NMOS diode clamp, and the macro calibrates that clamp itself: a replica cell with a supply handicap is slept at trial codes, and the weakest code that still holds it is kept.

Every block is hand-written SPICE on sg13_lv MOS. The column and the core level are typed out by short scripts (`tools/write_column.py`, `tools/write_core.py`), as their files say.

```
        WA[3:0] WE                                 RA[3:0] RE
            |                                          |
   +--------v---------+                       +--------v---------+
   | rf_rowdec (write)|                       | rf_rowdec (read) |
   +--------+---------+                       +--------+---------+
            | WWL[15:0]                                | RWL[15:0]
   +--------v------------------------------------------v---------+
   | 16 x rf_column: 16 x rf_bitcell (8T), precharge, keeper,     |     +---------+
   | skewed-inverter sense, write drivers, footer slice           +-SO->| rf_dout +--> Q[15:0]
   +-----------------------------+-------------------------------+     +---------+
    D[15:0] (latched in rf_ctrl) | VVSS
                   +-------------+--------------+        +----------------------+
   CODE[5:0] ----->| rf_footdrv                  |        | rf_replica, detector |--DET-->
   SLEEP     ----->+----------------------------+        +----------------------+
   CLK ----------> rf_ctrl: clock buffers, input latches, PRE_N, WDEN, DOEN, WL enables, sleep latch
```

## Results

Every figure below is from one run of `.ci/run` (that is, `signoff run signoff/rf16x16.toml`) on a clean clone, on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so nothing is extracted, and no figure comes from a model.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| function_typical, bits correct (long sleep) | at least 512 | 512 | | | | |
| checkerboard, bits correct | at least 512 | 512 | 512 | 512 | 512 | 512 |
| read_access, CLK pin to Q (ns) | at most 4 | | 2.24 (0 C), 2.21 (85 C) | | | |
| sleep_leakage, asleep over ungated array (%) | at most 50 | | | 33.3 | | |
| replica holds at the code / fails one weaker | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| active_power, both ports every cycle (uW) | at most 500 | 176 | | | | |
| wake to first valid read (ns), stretch | at most 20 | 2.40 | 3.27 | 1.99 | 2.82 | 2.75 |
| calibrated clamp code | | 1 | 5 | 1 | 31 | 1 |
| WDEN falling after the written word line (ps), own row | at least 0 | 344 | 578 | 253 | 467 | 449 |
| peak active VVSS (mV), printed | | 10 | 7 | 18 | 9 | 7 |

hold_margin, the array hold SNM at the calibrated code at mean minus 3 sigma of 30 seeded mismatch samples at tt, is 124 mV against at least 50 mV in the same run. The project's own row of nominal hold SNM at every corner (at least 163 mV, 50 mV plus three sigma of an earlier tt mismatch run) is 161 mV at sf and stands in `signoff/pending`. The whole CI run took 1933 s on 8 cores. The rows of the model, of the calibration logic and of its flow are not built yet and stand in `signoff/pending` with the other open items.

## Blocks

| Block | File | Contents |
|---|---|---|
| rf_bitcell | spice/rf_bitcell.sp | 8T cell, pull-downs on VVSS, read foot on VSS |
| rf_column | spice/rf_column.sp | 16 cells, precharge, keeper, sense, write drivers, footer slice (rf_footslice) |
| rf_replica | spice/rf_replica.sp | replica cell with split supply offset, two dummies, write port, detector |
| rf_predec | spice/rf_predec.sp | 2-to-4 NAND predecoder with enable |
| rf_rowdec | spice/rf_rowdec.sp | two predecoders, 16 NOR2, word-line drivers, dummy word line |
| rf_ctrl | spice/rf_ctrl.sp | clock buffer, input latches, PRE_N, WDEN, DOEN, word-line enables, sleep latch |
| rf_dout | spice/rf_dout.sp | output latch and Q buffer |
| rf_footdrv | spice/rf_footdrv.sp | active-path gate driver and clamp select lines |
| rf_core | spice/rf_core.sp | the level above, included by the benches |

## Set-up and use

The project needs the machine's `signoff` command, its sign-off tool, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which is printed at the end of each test run.

On a fresh machine two commands do the set-up and the work:

```
make main      # the main job: calibration, then the whole-macro checkerboard with a long sleep, at tt
make test      # the tests: pytest, then signoff run on signoff/rf16x16.toml, then the pending list
```

`make BENCH CORNER=ss` runs one bench at one corner (benches: macro_typical, checkerboard, read_access, sleep_leakage, hold_margin, replica_trim, active_power, wake). `make sizing` repeats the clamp and replica sizing runs of doc/sizing.md. `python3 -m pip install -r requirements.txt` installs numpy, scipy and pytest.

## Documents

- doc/sizing.md: clamp and replica sizing at the five corners.
- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.md: design failures met, with cause and fix.
