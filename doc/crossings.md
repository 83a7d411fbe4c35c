# Crossings of the ranges

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and hot. A block can also fail where the ranges cross, so the shortest bench of each block is run once, outside CI, at four crossings: ss at 1.32 V 0 C, ff at 1.08 V 85 C, ss at 1.08 V 85 C and ff at 1.32 V 0 C. The calibration (replica, footer and their drivers) is covered by replica_trim, the read path (control, decoders, column and output) by read_access, and the drawn column alone by column_read.

```
make crossings                      # every bench at every crossing, logs in build/crossings
python3 tools/sizing.py ss --vdd 1.32   # the calibration search on the schematic at one crossing
```

## Results

Figures from `make crossings` (extracted column) unless marked schematic, where they come from `tools/sizing.py` (doc/sizing.md). The crossing runs of read_access and replica_trim at ss 1.32 V 0 C were started at the lowest priority while a CI run held every core, and they stopped at signoff's time limit without a result, so those two are taken from the schematic sizing run only or not at all.

CROSSING_TABLE

## Findings

- At ss 1.32 V 0 C the calibration settles on code 0 and raises CAL_FLOOR (schematic). Without any clamp unit the rail settles at 0.650 V, 24 mV below the replica's loss rail of 0.673 V. The array keeps its data there (hold SNM 291 mV on the unclamped rail), but the code window is missed. It is listed in `signoff/pending` and not mended in this revision. A larger replica handicap would mend it at the cost of sleep current at every corner.
- Every other crossing that ran calibrates inside the code window, holds at its code and fails one code weaker, and reads with every Q bit crossing once.
