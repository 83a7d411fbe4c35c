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

RESULTS_TABLE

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
