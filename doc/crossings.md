# Crossings of the ranges

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and hot. A block can also fail where the ranges cross, so the shortest bench of each block is run once, outside CI, at four crossings: ss at 1.32 V 0 C, ff at 1.08 V 85 C, ss at 1.08 V 85 C and ff at 1.32 V 0 C. The calibration (replica, footer and their drivers) is covered by replica_trim, the read path (control, decoders, column and output) by read_access, and the drawn column alone by column_read.

```
make crossings                      # every bench at every crossing, logs in build/crossings
python3 tools/sizing.py ss --vdd 1.32   # the calibration search on the schematic at one crossing
```

## Results

read_access and column_read figures are from `make crossings` (extracted column); three of its runs stopped at signoff's time limit while a CI run held every core and were run again one at a time on revision a70abf1, with the same `signoff sim ... --corner ss --at vdd=1.32` (or `temp=85`) commands. The replica_trim figures are from the four `signoff sim signoff/rf16x16.toml replica_trim --corner CORNER --at ...` runs on revision 635711d, one at a time, with no extraction in the build folder, so that bench ran on the schematic (its report says so). They replace the replica_trim figures of a70abf1, which preceded the search's array current for the stored words and its Gear integration.

| Crossing | replica_trim: code, holds at it, fails one weaker, loss rail minus rail | read_access: CLK to Q, crossings of Q, words read | column_read: RWL to SO |
|---|---|---|---|
| ss 1.32 V 0 C | code 0, CAL_FLOOR, the replica fails even at code 0, 7.2 mV | 1.26 ns, 1 each, 2 of 2 | 0.253 ns |
| ff 1.08 V 85 C | 48, holds, fails, 3.9 mV | 1.32 ns at 85 C (1.31 ns at 0 C), 1 each, 2 of 2 | 0.258 ns |
| ss 1.08 V 85 C | 16, holds, fails, 6.2 mV | 2.08 ns, 1 each, 2 of 2 | 0.436 ns |
| ff 1.32 V 0 C | 6, holds, fails, 4.2 mV | 0.88 ns, 1 each, 2 of 2 | 0.167 ns |

## Findings

- At ss 1.32 V 0 C the calibration settles on code 0 and raises CAL_FLOOR. Without any clamp unit the rail settles at 0.667 V, 7.2 mV below the replica's loss rail of 0.674 V, and the replica's trial loses its 1 even there, so no code holds and the rows replica_holds, replica_fails_weaker and cal_code_floor are missed (replica_trim on the schematic, revision 635711d). On revision a70abf1, before the search took the array's current for the stored words, the unclamped rail lay at 0.650 V (schematic) and 0.633 V (extracted column), 24 and 41 mV below the loss rail. The array keeps its data on the unclamped rail (hold SNM 291 mV at 0.650 V, schematic, `tools/sizing.py ss --vdd 1.32` on a70abf1), but the code window is missed. It is listed in `signoff/pending` and not mended in this revision. A larger replica handicap would mend it at the cost of sleep current at every corner.
- Every other crossing that ran calibrates inside the code window, holds at its code and fails one code weaker, reads with every Q bit crossing once and meets the column's read budget of 0.6 ns.
