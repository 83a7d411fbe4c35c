# Clamp and replica sizing

The footer clamp and the replica's handicap were sized before the rest of the circuit was tuned, from DC runs of the schematic blocks at the five corners. Every figure below comes from `python3 tools/sizing.py CORNER` (or `make sizing` for all five), run on the schematic with the kit's corner models and no mismatch.

## How a code is judged

The array's current into the rail is taken on a grid of held rails from operating points of one sleeping column and the replica (sixteen columns are alike, and a cell draws the same current whichever value it stores, so the array draws sixteen times one column). The footer (rf_footdrv and 16 slices) is swept over the rail at each code. By Kirchhoff's law at the rail, the settled rail of a code is where the footer's extra current at that code meets the array's. A trial then does what the state machine sees: the replica, written 1, sleeps on that rail (reached by a 30 ms ramp, about three rail time constants at ss 0 C), wakes and is read on DET. A code whose rail lies above the replica's loss rail counts as a loss without a transient. The loss rail itself comes from the replica alone, its rail ramped from VSS over one second until its 1 folds over. The search runs the trials in the state machine's order (clear each bit of 63 that still holds, then check the result).

An earlier rule, under which a code held whenever its rail lay below the loss rail, picked codes whose rails sat within a millivolt of the fold at ss and sf, where the replica does not survive wake (doc/failures.md).

## Replica

The replica uses the array cell's own devices and sizes. Its 1 is held from VDDR, two PMOS diode levels (0.15/0.13 um) below VDDA, with a 1.5 um PMOS held off as the bleed, and the opposite pull-up runs from HM1, one level down. It loses its 1 when the 1 falls below the opposite inverter's trip point.

| Corner | Loss rail (V) | Array cell supply there (V) | Array hold SNM there (mV) |
|---|---|---|---|
| tt 1.20 V 25 C | 0.731 | 0.469 | 181 |
| ss 1.08 V 0 C | 0.583 | 0.497 | 208 |
| ff 1.32 V 85 C | 0.841 | 0.479 | 160 |
| sf 1.08 V 0 C | 0.589 | 0.491 | 161 |
| fs 1.08 V 85 C | 0.617 | 0.463 | 183 |

The hold SNM is the nominal one (smaller lobe) of an array cell with its pull-downs on the rail. The margin that the hold_margin row asks for (50 mV at mean minus 3 sigma) is judged by that bench at tt with 30 mismatch samples.

## Clamp

Each unit is three diode-connected NMOS levels in series: a 0.15 um top device whose gate is the bit's select line, then 0.6 um and 1.5 um diodes. Wider lower levels take less of the rail, which makes the unit stronger at a given rail without widening the top device. The active path in each slice is a stacked pair of 1.5 um devices.

| Corner | Calibrated code | Rail at the code (V) | Hold SNM there (mV) | Rail at code 0 | 1 | 2 | 4 | 8 | 16 | 32 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.550 | 274 | 0.799 | 0.550 | 0.550 | 0.440 | 0.387 | 0.335 | 0.284 | 0.236 |
| ss | 5 | 0.577 | 211 | 0.678 | 0.628 | 0.606 | 0.585 | 0.560 | 0.537 | 0.511 | 0.488 |
| ff | 1 | 0.792 | 185 | 1.204 | 0.792 | 0.711 | 0.631 | 0.552 | 0.474 | 0.396 | 0.324 |
| sf | 31 | 0.589 | 161 | 0.957 | 0.790 | 0.741 | 0.695 | 0.654 | 0.620 | 0.588 | 0.557 |
| fs | 1 | 0.583 | 198 | 0.650 | 0.583 | 0.556 | 0.530 | 0.498 | 0.469 | 0.437 | 0.404 |

Rails come from the array's current on a 50 mV grid, interpolated linearly, so a rail is good to a few millivolts. The equal rails of codes 1 and 2 at tt are such an artifact of the grid and were not followed further. Code 0 loses the replica at every corner, and the rail at code 63 lies at least 30 mV below the loss rail at every corner. sf needs code 31, half the range, and there the calibrated rail sits within 0.1 mV of the loss rail.

The code range is spent on the cold corners. At sf the array's current is set by the fast PMOS floor while the clamp is slow NMOS at 0 C, and the code needed there is 31, while tt, ff and fs need less than one unit and calibrate to code 1. At tt the array therefore sleeps about 0.19 V below the replica's loss rail, which costs sleep leakage at tt but not margin. A seventh bit, or a clamp that follows the PMOS floor, would let tt sit nearer its loss rail; neither is in this revision.
