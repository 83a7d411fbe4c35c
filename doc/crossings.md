# Crossings of the ranges

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and hot. A block can also fail where the ranges cross, so the shortest bench of each block is run once, outside CI, at four crossings: ss at 1.32 V 0 C, ff at 1.08 V 85 C, ss at 1.08 V 85 C and ff at 1.32 V 0 C. The calibration (replica, footer and their drivers) is covered by replica_trim, the read path (control, decoders, column and output) by read_access, and the drawn column alone by column_read.

```
make crossings                      # every bench at every crossing, logs in build/crossings
python3 tools/sizing.py ss --vdd 1.32   # the calibration search on the schematic at one crossing
```

## Results

Figures from `make crossings` (extracted column) unless marked schematic, where they come from `tools/sizing.py` (doc/sizing.md). Three runs of the first `make crossings` stopped at signoff's time limit while a CI run held every core. They were run again one at a time on revision a70abf1, with the same `signoff sim ... --corner ss --at vdd=1.32` (or `temp=85`) commands, and their figures are in the table: read_access at ss 1.32 V 0 C and at ss 1.08 V 85 C, and replica_trim at ss 1.32 V 0 C.

| Crossing | replica_trim: code, holds at it, fails one weaker, loss rail minus rail | read_access: CLK to Q, crossings of Q, words read | column_read: RWL to SO |
|---|---|---|---|
| ss 1.32 V 0 C | code 0, CAL_FLOOR, 40.6 mV (23.8 mV on the schematic) | 1.26 ns, 1 each, 2 of 2 | 0.253 ns |
| ff 1.08 V 85 C | 52, holds, fails, 21.2 mV | 1.32 ns at 85 C (1.31 ns at 0 C), 1 each, 2 of 2 | 0.258 ns |
| ss 1.08 V 85 C | 15, holds, fails, 2.7 mV | 2.08 ns, 1 each, 2 of 2 | 0.436 ns |
| ff 1.32 V 0 C | 6, holds, fails, 34.6 mV | 0.88 ns, 1 each, 2 of 2 | 0.167 ns |

## Findings

- At ss 1.32 V 0 C the calibration settles on code 0 and raises CAL_FLOOR. Without any clamp unit the rail settles at 0.633 V with the extracted column (0.650 V on the schematic), 41 mV below the replica's loss rail of 0.674 V, so the row on the loss margin (at most 40 mV) is missed there too. The array keeps its data there (hold SNM 291 mV on the unclamped rail of the schematic), but the code window is missed. It is listed in `signoff/pending` and not mended in this revision. A larger replica handicap would mend it at the cost of sleep current at every corner.
- Every other crossing that ran calibrates inside the code window, holds at its code and fails one code weaker, reads with every Q bit crossing once and meets the column's read budget of 0.6 ns.
