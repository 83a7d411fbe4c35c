# Clamp and replica sizing

The footer clamp and the replica's handicap were sized from DC runs of the schematic blocks at the five corners and at the four crossings of the supply and temperature ranges (ss at 1.32 V 0 C, ff at 1.08 V 85 C, ss at 1.08 V 85 C, ff at 1.32 V 0 C). Every figure below comes from `tools/sizing.py`, run on the schematic with the kit's corner models and no mismatch:

```
python3 tools/sizing.py tt
python3 tools/sizing.py ss --vdd 1.32      # a crossing: the corner's process at another supply
python3 tools/sizing.py ss --temp 85       # or at another temperature
```

The script runs the calibration search of the benches and prints the replica's loss rail, the calibrated code and its rail, the loss rail minus that rail, the array hold SNM at both rails, every trial of the search and the settled rail at a list of codes. Each run writes its decks under `build/sizing/CONDITION`.

## How a code is judged

The array's current into the rail is taken from one sleeping column and the replica (sixteen columns are alike, and a cell draws nearly the same current whichever value it stores, so the array draws sixteen times one column). Their rail is held at 0.15 V for 10 ms and ramped to 50 mV below VDD over one second, so that the cells follow their held state as the real rail rises at sleep, and the current is read on a 10 mV grid. Operating points landed on states of the replica that draw nanoamperes to microamperes (doc/failures.md). The footer (rf_footdrv and 16 slices) is swept over the rail at each code. By Kirchhoff's law at the rail, the settled rail of a code is where the footer's extra current at that code meets the array's. A trial then does what the state machine sees: the replica, written 1, sleeps on that rail (reached by a 30 ms ramp), wakes and is read on DET. A code whose rail lies above the replica's loss rail counts as a loss without a transient. The loss rail itself comes from the replica alone, its rail ramped from VSS over one second until its 1 folds over. The search runs the trials in the state machine's order (clear each bit of 255 that still holds, then check the result).

## Clamp

Each column's footer slice holds the active path (a stacked pair of 1.5 um NMOS, on when awake) and three clamp groups. A group is an NMOS diode stack and a PMOS diode stack in parallel from VVSS, switched to VSS by a stacked pair of 0.3 um NMOS whose gates are the group's select line. rf_footdrv drives a line to VDD when its CODE bit is set and SLEEP is high, and to VSS otherwise. A deselected line and a select pin held by a bench are both at VSS, so the operating points of the sleeping column see the clamp exactly as it sleeps at code 0.

| Part | Devices | One unit |
|---|---|---|
| NMOS stack | 7 diode levels | top finger 0.18 um, six lower fingers 0.8 um, L 0.13 um |
| PMOS stack | 5 diode levels, n-well on VVSS | fingers 0.18 um, L 0.13 um |
| Switch | stacked pair, gates on the select line | 0.3 um each, shared by the group |

Groups A and B are eight units each and group C is one unit. The weight is set by the finger count (ng), so every finger has the unit's width and narrow-width effects do not skew the binary weights. rf_core wires the groups to an eight-bit code (CODE[7:0], 255 units in all):

| Pin of the slice | Weight | Line in columns 0 to 15 |
|---|---|---|
| GA | 8 | G7 in all 16 |
| GB | 8 | G6 in 8, G5 in 4, G4 in 2, VSS in 2 |
| GC | 1 | G3 in 8, G2 in 4, G1 in 2, G0 in 1, VSS in 1 |

The clamp follows the replica over the corners because its two stacks follow the array's two device types. A single NMOS stack of seven levels needed about 320 times more units at sf (fast PMOS floor, slow NMOS clamp at 0 C) than at tt, and a single PMOS stack of four levels about 290 times more at ss than at ff 0 C. In parallel the needed codes span 2 to 144 over the nine conditions. Between codes 16 and 64 the rail moves 34 to 160 mV a doubling of the code at tt and the warm conditions and 13 to 47 mV at ss and sf. The steep conditions calibrate at codes of 8 and above, where the rail one code weaker is at most 13 mV higher (tt is the exception, see below).

A clamp referred to VDD (PMOS units whose gates sit a leakage-biased diode stack below VDD) was tried first. With the best bias tried the needed codes still spanned about 100 to 1, because at 0 C the replica's own current near its fold dominates the rail's load. Its bias node carries a few tenths of a picoampere at ss 0 C, about as much as the gate current of the group switches that the units would need, since the benches hold every select pin at VSS.

## Replica

The replica uses the array cell's own devices and sizes. Its 1 is held from VDDR, two PMOS diode levels (0.15/0.13 um) below VDDA, and the opposite pull-up runs from HM1, one level down. The bleed under the diode levels is a 2.0 um PMOS held off. With the former 1.5 um bleed the array hold SNM at the loss rail was 160 mV at ff and 161 mV at sf, and a fine code can put the calibrated rail within a millivolt of the loss rail. With 2.0 um the replica loses its 1 at an array cell supply 15 to 20 mV higher, and the SNM at the loss rail is 168.6 mV at sf and 170.2 mV at ff.

