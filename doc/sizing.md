# Clamp and replica sizing

The footer clamp and the replica's handicap were sized before the rest of the circuit was tuned, from DC runs of the schematic blocks at the five corners. Every figure below comes from `python3 tools/sizing.py CORNER` (or `make sizing` for all five), run on the schematic with the kit's corner models and no mismatch.

## How a code is judged

The replica alone, written 1, has its rail ramped slowly from VSS in a transient until its 1 folds over. That rail (the loss rail) does not depend on the clamp code. The sleeping array is then solved with its rail held at the loss rail, and the footer (rf_footdrv and 16 slices) is solved at each code over the whole rail range. Sixteen columns are alike and a cell draws the same current whichever value it stores, so the array's current is sixteen times that of one column, solved storing ones. A code holds the replica exactly when, at the loss rail, the clamp sinks more current than the array pushes, because the array's current falls and the clamp's rises as the rail rises. The calibration search runs these trials in the order of the state machine (clear each bit of 63 that still holds, then check the result). The settled rail of a code comes from the array's current on a grid of held rails against the footer's current at that code.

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
| tt | 1 | 0.545 | 276 | 0.824 | 0.545 | 0.493 | 0.484 | 0.481 | 0.480 | 0.479 | 0.476 |
| ss | 4 | 0.583 | 208 | 0.677 | 0.627 | 0.608 | 0.583 | 0.561 | 0.534 | 0.513 | 0.486 |
| ff | 1 | 0.792 | 185 | 1.208 | 0.792 | 0.711 | 0.631 | 0.552 | below 0.541 | below | below |
| sf | 30 | 0.588 | 161 | 0.963 | 0.790 | 0.741 | 0.695 | 0.655 | 0.620 | 0.586 | 0.559 |
| fs | 1 | 0.583 | 199 | 0.653 | 0.583 | 0.557 | 0.529 | 0.500 | 0.467 | 0.437 | 0.406 |

Rails are solved only from 0.3 V below the loss rail upward, so the strongest codes at ff show as below that span, and at tt the rails of the strong codes are flat because they sit at the bottom of it. Code 0 loses the replica and code 63 holds it at every corner.

The code range is spent on the cold corners. At sf the array's current is set by the fast PMOS floor while the clamp is slow NMOS at 0 C, and the code needed there is about 30, while tt, ff and fs need less than one unit and calibrate to code 1. At tt the array therefore sleeps about 0.19 V below the replica's loss rail, which costs sleep leakage at tt but not margin. A seventh bit, or a clamp that follows the PMOS floor, would let tt sit nearer its loss rail; neither is in this revision.