## Results

The hold SNM is the nominal one (smaller lobe) of an array cell with its pull-downs on the rail. "One weaker" is the search's trial at the calibrated code less one, with its settled rail. The replica held in the check step at the calibrated code in every run.

| Condition | Loss rail (V) | Code | Rail at code (V) | Loss rail minus rail (mV) | SNM at code (mV) | SNM at loss rail (mV) | One weaker (rail, V) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.716 | 2 | 0.693 | 23.0 | 200.8 | 188.9 | fails (0.784) |
| ss 1.08 V 0 C | 0.569 | 144 | 0.569 | 0.3 | 215.1 | 215.0 | fails (0.569) |
| ff 1.32 V 85 C | 0.821 | 18 | 0.804 | 17.5 | 179.4 | 170.2 | fails (0.815) |
| sf 1.08 V 0 C | 0.574 | 79 | 0.574 | 0.4 | 168.8 | 168.6 | fails (0.575) |
| fs 1.08 V 85 C | 0.598 | 16 | 0.598 | 0.6 | 191.6 | 191.4 | fails (0.605) |
| ss 1.32 V 0 C | 0.760 | 28 | 0.760 | 0.1 | 234.0 | 234.0 | fails (0.760) |
| ff 1.08 V 85 C | 0.619 | 53 | 0.617 | 1.7 | 161.0 | 160.1 | fails (0.619) |
| ss 1.08 V 85 C | 0.579 | 8 | 0.579 | 0.8 | 200.1 | 199.9 | fails (0.592) |
| ff 1.32 V 0 C | 0.867 | 12 | 0.861 | 6.0 | 159.2 | 156.0 | fails (0.865) |

Settled rail (V) at a few codes:

| Condition | 0 | 1 | 2 | 4 | 16 | 64 | 255 |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.788 | 0.784 | 0.693 | 0.660 | 0.550 | 0.450 | 0.205 |
| ss 1.08 V 0 C | 0.632 | 0.632 | 0.631 | 0.629 | 0.621 | 0.594 | 0.545 |
| ff 1.32 V 85 C | 1.212 | 1.180 | 1.158 | 1.101 | 0.827 | 0.515 | 0.248 |
| sf 1.08 V 0 C | 0.892 | 0.860 | 0.835 | 0.796 | 0.680 | 0.586 | 0.511 |
| fs 1.08 V 85 C | 0.681 | 0.672 | 0.663 | 0.648 | 0.598 | 0.530 | 0.448 |
| ss 1.32 V 0 C | 0.771 | 0.771 | 0.770 | 0.769 | 0.764 | 0.748 | 0.716 |
| ff 1.08 V 85 C | 0.998 | 0.986 | 0.975 | 0.955 | 0.791 | 0.605 | 0.218 |
| ss 1.08 V 85 C | 0.848 | 0.848 | 0.700 | 0.700 | 0.550 | 0.400 | 0.250 |
| ff 1.32 V 0 C | 0.932 | 0.922 | 0.912 | 0.897 | 0.847 | 0.440 | 0.250 |

Rails are interpolated from the array's current on a 50 mV grid. Just below its fold the replica draws a steep crowbar, so the interpolated load has a hump between the two grid points around the loss rail, and no code settles inside it. At tt codes 0 and 1 settle beyond the hump (above the loss rail), which is why the calibrated rail there sits 23 mV below the loss rail.

At ff 85 C the sleeping array and replica draw 113.6 nA at the calibrated rail against 342.8 nA ungated (33.1%). At tt they draw 0.46 nA at 0.693 V. The clamp has no bias current; its select lines are static in sleep.

## Mismatch

The replica's mismatch moves its loss rail with a sigma of about 39 mV at tt. At the top of the range the rail at code 255 is 0.205 V at tt, far below the nominal loss rail, so no sample raises CAL_ERR. At the bottom, code 0 leaves the rail at 0.788 V, 72 mV above the nominal loss rail. That rail is set by what the array pushes at a cell supply near 0.4 V against the off leakage of the active path, the deselected groups and the cells' own paths to VSS, not by the clamp. A replica that fails more than 72 mV (1.8 sigma) late therefore still calibrates to code 0 and raises CAL_FLOOR. With the cell's read stack widened from 0.3 to 0.6 um, the push of one column at tt and 0.7 V fell from 7.9 to 2.3 pA (taken to be the read device's gate current from every QB held at the rail), and the code-0 rail came down with it, from 0.810 to 0.788 V on the 50 mV grid. The 30-sample run has not been repeated with this clamp.
